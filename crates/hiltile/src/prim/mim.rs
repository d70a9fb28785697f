//! MIM capacitor array: groups of unit capacitors, each unit an instance, in a
//! point-symmetric grid inside a ring of dummy units and a p+ substrate ring.

use crate::cell::{Cell, PinUse};
use crate::geom::{cut_row, floor_to, um, Nm, Rect, GRID};
use crate::netlist::{port_list, Device, Subckt};
use crate::prim::guard_ring::{Edge, GuardRing, RingKind};
use crate::prim::matched::letter;
use crate::tech::*;

/// Every met3 and met4 wire of the array: two via3 cuts wide, at the wide-metal space.
const TRACK_WIDTH: Nm = 800;
const TRACK_PITCH: Nm = TRACK_WIDTH + M3_WIDE_SPACE;

/// Metal past a via3 cut on every side, for both metals.
const VIA3_MARGIN: Nm = 100;

/// Capm to capm between rows: the bottom plates keep capm.2b apart.
const ROW_GAP: Nm = CAPM_PLATE_SPACE + 2 * M3_ENC_CAPM;

/// The bottom plate reaches this far west of its capm to hold the via3 column of its
/// jumper, capm.5 away from the capm.
const PLATE_WEST: Nm = CAPM_VIA3_SPACE + VIA3 + VIA3_MARGIN;

/// Top-plate tracks keep this far inside the capm, clear of the jumpers' met4.
const TOP_INSET: Nm = 600;

/// From the capm of the outer rows to the first trunk of each field.
const FIELD_GAP: Nm = 1500;

/// From the outermost wires to the inner edge of the substrate ring.
const RING_CLEAR: Nm = 1000;

/// A top-plate riser keeps this far from the capm on either side of its channel.
const RISER_CLEAR: Nm = 1000;

/// Riser centres at least three pin pitches apart.
const RISER_SPACE: Nm = 3 * MET2_PITCH;

// wires, plates and vias against the metal, via3 and capm rules
const _: () = {
    assert!(TRACK_WIDTH >= 2 * VIA3 + VIA3_SPACE + 2 * VIA3_MARGIN);
    assert!(VIA3_MARGIN >= M3_ENC_VIA3_DIR && VIA3_MARGIN >= M3_ENC_VIA3 && VIA3_MARGIN >= M4_ENC_VIA3);
    assert!(TRACK_WIDTH >= M3_WIDTH && TRACK_WIDTH >= M4_WIDTH && TRACK_WIDTH < 3000);
    assert!(TRACK_PITCH - TRACK_WIDTH >= M3_WIDE_SPACE && TRACK_PITCH - TRACK_WIDTH >= M4_WIDE_SPACE);
    assert!(ROW_GAP >= CAPM_SPACE && ROW_GAP - M3_ENC_CAPM >= CAPM_M3_SPACE);
    assert!(PLATE_WEST >= M3_ENC_CAPM);
    assert!(TOP_INSET + CAPM_VIA3_SPACE - VIA3_MARGIN >= M4_WIDE_SPACE && TOP_INSET >= CAPM_ENC_VIA3 + VIA3_MARGIN);
    assert!(FIELD_GAP >= CAPM_M3_SPACE && FIELD_GAP >= M4_WIDE_SPACE);
    assert!(RISER_CLEAR + TOP_INSET >= M4_WIDE_SPACE);
    assert!(RISER_SPACE - TRACK_WIDTH >= M4_WIDE_SPACE);
};

#[derive(Clone, Debug, PartialEq)]
pub struct MimGroup {
    pub name: String,
    pub units: usize,
    pub top: String,
    pub bottom: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct MimParams {
    pub name: String,
    pub unit_w: Nm,
    pub unit_l: Nm,
    pub dummies: usize,
    /// Net of both plates of every dummy.
    pub dummy_net: String,
    pub groups: Vec<MimGroup>,
}

impl MimParams {
    /// The drawn cell, or why it cannot be drawn.
    pub fn draw(&self) -> Option<Result<Cell, String>> {
        Some(self.check().and_then(|()| self.grid()).and_then(|grid| self.layout(&grid)))
    }

    /// Port order: each group's top and bottom nets as they first appear, then the
    /// dummies' net.
    pub fn ports(&self) -> Vec<String> {
        let nets = self.groups.iter().flat_map(|g| [&g.top, &g.bottom]);
        port_list(nets, &[&self.dummy_net])
    }

