//! A block from its schematic and floorplan: cells placed in rows, nets routed on the grid,
//! written as GDS with the cells as subcells and as a LEF abstract.

use std::collections::HashMap;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStructRef, GdsUnits};

use crate::cell::{Cell, PinUse};
use crate::design::InputError;
use crate::export;
use crate::geom::{um, Nm, Point, Rect};
use crate::tech::{Layer, M5_SPACE};
use crate::tile::floorplan::{Edge, Floorplan, Orient};
use crate::tile::route::{self, Grid, NetSpec, Node, MET2, MET3, MET4, PITCH_X, PITCH_Y, TAP_INSET};
use crate::tile::spice::Schematic;

/// One placed instance.
#[derive(Clone, Debug)]
pub struct Placed {
    pub instance: String,
    pub cell: String,
    pub origin: Point,
    pub orient: Orient,
    pub bbox: Rect,
}

impl Placed {
    fn point(&self, p: Point) -> Point {
        let x = if self.orient.flips_x() { self.origin.x - p.x } else { self.origin.x + p.x };
        let y = if self.orient.flips_y() { self.origin.y - p.y } else { self.origin.y + p.y };
        Point::new(x, y)
    }

    fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// A routed net's figures, for the build's report.
#[derive(Clone, Debug)]
pub struct NetReport {
    pub name: String,
    pub terminals: usize,
    pub length: Nm,
    pub vias: usize,
    /// length drawn three tracks wide
    pub wide: Nm,
    /// via4 taps up to the net's strap
    pub taps: usize,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    pub size: Rect,
    /// x of the vertical axis that the mirrored halves share
    pub axis: Nm,
    pub placed: Vec<Placed>,
    /// the top level's own wires, pins and labels
    pub top: Cell,
    pub nets: Vec<NetReport>,
    /// each row's cells: (first instance, width, height)
    pub rows: Vec<(String, Nm, Nm)>,
}

fn space_of(layer: Layer, rect: &Rect) -> Nm {
    let wide = rect.width().min(rect.height()) > 3000;
    match layer {
        Layer::Met2 => if wide { 280 } else { 140 },
        _ => if wide { 400 } else { 300 },
    }
}

fn grid_layer(layer: Layer) -> Option<usize> {
    match layer {
        Layer::Met2 => Some(MET2),
        Layer::Met3 => Some(MET3),
        Layer::Met4 => Some(MET4),
        _ => None,
    }
}

/// What a node's wire or pad covers, as a rectangle on its layer.
fn node_box(node: Node) -> Rect {
    let (x, y) = (Grid::x(node.col), Grid::y(node.row));
    match node.layer {
        MET2 => Rect::centred(x, y, 280, 370),
        MET3 => Rect::centred(x, y, 380, 330),
        _ => Rect::centred(x, y, 330, 330),
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Plain,
    Array,
    Sense,
}

/// One shape of a placed cell on a routing layer, as the router sees it.
struct Obstacle {
    layer: Layer,
    rect: Rect,
    /// (instance, pin name) for a pin's shape
    pin: Option<(usize, String)>,
}

/// A pin's way out of its cell to a grid node.
struct Exit {
    node: Node,
    stub: Vec<Rect>,
}

fn clear(obstacles: &[Obstacle], layer: Layer, shapes: &[Rect], own: &Rect) -> bool {
    // the pin and the cell's wires that touch it are the net's own metal
    let touches = |r: &Rect| r.x0 <= own.x1 && own.x0 <= r.x1 && r.y0 <= own.y1 && own.y0 <= r.y1;
    obstacles.iter().filter(|o| o.layer == layer && !touches(&o.rect)).all(|o| {
        let space = space_of(layer, &o.rect);
        shapes.iter().all(|s| !s.expand(space).overlaps(&o.rect))
    }) && (layer != Layer::Met3
        || obstacles.iter().filter(|o| o.layer == Layer::Capm).all(|o| shapes.iter().all(|s| !s.expand(1340).overlaps(&o.rect))))
}

pub struct Inputs<'a> {
    pub schematic: &'a Schematic,
    pub floorplan: &'a Floorplan,
    /// drawn cells by name
    pub cells: &'a HashMap<String, Cell>,
}

fn plan_error(plan: &Floorplan, line: usize, key: &str, message: impl Into<String>) -> InputError {
    InputError { file: plan.file.clone(), line, key: key.to_string(), message: message.into() }
}

impl Block {
    pub fn build(inputs: &Inputs) -> Result<Block, InputError> {
        let plan = inputs.floorplan;
        let schematic = inputs.schematic;
        let top = schematic.subckt(&plan.top).ok_or_else(|| {
            plan_error(plan, 1, "top", format!("the schematic {} has no subcircuit '{}'", schematic.file, plan.top))
        })?;

        // every placed instance is in the schematic, and every instance is placed
        let mut where_placed: HashMap<&str, (usize, usize)> = HashMap::new();
        for (r, row) in plan.rows.iter().enumerate() {
            for (c, cell) in row.cells.iter().enumerate() {
                if !top.instances.iter().any(|i| i.name == cell.instance) {
                    let key = format!("row[{r}].cells[{c}].instance");
                    return Err(plan_error(plan, cell.line, &key, format!("no instance '{}' in {}", cell.instance, plan.top)));
                }
                where_placed.insert(&cell.instance, (r, c));
            }
        }
        for instance in &top.instances {
            if !where_placed.contains_key(instance.name.as_str()) {
                return Err(InputError {
                    file: schematic.file.clone(),
                    line: instance.line,
                    key: instance.name.clone(),
                    message: "instance is not placed in the floorplan".into(),
                });
            }
            let Some(cell) = inputs.cells.get(&instance.cell) else {
                return Err(InputError {
                    file: schematic.file.clone(),
                    line: instance.line,
                    key: instance.name.clone(),
                    message: format!("no drawn cell '{}'", instance.cell),
                });
            };
            let ports = cell.ports();
            if ports.len() != instance.nodes.len() {
                return Err(InputError {
                    file: schematic.file.clone(),
                    line: instance.line,
                    key: instance.name.clone(),
                    message: format!("{} nodes for the {} pins of {} ({})", instance.nodes.len(), ports.len(), instance.cell, ports.join(" ")),
                });
            }
        }

        // rows, centred on the axis
        // the origin is put where the cell's met2 pins land on the block's tracks, and the
        // slot is the tracks the cell then covers; (bounding box, slot width, origin's x
        // from the slot's west end)
        let tracks = |cell: &Cell, orient: Orient| -> Result<(Rect, Nm, Nm), String> {
            let bbox = cell.bbox().ok_or_else(|| format!("cell {} is empty", cell.name))?;
            let phase = cell.pins.iter().find(|p| p.layer == Layer::Met2).map_or(0, |p| p.rect.centre().x.rem_euclid(PITCH_X));
            let (origin, east) = if orient.flips_x() {
                let origin = bbox.x1 + (phase - bbox.x1).rem_euclid(PITCH_X);
                (origin, origin - bbox.x0)
            } else {
                let origin = -bbox.x0 + (-phase + bbox.x0).rem_euclid(PITCH_X);
                (origin, origin + bbox.x1)
            };
            Ok((bbox, (east + PITCH_X - 1) / PITCH_X, origin))
        };
        // each row's reach left and right of the axis, in tracks
        let mut spans = Vec::new();
        for (r, row) in plan.rows.iter().enumerate() {
            let mut total = 0;
            let mut before_centre = None;
            for (c, placement) in row.cells.iter().enumerate() {
                let instance = top.instances.iter().find(|i| i.name == placement.instance).unwrap();
                let (_, wide, _) = tracks(&inputs.cells[&instance.cell], placement.orient)
                    .map_err(|m| plan_error(plan, placement.line, &format!("row[{r}].cells[{c}]"), m))?;
                total += placement.space as Nm;
                if row.centre.as_ref() == Some(&placement.instance) {
                    if wide % 2 != 0 {
                        let message = format!("{} is {wide} tracks wide, so it cannot be centred on a track", placement.instance);
                        return Err(plan_error(plan, row.line, &format!("row[{r}].centre"), message));
                    }
                    before_centre = Some(total + wide / 2);
                }
                total += wide;
            }
            let left = before_centre.unwrap_or(total / 2);
            spans.push((left, total - left));
        }
        let reach = spans.iter().map(|&(left, right)| left.max(right)).max().unwrap();
        let axis_col = plan.margin as Nm + 1 + reach;
        let cols = (2 * axis_col + 1) as usize;

        let mut placed = Vec::new();
        let mut rows_report = Vec::new();
        // each row's bottom and top
        let mut row_spans = Vec::new();
        let mut cursor = PITCH_Y * (1 + plan.margin as Nm);
        for (r, row) in plan.rows.iter().enumerate() {
            let bottom = cursor + row.gap as Nm * PITCH_Y;
            let mut col = axis_col - spans[r].0;
            let mut height = 0;
            for placement in &row.cells {
                let instance = top.instances.iter().find(|i| i.name == placement.instance).unwrap();
                let cell = &inputs.cells[&instance.cell];
                let (bbox, wide, origin) = tracks(cell, placement.orient).unwrap();
                col += placement.space as Nm;
                let x = col * PITCH_X + origin;
                let y = if placement.orient.flips_y() { bottom + bbox.y1 } else { bottom - bbox.y0 };
                let mut p = Placed {
                    instance: instance.name.clone(),
                    cell: instance.cell.clone(),
                    origin: Point::new(x, y),
                    orient: placement.orient,
                    bbox: Rect::default(),
                };
                p.bbox = p.rect(&bbox);
                height = height.max(bbox.height());
                placed.push(p);
                col += wide;
            }
            rows_report.push((row.cells[0].instance.clone(), (spans[r].0 + spans[r].1) * PITCH_X, height));
            row_spans.push((bottom, bottom + height));
            cursor = bottom + height;
        }
        let rows = ((cursor + PITCH_Y * (1 + plan.margin as Nm)) / PITCH_Y + 1) as usize;
        let size = Rect::new(0, 0, (cols as Nm - 1) * PITCH_X, (rows as Nm - 1) * PITCH_Y);

        // supply straps on met5, each its net's port, with the met4 nodes where a via4 fits
        let mut straps: Vec<(String, Rect, Vec<Node>)> = Vec::new();
        for (i, strap) in plan.straps.iter().enumerate() {
            let key = format!("strap[{i}]");
            if !top.ports.contains(&strap.net) {
                return Err(plan_error(plan, strap.line, &format!("{key}.net"), format!("'{}' is not a port of {}", strap.net, plan.top)));
            }
            let centre = (axis_col + strap.track) * PITCH_X;
            let half = strap.width as Nm * PITCH_X / 2;
            // from its edge to where the row after the last it passes begins
            let rect = match strap.edge {
                Edge::Bottom => {
                    let end = row_spans.get(strap.rows).map_or(size.y1 - PITCH_Y, |&(bottom, _)| bottom);
                    Rect::new(centre - half, 0, centre + half, end)
                }
                Edge::Top => {
                    let end = row_spans.len().checked_sub(strap.rows + 1).map_or(PITCH_Y, |r| row_spans[r].1);
                    Rect::new(centre - half, end, centre + half, size.y1)
                }
            };
            if rect.x0 < PITCH_X || rect.x1 > size.x1 - PITCH_X {
                return Err(plan_error(plan, strap.line, &format!("{key}.track"), format!("the strap of '{}' reaches past the block's edge", strap.net)));
            }
            if let Some((other, _, _)) = straps.iter().find(|(_, r, _)| r.expand(M5_SPACE).overlaps(&rect)) {
                let message = format!("the strap of '{}' comes within met5's spacing of 1.6 um of the strap of '{other}'", strap.net);
                return Err(plan_error(plan, strap.line, &format!("{key}.track"), message));
            }
            let inside = |node: &Node| {
                let (x, y) = (Grid::x(node.col), Grid::y(node.row));
                x - TAP_INSET >= rect.x0 && x + TAP_INSET <= rect.x1 && y - TAP_INSET >= rect.y0 && y + TAP_INSET <= rect.y1
            };
            let trunk: Vec<Node> = (2..cols - 1)
                .step_by(2)
                .flat_map(|col| (1..rows - 1).map(move |row| Node::new(MET4, col, row)))
                .filter(inside)
                .collect();
            straps.push((strap.net.clone(), rect, trunk));
        }

        // obstacles of every placed cell
        let mut obstacles = Vec::new();
        for (index, p) in placed.iter().enumerate() {
            let cell = &inputs.cells[&p.cell];
            for shape in &cell.shapes {
                if matches!(shape.layer, Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Capm) {
                    obstacles.push(Obstacle { layer: shape.layer, rect: p.rect(&shape.rect), pin: None });
                }
            }
            for pin in &cell.pins {
                let rect = p.rect(&pin.rect);
                if let Some(o) = obstacles.iter_mut().rev().find(|o| o.layer == pin.layer && o.rect == rect) {
                    o.pin = Some((index, pin.name.clone()));
                }
            }
        }
        let mut grid = Grid::new(cols, rows);
        for o in &obstacles {
            match o.layer {
                Layer::Capm => grid.block(MET3, &o.rect, 1340),
                layer => grid.block(grid_layer(layer).unwrap(), &o.rect, space_of(layer, &o.rect)),
            }
        }

        // nets and their terminals
        let instance_index = |name: &str| placed.iter().position(|p| p.instance == name).unwrap();
        let mut specs: Vec<NetSpec> = Vec::new();
        let mut stubs: Vec<Vec<(Layer, Rect)>> = Vec::new();
        let mut top_cell = Cell::new(plan.top.clone());
        for kelvin in &plan.kelvin {
            let known = top.nets().iter().any(|(net, members)| {
                net == &kelvin.net
                    && [&kelvin.array, &kelvin.sense].iter().all(|name| members.iter().any(|&(i, _)| &top.instances[i].name == *name))
            });
            if !known {
                let message = format!("net '{}' does not join instances '{}' and '{}'", kelvin.net, kelvin.array, kelvin.sense);
                return Err(plan_error(plan, kelvin.line, "kelvin", message));
            }
        }
        for (net, members) in top.nets() {
            let mut terminals: Vec<Vec<Node>> = Vec::new();
            let mut net_stubs: Vec<(Layer, Rect)> = Vec::new();
            let mut exits: Vec<(Layer, Vec<Rect>)> = Vec::new();
            let kelvin = plan.kelvin.iter().find(|k| k.net == net);
            let mut sensing: Vec<Vec<Node>> = Vec::new();
            let mut sense_stubs: Vec<(Layer, Rect)> = Vec::new();
            for &(i, position) in &members {
                let instance = &top.instances[i];
                let p_index = instance_index(&instance.name);
                let p = &placed[p_index];
                let cell = &inputs.cells[&instance.cell];
                let port = &cell.ports()[position];
                let role = match kelvin {
                    Some(k) if k.array == instance.name => Role::Array,
                    Some(k) if k.sense == instance.name => Role::Sense,
                    _ => Role::Plain,
                };
                let mut by_layer: Vec<(Layer, Vec<Node>)> = Vec::new();
                let shapes: Vec<_> = cell.pins.iter().filter(|pin| &pin.name == port).collect();
                if role == Role::Array && shapes.len() != 2 {
                    let k = kelvin.unwrap();
                    let message = format!("pin {port} of {} has {} shapes, not a force and a sense pin", instance.name, shapes.len());
                    return Err(plan_error(plan, k.line, "kelvin", message));
                }
                for (n, pin) in shapes.iter().enumerate() {
                    let rect = p.rect(&pin.rect);
                    let exit = pin_exit(&grid, &obstacles, p, &rect, pin.layer, axis_col as usize).map_err(|message| InputError {
                        file: schematic.file.clone(),
                        line: instance.line,
                        key: instance.name.clone(),
                        message: format!("pin {port}: {message}"),
                    })?;
                    // the array's first shape is its force pin, the second its sense pin
                    if role == Role::Sense || (role == Role::Array && n == 1) {
                        sensing.push(vec![exit.node]);
                        sense_stubs.extend(exit.stub.into_iter().map(|r| (pin.layer, r)));
                        continue;
                    }
                    match by_layer.iter_mut().find(|(l, _)| *l == pin.layer) {
                        Some((_, nodes)) => nodes.push(exit.node),
                        None => by_layer.push((pin.layer, vec![exit.node])),
                    }
                    exits.push((pin.layer, exit.stub));
                }
                if shapes.is_empty() {
                    return Err(InputError {
                        file: schematic.file.clone(),
                        line: instance.line,
                        key: instance.name.clone(),
                        message: format!("cell {} has no pin {port}", instance.cell),
                    });
                }
                terminals.extend(by_layer.into_iter().map(|(_, nodes)| nodes));
            }
            if !sensing.is_empty() {
                specs.push(NetSpec { name: format!("{net} (sense)"), terminals: sensing, trunk: Vec::new() });
                stubs.push(sense_stubs);
            }
            let strap = straps.iter().find(|(name, _, _)| name == &net);
            let pin_use = match net.as_str() {
                "vdd" => PinUse::Power,
                "vss" => PinUse::Ground,
                _ => PinUse::Signal,
            };
            if let Some((_, rect, _)) = strap {
                top_cell.add_pin(&net, Layer::Met5, *rect, pin_use);
            } else if top.ports.contains(&net) {
                let Some(port) = plan.ports.iter().find(|p| p.net == net) else {
                    return Err(InputError {
                        file: schematic.file.clone(),
                        line: top.line,
                        key: net.clone(),
                        message: format!("port of {} with no [[port]] entry in {}", plan.top, plan.file),
                    });
                };
                let col = axis_col + port.track;
                if col < 1 || col as usize + 1 >= cols {
                    return Err(plan_error(plan, port.line, "track", format!("track {} is outside the block", port.track)));
                }
                let row = if port.edge == Edge::Bottom { 1 } else { rows - 2 };
                let node = Node::new(MET2, col as usize, row);
                let x = Grid::x(node.col);
                let pin = match port.edge {
                    Edge::Bottom => Rect::new(x - 130, 0, x + 130, Grid::y(row) + 185),
                    Edge::Top => Rect::new(x - 130, Grid::y(row) - 185, x + 130, size.y1),
                };
                if grid.is_blocked(node) || grid.owner(node).is_some() {
                    return Err(plan_error(plan, port.line, "track", format!("port '{net}' lands on a taken track")));
                }
                top_cell.add_pin(&net, Layer::Met2, pin, pin_use);
                terminals.push(vec![node]);
            }
            if terminals.len() < 2 && !(strap.is_some() && terminals.len() == 1) {
                let line = members.first().map_or(top.line, |&(i, _)| top.instances[i].line);
                let message = if members.is_empty() { "port joins no instance" } else { "net has one pin" };
                return Err(InputError { file: schematic.file.clone(), line, key: net.clone(), message: message.into() });
            }
            for (layer, stub) in exits {
                net_stubs.extend(stub.into_iter().map(|r| (layer, r)));
            }
            let trunk = strap.map(|(_, _, nodes)| nodes.clone()).unwrap_or_default();
            specs.push(NetSpec { name: net.clone(), terminals, trunk });
            stubs.push(net_stubs);
        }
        for (i, port) in plan.ports.iter().enumerate() {
            if plan.ports[..i].iter().any(|p| p.net == port.net) {
                return Err(plan_error(plan, port.line, "net", format!("a second [[port]] entry for '{}'", port.net)));
            }
            if !top.ports.contains(&port.net) {
                return Err(plan_error(plan, port.line, "net", format!("'{}' is not a port of {}", port.net, plan.top)));
            }
            if straps.iter().any(|(name, _, _)| name == &port.net) {
                return Err(plan_error(plan, port.line, "net", format!("'{}' has a strap, which is its port", port.net)));
            }
        }

        // stubs keep other nets' wires away
        for (net, list) in stubs.iter().enumerate() {
            for (layer, rect) in list {
                let index = grid_layer(*layer).unwrap();
                for node in grid.nodes_near(index, rect, space_of(*layer, rect)) {
                    match grid.owner(node) {
                        Some(other) if other != net => {
                            return Err(InputError {
                                file: schematic.file.clone(),
                                line: 0,
                                key: specs[net].name.clone(),
                                message: format!("the pin of net '{}' at {} is too close to a pin of net '{}'", specs[net].name, rect, specs[other].name),
                            })
                        }
                        _ => {
                            if !grid.is_blocked(node) {
                                grid.reserve(node, net);
                            }
                        }
                    }
                }
            }
            for terminal in &specs[net].terminals {
                for &node in terminal {
                    grid.reserve(node, net);
                }
            }
        }

        // order: mirrored pairs, then short nets, then the many-pin supplies
        let find = |name: &str, line: usize| -> Result<usize, InputError> {
            specs.iter().position(|s| s.name == name).ok_or_else(|| plan_error(plan, line, "mirrored", format!("no net '{name}' in {}", plan.top)))
        };
        let mut named = Vec::new();
        for (a, b, line) in &plan.mirrored {
            if let Some(name) = [a, b].into_iter().find(|name| straps.iter().any(|(n, _, _)| n == *name)) {
                return Err(plan_error(plan, *line, "mirrored", format!("'{name}' runs to a strap and cannot be routed as a mirror image")));
            }
            named.push((find(a, *line)?, find(b, *line)?, a, b, *line));
        }
        let mut pairs = Vec::new();
        for (first, second, a, b, line) in named {
            let pair = (first, second);
            let Some((left, right)) = grid.mirror_terminals(&specs[pair.0], &specs[pair.1], axis_col as usize) else {
                let message = format!("nets '{a}' and '{b}' cannot be routed as mirror images: their pins are not images about the axis");
                return Err(plan_error(plan, line, "mirrored", message));
            };
            specs[pair.0] = left;
            specs[pair.1] = right;
            pairs.push(pair);
        }
        let span = |s: &NetSpec| -> usize {
            let nodes: Vec<&Node> = s.terminals.iter().flatten().collect();
            let cols = nodes.iter().map(|n| n.col).max().unwrap() - nodes.iter().map(|n| n.col).min().unwrap();
            let rows = nodes.iter().map(|n| n.row).max().unwrap() - nodes.iter().map(|n| n.row).min().unwrap();
            cols + rows
        };
        let mut order: Vec<usize> = pairs.iter().flat_map(|&(a, b)| [a, b]).collect();
        let mut rest: Vec<usize> = (0..specs.len()).filter(|n| !order.contains(n)).collect();
        rest.sort_by_key(|&n| (specs[n].terminals.len() >= 8, span(&specs[n])));
        order.extend(rest);

        let mut wide = Vec::new();
        for (name, line) in &plan.wide {
            let net = specs.iter().position(|s| &s.name == name).ok_or_else(|| plan_error(plan, *line, "wide", format!("no net '{name}' in {}", plan.top)))?;
            if pairs.iter().any(|&(a, b)| a == net || b == net) {
                return Err(plan_error(plan, *line, "wide", format!("'{name}' is routed as a mirror image, which widening would break")));
            }
            wide.push(net);
        }

        let ordered: Vec<NetSpec> = order.iter().map(|&n| specs[n].clone()).collect();
        let position = |n: usize| order.iter().position(|&o| o == n).unwrap();
        let ordered_pairs: Vec<(usize, usize)> = pairs.iter().map(|&(a, b)| (position(a), position(b))).collect();
        // the grid knows nets by their place in `specs`; route in the new order on a grid
        // whose owners are renumbered to match
        grid.renumber(&order);
        let wirings = grid.route(&ordered, &ordered_pairs, axis_col as usize).map_err(|e| InputError {
            file: plan.file.clone(),
            line: 0,
            key: String::new(),
            message: e.to_string(),
        })?;

        let mut widened: Vec<Vec<(Layer, Rect)>> = vec![Vec::new(); specs.len()];
        for &net in &wide {
            let k = order.iter().position(|&o| o == net).unwrap();
            widened[net] = grid.widen(k, &wirings[k]);
        }

        let mut reports = Vec::new();
        for (k, &net) in order.iter().enumerate() {
            let wiring = &wirings[k];
            for (layer, rect) in &widened[net] {
                top_cell.add(*layer, *rect);
            }
            for (layer, rect) in &stubs[net] {
                top_cell.add(*layer, *rect);
            }
            for (layer, rect) in route::shapes(wiring) {
                top_cell.add(layer, rect);
            }
            reports.push(NetReport {
                name: specs[net].name.clone(),
                terminals: specs[net].terminals.len(),
                length: wiring.length(),
                vias: wiring.edges.iter().filter(|(a, b)| a.layer != b.layer).count(),
                wide: widened[net].iter().map(|(_, r)| r.width().max(r.height()) - 330).sum(),
                taps: wiring.taps.len(),
            });
        }
        reports.sort_by(|a, b| a.name.cmp(&b.name));

        Ok(Block {
            name: plan.top.clone(),
            size,
            axis: axis_col * PITCH_X,
            placed,
            top: top_cell,
            nets: reports,
            rows: rows_report,
        })
    }

