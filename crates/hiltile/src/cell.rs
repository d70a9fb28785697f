//! Cells: drawn shapes, pins and labels.

use crate::geom::{Nm, Point, Rect};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// A port of the cell. Its rectangle is also drawn as a shape of the same layer.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub use_: PinUse,
}

/// Text on a layer, as Magic reads it to name a net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Adds a pin, draws its shape and labels it at its centre.
    pub fn add_pin(&mut self, name: &str, layer: Layer, rect: Rect, use_: PinUse) {
        self.add(layer, rect);
        self.labels.push(Label {
            text: name.to_string(),
            layer,
            at: rect.centre(),
        });
        self.pins.push(Pin {
            name: name.to_string(),
            layer,
            rect,
            use_,
        });
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// Bounding box of every shape, or None for an empty cell.
    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
        for label in &mut self.labels {
            label.at = Point::new(label.at.x + dx, label.at.y + dy);
        }
    }

    /// Port names in pin order, each once.
    pub fn ports(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for pin in &self.pins {
            if !names.contains(&pin.name) {
                names.push(pin.name.clone());
            }
        }
        names
    }
}