    /// The model's c0 is the top plate (capm, reached on met4) and c1 the met3 bottom
    /// plate. The kit's Magic deck extracts its mimcap device with the mimcap net first and
    /// the m3 net second, and Netgen does not permute the two, so LVS needs this order.
    pub fn subckt(&self) -> Subckt {
        let mut devices = Vec::new();
        for group in &self.groups {
            for k in 0..group.units {
                let name = format!("x{}_{k}", group.name);
                devices.push(Device::capacitor(&name, MIM_UNIT_MODEL, [&group.top, &group.bottom], self.unit_w, self.unit_l));
            }
        }
        let tie = self.dummy_net.as_str();
        for k in 0..self.dummies {
            devices.push(Device::capacitor(&format!("xdummy_{k}"), MIM_UNIT_MODEL, [tie, tie], self.unit_w, self.unit_l));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

/// The units in rows from south to north, each a group's index or None for a dummy.
/// The inner grid is point-symmetric: a cell and its mirror about the centre hold the same
/// group, and a group with an odd count holds the centre.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Grid {
    pub rows: usize,
    pub columns: usize,
    pub cells: Vec<Option<usize>>,
}

impl Grid {
    pub fn at(&self, row: usize, column: usize) -> Option<usize> {
        self.cells[row * self.columns + column]
    }

    /// Rows from north to south, a letter a unit and D for a dummy.
    pub fn pattern(&self) -> Vec<String> {
        (0..self.rows)
            .rev()
            .map(|row| (0..self.columns).map(|column| self.at(row, column).map_or('D', letter)).collect())
            .collect()
    }
}

/// Inner rows and columns for `units`: the smallest array with its ring, then the squarest,
/// then the wider. With an odd group both counts are odd, so the grid has a centre cell.
fn grid_shape(units: usize, odd_group: bool) -> (usize, usize) {
    let mut best = None;
    for columns in (1..=units).filter(|c| !odd_group || c % 2 == 1) {
        let mut rows = units.div_ceil(columns);
        if odd_group && rows % 2 == 0 {
            rows += 1;
        }
        let key = ((rows + 2) * (columns + 2), rows.abs_diff(columns), rows > columns);
        if best.as_ref().is_none_or(|(best_key, _)| key < *best_key) {
            best = Some((key, (rows, columns)));
        }
    }
    best.expect("at least one unit").1
}

/// Which slot of a field or channel each net takes.
#[derive(Clone, Debug)]
struct Nets {
    /// Top-plate nets, each with a met4 track over the columns and a met3 trunk north.
    top: Vec<String>,
    /// Bottom-plate nets, each with a met3 track in the channels and a met4 trunk south.
    bottom: Vec<String>,
}

impl Nets {
    fn top_slot(&self, net: &str) -> usize {
        self.top.iter().position(|n| n == net).expect("a top net")
    }

    fn bottom_slot(&self, net: &str) -> usize {
        self.bottom.iter().position(|n| n == net).expect("a bottom net")
    }

    /// Nets of both kinds, joined by a bypass east of the array.
    fn shared(&self) -> Vec<String> {
        self.top.iter().filter(|net| self.bottom.contains(net)).cloned().collect()
    }
}

/// Coordinates of the array: capm corners, track slots and field trunks.
#[derive(Clone, Debug)]
struct Frame {
    unit_w: Nm,
    unit_l: Nm,
    rows: usize,
    columns: usize,
    /// Capm to capm across a channel.
    channel: Nm,
    /// Centre of the first top-plate track, from the capm's west edge.
    top_first: Nm,
    top_slots: usize,
    bottom_slots: usize,
    bypasses: usize,
}

impl Frame {
    fn pitch_x(&self) -> Nm {
        self.unit_w + self.channel
    }

    fn pitch_y(&self) -> Nm {
        self.unit_l + ROW_GAP
    }

    fn capm(&self, row: usize, column: usize) -> Rect {
        let (x, y) = (column as Nm * self.pitch_x(), row as Nm * self.pitch_y());
        Rect::new(x, y, x + self.unit_w, y + self.unit_l)
    }

    /// Centre line of a top-plate track over a column.
    fn top_x(&self, column: usize, slot: usize) -> Nm {
        self.capm(0, column).x0 + self.top_first + slot as Nm * TRACK_PITCH
    }

    /// Centre line of a bottom-plate track in the channel west of a column.
    fn bottom_x(&self, column: usize, slot: usize) -> Nm {
        self.capm(0, column).x0 - CAPM_M3_SPACE - TRACK_WIDTH / 2 - slot as Nm * TRACK_PITCH
    }

    /// Centre line of a bypass east of the array.
    fn bypass_x(&self, slot: usize) -> Nm {
        self.capm(0, self.columns - 1).x1 + CAPM_M3_SPACE + TRACK_WIDTH / 2 + slot as Nm * TRACK_PITCH
    }

    fn north(&self) -> Nm {
        self.capm(self.rows - 1, 0).y1
    }

    /// A top net's trunk north of the array.
    fn north_trunk_y(&self, slot: usize) -> (Nm, Nm) {
        let y0 = self.north() + FIELD_GAP + slot as Nm * TRACK_PITCH;
        (y0, y0 + TRACK_WIDTH)
    }

    /// A bottom net's trunk south of the array.
    fn south_trunk_y(&self, slot: usize) -> (Nm, Nm) {
        let y1 = -FIELD_GAP - slot as Nm * TRACK_PITCH;
        (y1 - TRACK_WIDTH, y1)
    }

    /// Inner edge of the substrate ring.
    fn ring_inner(&self) -> Rect {
        let west = self.bottom_x(0, self.bottom_slots - 1) - TRACK_WIDTH / 2;
        let east = if self.bypasses > 0 {
            self.bypass_x(self.bypasses - 1) + TRACK_WIDTH / 2
        } else {
            self.capm(0, self.columns - 1).x1 + M3_ENC_CAPM
        };
        let south = self.south_trunk_y(self.bottom_slots - 1).0;
        let north = self.north_trunk_y(self.top_slots - 1).1;
        Rect::new(west, south, east, north).expand(RING_CLEAR)
    }
}

/// Via3 cuts over the overlap of two wires.
fn via3_block(cell: &mut Cell, area: Rect, margin_x: Nm, margin_y: Nm) {
    let pitch = VIA3 + VIA3_SPACE;
    for x in cut_row(area.x0, area.width(), VIA3, pitch, margin_x) {
        for y in cut_row(area.y0, area.height(), VIA3, pitch, margin_y) {
            cell.add(Layer::Via3, Rect::new(x, y, x + VIA3, y + VIA3));
        }
    }
}

fn overlap(a: Rect, b: Rect) -> Rect {
    Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1))
}

fn vertical(x: Nm, y0: Nm, y1: Nm) -> Rect {
    Rect::new(x - TRACK_WIDTH / 2, y0, x + TRACK_WIDTH / 2, y1)
}

fn horizontal(x0: Nm, x1: Nm, (y0, y1): (Nm, Nm)) -> Rect {
    Rect::new(x0 - TRACK_WIDTH / 2, y0, x1 + TRACK_WIDTH / 2, y1)
}

/// Centres of riser slots on the pin grid inside `windows`, nearest `centre` first, each
/// RISER_SPACE from the others.
fn riser_slots(windows: &[(Nm, Nm)], origin: Nm, centre: Nm, count: usize) -> Vec<Nm> {
    let mut candidates: Vec<Nm> = Vec::new();
    for &(x0, x1) in windows {
        let first = origin + (x0 - origin + MET2_PITCH - 1).div_euclid(MET2_PITCH) * MET2_PITCH;
        candidates.extend((0..).map(|k| first + k * MET2_PITCH).take_while(|&x| x <= x1));
    }
    candidates.sort_by_key(|&x| ((x - centre).abs(), x));
    let mut chosen: Vec<Nm> = Vec::new();
    for x in candidates {
        if chosen.len() == count {
            break;
        }
        if chosen.iter().all(|c| (c - x).abs() >= RISER_SPACE) {
            chosen.push(x);
        }
    }
    chosen.sort();
    chosen
}

impl MimParams {
    fn total_units(&self) -> usize {
        self.groups.iter().map(|g| g.units).sum()
    }