    /// GDS library of the block and every cell it places.
    pub fn gds_bytes(&self, cells: &HashMap<String, Cell>) -> Result<Vec<u8>, String> {
        let mut library = export::gds_library(&self.top);
        library.name = self.name.clone();
        let mut names: Vec<&String> = self.placed.iter().map(|p| &p.cell).collect();
        names.sort();
        names.dedup();
        for name in names {
            let sub: GdsLibrary = export::gds_library(&cells[name]);
            library.structs.extend(sub.structs);
        }
        let top = &mut library.structs[0];
        for p in &self.placed {
            let strans = match p.orient {
                Orient::N => None,
                Orient::MX => Some(GdsStrans { reflected: true, ..Default::default() }),
                Orient::MY => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
                Orient::R180 => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
            };
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: p.cell.clone(),
                xy: GdsPoint::new(p.origin.x as i32, p.origin.y as i32),
                strans,
                ..Default::default()
            }));
        }
        library.units = GdsUnits::new(1e-3, 1e-9);
        let mut bytes = Vec::new();
        library.write(&mut bytes).map_err(|e| format!("cannot encode GDS of {}: {e:?}", self.name))?;
        Ok(bytes)
    }

    /// LEF abstract: the block's pins on its edge, and every routing layer obstructed
    /// elsewhere, with a spacing's room around each pin.
    pub fn lef_text(&self, source: &str) -> Result<String, String> {
        let mut abstract_cell = Cell::new(self.name.clone());
        for layer in [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4, Layer::Met5] {
            let mut pieces = vec![self.size];
            for pin in self.top.pins.iter().filter(|p| p.layer == layer) {
                pieces = pieces.iter().flat_map(|r| r.subtract(&pin.rect.expand(140))).collect();
            }
            for piece in pieces {
                abstract_cell.add(layer, piece);
            }
        }
        for pin in &self.top.pins {
            abstract_cell.pins.push(pin.clone());
        }
        export::lef_text(&abstract_cell, source)
    }

    /// Lines of the build's report: rows, area and each net's wiring.
    pub fn report(&self) -> Vec<String> {
        let mut lines = vec![format!(
            "{}: {} x {} um, {} um2, {} cells in {} rows, axis at x = {} um",
            self.name,
            um(self.size.width()),
            um(self.size.height()),
            um(self.size.area() / 1000),
            self.placed.len(),
            self.rows.len(),
            um(self.axis)
        )];
        for (first, width, height) in &self.rows {
            lines.push(format!("  row from {first}: {} x {} um", um(*width), um(*height)));
        }
        for net in &self.nets {
            let wide = if net.wide > 0 { format!(", {} um of it wide", um(net.wide)) } else { String::new() };
            let taps = match net.taps {
                0 => String::new(),
                1 => ", 1 tap to its strap".to_string(),
                n => format!(", {n} taps to its strap"),
            };
            lines.push(format!("  net {}: {} pins, {} um, {} vias{wide}{taps}", net.name, net.terminals, um(net.length), net.vias));
        }
        lines
    }
}

