//! Closed tap ring around a primitive's devices.

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::geom::{cut_row, Nm, Rect};
use crate::tech::*;

/// Width of the ring's tap, li1 and met1. A licon sits in its middle with 85 on each
/// side, and licon.7's 120 holds along the ring.
pub const RING_WIDTH: Nm = 340;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap in the substrate, around nfets
    PTap,
    /// n+ tap in an n-well, around pfets
    NTap,
}

impl RingKind {
    pub fn for_device(kind: MosKind) -> RingKind {
        match kind {
            MosKind::Nfet => RingKind::PTap,
            MosKind::Pfet => RingKind::NTap,
        }
    }

    pub fn implant(self) -> Layer {
        match self {
            RingKind::PTap => Layer::Psdm,
            RingKind::NTap => Layer::Nsdm,
        }
    }

    /// How far the outermost drawn layer reaches past the tap.
    pub fn margin(self) -> Nm {
        match self {
            RingKind::PTap => IMPLANT_ENC_DIFF,
            RingKind::NTap => NWELL_ENC_NTAP,
        }
    }

    pub fn pin_use(self) -> PinUse {
        match self {
            RingKind::PTap => PinUse::Ground,
            RingKind::NTap => PinUse::Power,
        }
    }
}

/// Which edge of the cell a pin leaves from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    North,
    South,
}

#[derive(Clone, Debug)]
pub struct GuardRing {
    pub kind: RingKind,
    /// Inner edge of the tap; everything the ring guards lies inside it.
    pub inner: Rect,
    pub net: String,
    /// Centre line x of the met2 pin.
    pub pin_x: Nm,
    pub pin_edge: Edge,
}

impl GuardRing {
    pub fn outer(&self) -> Rect {
        self.inner.expand(RING_WIDTH)
    }

    /// Bounding box of everything the ring draws.
    pub fn bbox(&self) -> Rect {
        self.outer().expand(self.kind.margin())
    }

    /// The four sides between `ring` and `inner` as rectangles: south, north, west, east.
    fn sides(ring: Rect, inner: Rect) -> [Rect; 4] {
        [
            Rect::new(ring.x0, ring.y0, ring.x1, inner.y0),
            Rect::new(ring.x0, inner.y1, ring.x1, ring.y1),
            Rect::new(ring.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, ring.x1, inner.y1),
        ]
    }

    pub fn draw(&self, cell: &mut Cell) {
        let outer = self.outer();
        let inner = self.inner;

        // tap, implant and well
        for side in Self::sides(outer, inner) {
            cell.add(Layer::Tap, side);
            cell.add(Layer::Li, side);
            cell.add(Layer::Met1, side);
        }
        let implant_outer = outer.expand(IMPLANT_ENC_DIFF);
        let implant_inner = inner.expand(-IMPLANT_ENC_DIFF);
        for side in Self::sides(implant_outer, implant_inner) {
            cell.add(self.kind.implant(), side);
        }
        if self.kind == RingKind::NTap {
            cell.add(Layer::Nwell, outer.expand(NWELL_ENC_NTAP));
        }

        // contacts along the whole length; the east and west runs stop short of the corners
        let middle = RING_WIDTH / 2;
        let licon_pitch = LICON + LICON_SPACE;
        let mcon_pitch = MCON + MCON_SPACE;
        for y in [outer.y0 + middle, inner.y1 + middle] {
            for x in cut_row(outer.x0, outer.width(), LICON, licon_pitch, TAP_ENC_LICON) {
                cell.add(Layer::Licon, Rect::new(x, y - LICON / 2, x + LICON, y + LICON / 2));
            }
            for x in cut_row(outer.x0, outer.width(), MCON, mcon_pitch, M1_ENC_MCON_DIR) {
                cell.add(Layer::Mcon, Rect::new(x, y - MCON / 2, x + MCON, y + MCON / 2));
            }
        }
        let licon_clear = LICON_SPACE - (RING_WIDTH - LICON) / 2;
        let mcon_clear = MCON_SPACE - (RING_WIDTH - MCON) / 2;
        for x in [outer.x0 + middle, inner.x1 + middle] {
            for y in cut_row(inner.y0, inner.height(), LICON, licon_pitch, licon_clear) {
                cell.add(Layer::Licon, Rect::new(x - LICON / 2, y, x + LICON / 2, y + LICON));
            }
            for y in cut_row(inner.y0, inner.height(), MCON, mcon_pitch, mcon_clear) {
                cell.add(Layer::Mcon, Rect::new(x - MCON / 2, y, x + MCON / 2, y + MCON));
            }
        }

        // pin: met2 from a via1 on the ring out to the cell's edge
        let bbox = self.bbox();
        let (via_y, pin) = match self.pin_edge {
            Edge::South => {
                let y = outer.y0 + middle;
                (y, Rect::new(self.pin_x - contact::VIA1_WIRE_HALF, bbox.y0, self.pin_x + contact::VIA1_WIRE_HALF, y + contact::VIA1_WIRE_END))
            }
            Edge::North => {
                let y = inner.y1 + middle;
                (y, Rect::new(self.pin_x - contact::VIA1_WIRE_HALF, y - contact::VIA1_WIRE_END, self.pin_x + contact::VIA1_WIRE_HALF, bbox.y1))
            }
        };
        cell.add(Layer::Via1, contact::via1(self.pin_x, via_y));
        cell.add_pin(&self.net, Layer::Met2, pin, self.kind.pin_use());
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring(kind: RingKind) -> Cell {
        let mut cell = Cell::new("ring");
        GuardRing {
            kind,
            inner: Rect::new(0, 0, 10_000, 6_000),
            net: "vss".into(),
            pin_x: 5_000,
            pin_edge: Edge::South,
        }
        .draw(&mut cell);
        cell
    }

    #[test]
    fn closed_with_contacts_on_every_side() {
        let cell = ring(RingKind::PTap);
        let taps: Vec<_> = cell.shapes_on(Layer::Tap).copied().collect();
        assert_eq!(taps.len(), 4);
        // the sides touch at the corners
        let outer = taps.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
        assert_eq!(outer, Rect::new(-340, -340, 10_340, 6_340));
        for side in &taps {
            let licons = cell.shapes_on(Layer::Licon).filter(|c| side.contains(c)).count();
            let mcons = cell.shapes_on(Layer::Mcon).filter(|c| side.contains(c)).count();
            assert!(licons > 10 && mcons > 10, "side {side} has {licons} licons and {mcons} mcons");
        }
        assert_eq!(cell.pins.len(), 1);
        assert!(cell.shapes_on(Layer::Nwell).next().is_none());
    }

    #[test]
    fn ntap_ring_sits_in_nwell() {
        let cell = ring(RingKind::NTap);
        let well = cell.shapes_on(Layer::Nwell).next().copied().unwrap();
        assert_eq!(well, Rect::new(-340, -340, 10_340, 6_340).expand(NWELL_ENC_NTAP));
        assert!(cell.shapes_on(Layer::Nsdm).count() == 4);
    }

    #[test]
    fn contacts_keep_their_spacing_at_corners() {
        let cell = ring(RingKind::PTap);
        for (layer, space) in [(Layer::Licon, LICON_SPACE), (Layer::Mcon, MCON_SPACE)] {
            let cuts: Vec<_> = cell.shapes_on(layer).copied().collect();
            for (i, a) in cuts.iter().enumerate() {
                for b in &cuts[i + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
                    assert!(dx * dx + dy * dy >= space * space, "{a} and {b}");
                }
            }
        }
    }
}