    /// Sizes and counts that the array cannot draw.
    fn check(&self) -> Result<(), String> {
        for (key, value) in [("unit_w", self.unit_w), ("unit_l", self.unit_l)] {
            if value < CAPM_WIDTH || value % GRID != 0 {
                return Err(format!("{key} = {} um cannot be drawn: a unit is at least {} um (capm.1) on the {} um grid", um(value), um(CAPM_WIDTH), um(GRID)));
            }
        }
        if let Some(group) = self.groups.iter().find(|g| g.units == 0) {
            return Err(format!("group '{}' has no units", group.name));
        }
        let odd: Vec<String> = self.groups.iter().filter(|g| g.units % 2 == 1).map(|g| format!("{} ({})", g.name, g.units)).collect();
        if odd.len() > 1 {
            return Err(format!(
                "groups {} have odd unit counts and cannot share one centroid: the grid is point-symmetric, so every group \
                 pairs its units about the centre and only one odd group can hold the centre cell",
                odd.join(", ")
            ));
        }
        let nets = self.nets();
        let room = (self.unit_w - 2 * TOP_INSET + M4_WIDE_SPACE) / TRACK_PITCH;
        if nets.top.len() as Nm > room {
            return Err(format!(
                "unit_w = {} um holds {room} top-plate tracks over each column, but the array has {} top-plate nets",
                um(self.unit_w),
                nets.top.len()
            ));
        }
        Ok(())
    }