/// The grid node that a pin's stub reaches outside its cell, and the stub.
fn pin_exit(grid: &Grid, obstacles: &[Obstacle], p: &Placed, rect: &Rect, layer: Layer, axis: usize) -> Result<Exit, String> {
    let index = grid_layer(layer).ok_or_else(|| format!("is on a layer the router does not reach ({layer:?})"))?;
    let up = if rect.y1 == p.bbox.y1 {
        true
    } else if rect.y0 == p.bbox.y0 {
        false
    } else {
        return Err(format!("is on neither the top nor the bottom edge of {}", p.instance));
    };
    let centre = (rect.x0 + rect.x1) / 2;
    let mut col = ((centre + PITCH_X / 2).div_euclid(PITCH_X)) as usize;
    // met4 runs on even tracks; the stub turns towards the axis, so that a pin and its
    // image about the axis turn alike
    if index == MET4 && col % 2 == 1 {
        col = if col > axis { col - 1 } else { col + 1 };
    }
    let first = if up { (rect.y1.div_euclid(PITCH_Y) + 1) as usize } else { ((rect.y0 - 1).div_euclid(PITCH_Y)) as usize };
    for step in 0..8usize {
        let row = if up { first + step } else { match first.checked_sub(step) { Some(r) => r, None => break } };
        if row == 0 || row + 1 >= grid.rows || col == 0 || col + 1 >= grid.cols {
            break;
        }
        let node = Node::new(index, col, row);
        let x = Grid::x(col);
        let y = Grid::y(row);
        let pad = node_box(node);
        // the stub starts at the pin's outer edge, so that the cell's own wires that end
        // on the pin do not count against it
        let stub = match index {
            MET2 => {
                let wire = if up { Rect::new(x - 130, rect.y1, x + 130, pad.y1) } else { Rect::new(x - 130, pad.y0, x + 130, rect.y0) };
                vec![wire]
            }
            _ => {
                let half = 165;
                let upright = if up { Rect::new(rect.x0, rect.y1, rect.x1, y + half) } else { Rect::new(rect.x0, y - half, rect.x1, rect.y0) };
                let across = Rect::new(rect.x0.min(x - half), y - half, rect.x1.max(x + half), y + half);
                vec![upright, across]
            }
        };
        let mut reach = stub.clone();
        reach.push(pad);
        if clear(obstacles, layer, &reach, rect) {
            return Ok(Exit { node, stub });
        }
    }
    Err(format!("has no free track within 8 rows outside {}", p.instance))
}