    fn nets(&self) -> Nets {
        let tops = self.groups.iter().map(|g| &g.top);
        let bottoms = self.groups.iter().map(|g| &g.bottom);
        Nets { top: port_list(tops, &[&self.dummy_net]), bottom: port_list(bottoms, &[&self.dummy_net]) }
    }

    /// The inner grid, each group's units paired about its centre, inside one ring of dummies.
    pub fn grid(&self) -> Result<Grid, String> {
        let units = self.total_units();
        let odd = self.groups.iter().position(|g| g.units % 2 == 1);
        let (rows, columns) = grid_shape(units, odd.is_some());
        let cells = rows * columns;
        let ring = 2 * (rows + columns) + 4;
        let needed = ring + cells - units;
        if self.dummies != needed {
            return Err(format!(
                "dummies = {} but the array needs {needed}: {ring} in the ring around a {rows} x {columns} grid of units and {} inside it",
                self.dummies,
                cells - units
            ));
        }

        // pairs of cells about the centre, dealt out in turn by each group's share
        let mut inner: Vec<Option<usize>> = vec![None; cells];
        if let Some(k) = odd {
            inner[cells / 2] = Some(k);
        }
        let mut left: Vec<usize> = self.groups.iter().map(|g| g.units / 2).collect();
        let total: usize = left.iter().sum();
        let spare = cells / 2 - total;
        let mut sequence: Vec<Option<usize>> = vec![None; spare];
        for step in 0..total {
            // the group furthest behind its even share of the steps so far
            let k = (0..left.len())
                .filter(|&k| left[k] > 0)
                .max_by_key(|&k| {
                    let share = self.groups[k].units / 2;
                    let done = share - left[k];
                    ((step + 1) * share * 1000 / total).saturating_sub(done * 1000)
                })
                .expect("a group with pairs left");
            left[k] -= 1;
            sequence.push(Some(k));
        }
        for (index, group) in sequence.into_iter().enumerate() {
            inner[index] = group;
            inner[cells - 1 - index] = group;
        }

        let (outer_rows, outer_columns) = (rows + 2, columns + 2);
        let mut grid = vec![None; outer_rows * outer_columns];
        for row in 0..rows {
            for column in 0..columns {
                grid[(row + 1) * outer_columns + column + 1] = inner[row * columns + column];
            }
        }
        Ok(Grid { rows: outer_rows, columns: outer_columns, cells: grid })
    }

    fn top_net(&self, group: Option<usize>) -> &str {
        group.map_or(&self.dummy_net, |k| &self.groups[k].top)
    }

    fn bottom_net(&self, group: Option<usize>) -> &str {
        group.map_or(&self.dummy_net, |k| &self.groups[k].bottom)
    }

    fn frame(&self, grid: &Grid, nets: &Nets) -> Frame {
        let top_slots = nets.top.len();
        let span = (top_slots as Nm - 1) * TRACK_PITCH;
        Frame {
            unit_w: self.unit_w,
            unit_l: self.unit_l,
            rows: grid.rows,
            columns: grid.columns,
            channel: 2 * CAPM_M3_SPACE + nets.bottom.len() as Nm * TRACK_PITCH - M3_WIDE_SPACE,
            top_first: floor_to((self.unit_w - span) / 2, GRID),
            top_slots,
            bottom_slots: nets.bottom.len(),
            bypasses: nets.shared().len(),
        }
    }

    /// Units, tracks, trunks, bypasses and pins inside the substrate ring.
    fn layout(&self, grid: &Grid) -> Result<Cell, String> {
        let nets = self.nets();
        let frame = self.frame(grid, &nets);
        let mut cell = Cell::new(&self.name);
        for row in 0..grid.rows {
            for column in 0..grid.columns {
                let group = grid.at(row, column);
                draw_unit(&mut cell, &frame, row, column, nets.top_slot(self.top_net(group)));
            }
        }
        let mut north_reach = vec![(Nm::MAX, Nm::MIN); nets.top.len()];
        let mut south_reach = vec![(Nm::MAX, Nm::MIN); nets.bottom.len()];
        self.draw_top_tracks(&mut cell, grid, &frame, &nets, &mut north_reach);
        self.draw_bottom_tracks(&mut cell, grid, &frame, &nets, &mut south_reach);
        self.draw_bypasses(&mut cell, &frame, &nets, &mut north_reach, &mut south_reach);

        let inner = frame.ring_inner();
        let ring_bbox = inner.expand(crate::prim::guard_ring::RING_WIDTH + RingKind::PTap.margin());
        let origin = ring_bbox.x0;
        let centre = inner.centre().x;
        let pin_x = origin + ((centre - origin) as f64 / MET2_PITCH as f64).round() as Nm * MET2_PITCH;
        let ring = GuardRing { kind: RingKind::PTap, inner, net: self.dummy_net.clone(), pin_x, pin_edge: Edge::South };
        ring.draw(&mut cell);
        let bbox = ring.bbox();

        self.draw_pins(&mut cell, &frame, &nets, bbox, &mut north_reach, &mut south_reach)?;
        for (slot, &(x0, x1)) in north_reach.iter().enumerate() {
            cell.add(Layer::Met3, horizontal(x0, x1, frame.north_trunk_y(slot)));
        }
        for (slot, &(x0, x1)) in south_reach.iter().enumerate() {
            cell.add(Layer::Met4, horizontal(x0, x1, frame.south_trunk_y(slot)));
        }

        let order = self.ports();
        cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
        cell.translate(-bbox.x0, -bbox.y0);
        Ok(cell)
    }

    /// Met4 over each column, one track a top net with units there, from its southmost unit
    /// to its trunk; via3 down to the capm of each unit of that net.
    fn draw_top_tracks(&self, cell: &mut Cell, grid: &Grid, frame: &Frame, nets: &Nets, reach: &mut [(Nm, Nm)]) {
        for column in 0..grid.columns {
            for (slot, net) in nets.top.iter().enumerate() {
                let rows: Vec<usize> = (0..grid.rows).filter(|&row| self.top_net(grid.at(row, column)) == net).collect();
                let Some(&first) = rows.first() else { continue };
                let x = frame.top_x(column, slot);
                let trunk = frame.north_trunk_y(slot);
                let track = vertical(x, frame.capm(first, column).y0, trunk.1);
                cell.add(Layer::Met4, track);
                via3_block(cell, overlap(track, horizontal(x, x, trunk)), VIA3_MARGIN, VIA3_MARGIN);
                let (x0, x1) = &mut reach[slot];
                (*x0, *x1) = ((*x0).min(x), (*x1).max(x));
            }
        }
    }

    /// Met3 in the channel west of each column, one track a bottom net with units there,
    /// from its trunk to its northmost unit; a met4 jumper from each unit's plate.
    fn draw_bottom_tracks(&self, cell: &mut Cell, grid: &Grid, frame: &Frame, nets: &Nets, reach: &mut [(Nm, Nm)]) {
        for column in 0..grid.columns {
            for (slot, net) in nets.bottom.iter().enumerate() {
                let rows: Vec<usize> = (0..grid.rows).filter(|&row| self.bottom_net(grid.at(row, column)) == net).collect();
                let Some(&last) = rows.last() else { continue };
                let x = frame.bottom_x(column, slot);
                let trunk = frame.south_trunk_y(slot);
                let top = frame.capm(last, column).centre().y + TRACK_WIDTH / 2;
                let track = vertical(x, trunk.0, top);
                cell.add(Layer::Met3, track);
                via3_block(cell, overlap(track, horizontal(x, x, trunk)), VIA3_MARGIN, VIA3_MARGIN);
                for &row in &rows {
                    let capm = frame.capm(row, column);
                    let y = capm.centre().y;
                    let jumper = Rect::new(x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, capm.x0 - CAPM_VIA3_SPACE + VIA3_MARGIN, y + TRACK_WIDTH / 2);
                    cell.add(Layer::Met4, jumper);
                    via3_block(cell, overlap(track, jumper), VIA3_MARGIN, VIA3_MARGIN);
                    let ear = Rect::new(capm.x0 - CAPM_VIA3_SPACE - VIA3, jumper.y0, capm.x0 - CAPM_VIA3_SPACE, jumper.y1);
                    via3_block(cell, ear, 0, VIA3_MARGIN);
                }
                let (x0, x1) = &mut reach[slot];
                (*x0, *x1) = ((*x0).min(x), (*x1).max(x));
            }
        }
    }

    /// A net with both top and bottom plates: met3 from its south trunk up beside the
    /// array, met4 on to its north trunk, since each crosses the other field's trunks.
    fn draw_bypasses(&self, cell: &mut Cell, frame: &Frame, nets: &Nets, north: &mut [(Nm, Nm)], south: &mut [(Nm, Nm)]) {
        let middle = frame.north() / 2;
        for (slot, net) in nets.shared().iter().enumerate() {
            let x = frame.bypass_x(slot);
            let (top, bottom) = (nets.top_slot(net), nets.bottom_slot(net));
            let south_trunk = frame.south_trunk_y(bottom);
            let north_trunk = frame.north_trunk_y(top);
            let lower = vertical(x, south_trunk.0, middle + TRACK_WIDTH / 2);
            let upper = vertical(x, middle - TRACK_WIDTH / 2, north_trunk.1);
            cell.add(Layer::Met3, lower);
            cell.add(Layer::Met4, upper);
            via3_block(cell, overlap(lower, upper), VIA3_MARGIN, VIA3_MARGIN);
            via3_block(cell, overlap(lower, horizontal(x, x, south_trunk)), VIA3_MARGIN, VIA3_MARGIN);
            via3_block(cell, overlap(upper, horizontal(x, x, north_trunk)), VIA3_MARGIN, VIA3_MARGIN);
            north[top].1 = north[top].1.max(x);
            south[bottom].1 = south[bottom].1.max(x);
        }
    }

    /// One pin a net: top nets rise on met4 from their north trunk through a channel, the
    /// others drop on met3 from their south trunk under a column.
    fn draw_pins(&self, cell: &mut Cell, frame: &Frame, nets: &Nets, bbox: Rect, north: &mut [(Nm, Nm)], south: &mut [(Nm, Nm)]) -> Result<(), String> {
        let centre = frame.capm(0, frame.columns / 2).centre().x;
        let width = |x0: Nm, x1: Nm| (x0 + TRACK_WIDTH / 2, x1 - TRACK_WIDTH / 2);
        let channels: Vec<(Nm, Nm)> = (0..frame.columns)
            .map(|column| {
                let x0 = frame.capm(0, column).x0;
                width(x0 - frame.channel + RISER_CLEAR, x0 - RISER_CLEAR)
            })
            .collect();
        let columns: Vec<(Nm, Nm)> = (0..frame.columns).map(|column| frame.capm(0, column)).map(|c| width(c.x0, c.x1)).collect();
        let bottom_only: Vec<&String> = nets.bottom.iter().filter(|net| !nets.top.contains(net)).collect();
        let north_x = riser_slots(&channels, bbox.x0, centre, nets.top.len());
        let south_x = riser_slots(&columns, bbox.x0, centre, bottom_only.len());
        if north_x.len() < nets.top.len() || south_x.len() < bottom_only.len() {
            return Err("the channels and columns have too few pin slots for the nets".into());
        }
        let use_of = |net: &str| if *net == self.dummy_net { PinUse::Ground } else { PinUse::Signal };
        for (slot, net) in nets.top.iter().enumerate() {
            let x = north_x[slot];
            let trunk = frame.north_trunk_y(slot);
            let riser = vertical(x, trunk.0, bbox.y1);
            via3_block(cell, overlap(riser, horizontal(x, x, trunk)), VIA3_MARGIN, VIA3_MARGIN);
            cell.add_pin(net, Layer::Met4, riser, use_of(net));
            let (x0, x1) = &mut north[slot];
            (*x0, *x1) = ((*x0).min(x), (*x1).max(x));
        }
        for (net, x) in bottom_only.into_iter().zip(south_x) {
            let slot = nets.bottom_slot(net);
            let trunk = frame.south_trunk_y(slot);
            let riser = vertical(x, bbox.y0, trunk.1);
            via3_block(cell, overlap(riser, horizontal(x, x, trunk)), VIA3_MARGIN, VIA3_MARGIN);
            cell.add_pin(net, Layer::Met3, riser, use_of(net));
            let (x0, x1) = &mut south[slot];
            (*x0, *x1) = ((*x0).min(x), (*x1).max(x));
        }
        Ok(())
    }
}

/// One unit: capm, its met3 plate with the jumper's ear to the west, and the via3 column
/// under the top-plate track of its own net.
fn draw_unit(cell: &mut Cell, frame: &Frame, row: usize, column: usize, top_slot: usize) {
    let capm = frame.capm(row, column);
    cell.add(Layer::Capm, capm);
    let plate = capm.expand(M3_ENC_CAPM);
    cell.add(Layer::Met3, Rect::new(capm.x0 - PLATE_WEST, plate.y0, plate.x1, plate.y1));
    let track = vertical(frame.top_x(column, top_slot), capm.y0, capm.y1);
    via3_block(cell, track, VIA3_MARGIN, CAPM_ENC_VIA3);
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn group(name: &str, units: usize, top: &str, bottom: &str) -> MimGroup {
        MimGroup { name: name.into(), units, top: top.into(), bottom: bottom.into() }
    }

    #[test]
    fn units_and_dummies_with_top_plate_first() {
        let mim = MimParams {
            name: "c".into(),
            unit_w: 5000,
            unit_l: 5000,
            dummies: 1,
            dummy_net: "vss".into(),
            groups: vec![group("cc", 2, "x", "outp"), group("cl", 1, "outp", "vss")],
        };
        let subckt = mim.subckt();
        assert_eq!(subckt.ports, vec!["x", "outp", "vss"]);
        let expected = [("xcc_0", ["x", "outp"]), ("xcc_1", ["x", "outp"]), ("xcl_0", ["outp", "vss"]), ("xdummy_0", ["vss", "vss"])];
        assert_eq!(subckt.devices.len(), expected.len());
        for (device, (name, nodes)) in subckt.devices.iter().zip(expected) {
            assert_eq!(device.name, name);
            assert_eq!(device.model, "sky130_fd_pr__cap_mim_m3_1");
            assert_eq!(device.nodes, nodes);
            assert_eq!(device.size, Size::Capacitor { w: 5000, l: 5000 });
        }
    }

    /// The amplifier's compensation array with even counts.
    fn comp8() -> MimParams {
        MimParams {
            name: "m_comp8".into(),
            unit_w: 20_000,
            unit_l: 20_000,
            dummies: 34,
            dummy_net: "vss".into(),
            groups: vec![
                group("cqa", 8, "qa", "teea"),
                group("cpa", 8, "teea", "tpa"),
                group("cga", 4, "gda", "vss"),
                group("cqb", 8, "qb", "teeb"),
                group("cpb", 8, "teeb", "tpb"),
                group("cgb", 4, "gdb", "vss"),
                group("ccm", 6, "vcmfb", "cm"),
            ],
        }
    }

    /// Twice each group's centroid, in cells from the south-west corner.
    fn doubled_centroids(mim: &MimParams, grid: &Grid) -> Vec<(usize, usize)> {
        (0..mim.groups.len())
            .map(|k| {
                let cells: Vec<(usize, usize)> =
                    (0..grid.rows).flat_map(|r| (0..grid.columns).map(move |c| (r, c))).filter(|&(r, c)| grid.at(r, c) == Some(k)).collect();
                assert_eq!(cells.len(), mim.groups[k].units, "group {k}");
                let n = cells.len();
                (2 * cells.iter().map(|c| c.0).sum::<usize>() / n, 2 * cells.iter().map(|c| c.1).sum::<usize>() / n)
            })
            .collect()
    }

    #[test]
    fn every_group_shares_the_grid_centre() {
        let mim = comp8();
        let grid = mim.grid().unwrap();
        let centre = (grid.rows - 1, grid.columns - 1);
        assert!(doubled_centroids(&mim, &grid).iter().all(|&c| c == centre));
        let pattern = grid.pattern();
        assert_eq!(pattern.len(), grid.rows);
        assert!(pattern[0].chars().all(|c| c == 'D') && pattern[grid.rows - 1].chars().all(|c| c == 'D'));
        assert!(pattern.iter().all(|row| row.starts_with('D') && row.ends_with('D')));
        let dummies = pattern.iter().flat_map(|row| row.chars()).filter(|&c| c == 'D').count();
        assert_eq!(dummies, mim.dummies);
        assert!(pattern.iter().any(|row| row.contains('H')) && !pattern.iter().any(|row| row.contains('I')));
    }

    #[test]
    fn one_odd_group_takes_the_centre() {
        let unit = MimParams { dummies: 8, groups: vec![group("c", 1, "top", "bot")], ..comp8() };
        assert_eq!(unit.grid().unwrap().pattern(), ["DDD", "DAD", "DDD"]);
        let mim = MimParams { dummies: 18, groups: vec![group("a", 4, "x", "y"), group("b", 3, "y", "z")], ..comp8() };
        let grid = mim.grid().unwrap();
        assert_eq!((grid.rows, grid.columns), (5, 5));
        assert_eq!(grid.at(2, 2), Some(1));
        assert!(doubled_centroids(&mim, &grid).iter().all(|&c| c == (4, 4)));
    }

    #[test]
    fn counts_without_one_centroid_are_refused() {
        let mut mim = comp8();
        for k in [0, 1, 3, 4] {
            mim.groups[k].units = 7;
        }
        let message = mim.draw().unwrap().unwrap_err();
        assert!(message.contains("cqa (7), cpa (7), cqb (7), cpb (7)") && message.contains("cannot share one centroid"), "{message}");
        let short = MimParams { dummies: 1, ..comp8() };
        let message = short.draw().unwrap().unwrap_err();
        assert!(message.contains("dummies = 1 but the array needs 34: 32 in the ring around a 6 x 8 grid"), "{message}");
        let narrow = MimParams { unit_w: 5_000, ..comp8() };
        assert!(narrow.draw().unwrap().unwrap_err().contains("holds 3 top-plate tracks"));
        let thin = MimParams { unit_l: 995, ..comp8() };
        assert!(thin.draw().unwrap().unwrap_err().contains("capm.1"));
    }

    #[test]
    fn units_are_alike_and_pins_sit_on_the_grid() {
        let mim = comp8();
        let cell = mim.draw().unwrap().unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        let capms: Vec<&Rect> = cell.shapes_on(Layer::Capm).collect();
        assert_eq!(capms.len(), mim.total_units() + mim.dummies);
        assert!(capms.iter().all(|c| (c.width(), c.height()) == (mim.unit_w, mim.unit_l)));
        assert_eq!(cell.ports(), mim.ports());
        for pin in &cell.pins {
            assert_eq!(pin.rect.centre().x % MET2_PITCH, 0, "{}", pin.name);
            assert!(pin.rect.y0 == 0 || pin.rect.y1 == bbox.y1, "{}", pin.name);
        }
        assert!(cell.shapes.iter().all(|s| s.rect.on_grid(GRID)));

        // a via3 lies well inside a capm or keeps capm.5 from every one
        for via in cell.shapes_on(Layer::Via3) {
            for capm in &capms {
                let inside = capm.expand(-CAPM_ENC_VIA3).contains(via);
                assert!(inside || !capm.expand(CAPM_VIA3_SPACE).overlaps(via), "via3 {via} at capm {capm}");
            }
        }

        // each capm holds one via3 column pair under its own net's track
        let per_unit: Vec<usize> = capms.iter().map(|c| cell.shapes_on(Layer::Via3).filter(|v| c.contains(v)).count()).collect();
        assert!(per_unit.iter().all(|&n| n == per_unit[0] && n > 0));
    }
}
