//! Common-centroid pair: finger groups A and B with dummies, inside a guard ring.

use std::fmt;

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::device::mos::{self, FingerPlace, MosRow, Slot, Terminals};
use crate::geom::{ceil_to, Nm, Rect};
use crate::netlist::{Device, Subckt};
use crate::prim::guard_ring::{Edge, GuardRing, RingKind, RING_WIDTH};
use crate::tech::*;

/// Pitch of the met1 tracks in a band: a 260 wide track that encloses via1, and 160 space.
const TRACK_PITCH: Nm = 420;
const TRACK_HALF: Nm = contact::VIA1_WIRE_HALF;

/// Space kept between a band's outer tracks and its edge.
const BAND_MARGIN: Nm = 200;

/// Space from the gate heads to the first gate track.
const GATE_TRACK_GAP: Nm = 150;

/// Space from the column landings to the first source and drain track.
const COLUMN_TRACK_GAP: Nm = M1_SPACE + 10;

/// Clearance from a spine's tracks to the ring's met1, and from the array to the ring.
const RING_CLEAR: Nm = contact::VIA1_WIRE_END + M1_SPACE;
const ARRAY_TO_RING: Nm = 400;

// tracks against the met1 rules; the shortest track holds one via and its two ends.
// The top row's met2 risers end below the ring, whose met2 pin starts above its inner edge.
const _: () = {
    assert!(TRACK_PITCH - 2 * TRACK_HALF >= M1_SPACE);
    assert!(2 * TRACK_HALF * 2 * contact::VIA1_WIRE_END >= M1_MIN_AREA);
    assert!(
        (BAND_MARGIN + TRACK_HALF - contact::VIA1_WIRE_END) + (RING_WIDTH / 2 - contact::VIA1_WIRE_END)
            >= M2_SPACE
    );
};

#[derive(Clone, Debug, PartialEq)]
pub struct PairParams {
    pub name: String,
    pub kind: MosKind,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each group.
    pub fingers: usize,
    pub pattern: Vec<String>,
    /// Net of the guard ring, the body and the dummies.
    pub ring_net: String,
    pub a: Terminals,
    pub b: Terminals,
}

#[derive(Clone, Debug, PartialEq)]
pub enum PatternError {
    Empty,
    Ragged { row: usize, length: usize, expected: usize },
    Letter { row: usize, letter: char },
    NoEndDummy { row: usize },
    Count { group: char, found: usize, expected: usize },
    NotCentroid { a: (f64, f64), b: (f64, f64) },
}

impl fmt::Display for PatternError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PatternError::Empty => write!(f, "the pattern has no rows"),
            PatternError::Ragged { row, length, expected } => {
                write!(f, "row {row} has {length} positions where row 0 has {expected}")
            }
            PatternError::Letter { row, letter } => {
                write!(f, "row {row} holds '{letter}'; a pattern uses only A, B and D")
            }
            PatternError::NoEndDummy { row } => write!(f, "row {row} does not begin and end with a dummy D"),
            PatternError::Count { group, found, expected } => {
                write!(f, "group {group} has {found} fingers where fingers = {expected}")
            }
            PatternError::NotCentroid { a, b } => write!(
                f,
                "the pattern is not common-centroid: A is centred at column {}, row {} and B at column {}, row {}",
                a.0, a.1, b.0, b.1
            ),
        }
    }
}

/// Checks a pattern grid: equal rows of A, B and D, a dummy at each row end, `fingers`
/// of each group, and one centroid for A and B in both axes.
pub fn check_pattern(pattern: &[String], fingers: usize) -> Result<Vec<Vec<char>>, PatternError> {
    if pattern.is_empty() {
        return Err(PatternError::Empty);
    }
    let grid: Vec<Vec<char>> = pattern.iter().map(|row| row.chars().collect()).collect();
    let columns = grid[0].len();
    for (r, row) in grid.iter().enumerate() {
        if row.len() != columns {
            return Err(PatternError::Ragged { row: r, length: row.len(), expected: columns });
        }
        if let Some(&letter) = row.iter().find(|c| !matches!(c, 'A' | 'B' | 'D')) {
            return Err(PatternError::Letter { row: r, letter });
        }
        if row.first() != Some(&'D') || row.last() != Some(&'D') {
            return Err(PatternError::NoEndDummy { row: r });
        }
    }

    // sums of positions, compared as integers
    let mut count = [0usize; 2];
    let mut sum_col = [0usize; 2];
    let mut sum_row = [0usize; 2];
    for (r, row) in grid.iter().enumerate() {
        for (c, &letter) in row.iter().enumerate() {
            let g = match letter {
                'A' => 0,
                'B' => 1,
                _ => continue,
            };
            count[g] += 1;
            sum_col[g] += c;
            sum_row[g] += r;
        }
    }
    for (g, group) in ['A', 'B'].into_iter().enumerate() {
        if count[g] != fingers {
            return Err(PatternError::Count { group, found: count[g], expected: fingers });
        }
    }
    if sum_col[0] != sum_col[1] || sum_row[0] != sum_row[1] {
        let centre = |g: usize| (sum_col[g] as f64 / count[g] as f64, sum_row[g] as f64 / count[g] as f64);
        return Err(PatternError::NotCentroid { a: centre(0), b: centre(1) });
    }
    Ok(grid)
}

/// Fills the pattern grid with fingers and dummies.
fn place(grid: &[Vec<char>], a: &Terminals, b: &Terminals) -> Vec<Vec<Slot>> {
    grid.iter()
        .map(|row| {
            row.iter()
                .map(|&letter| match letter {
                    'A' => Slot::Finger { group: 'A', nets: a.clone() },
                    'B' => Slot::Finger { group: 'B', nets: b.clone() },
                    _ => Slot::Dummy,
                })
                .collect()
        })
        .collect()
}

fn push_unique(list: &mut Vec<String>, name: &str) {
    if !list.iter().any(|n| n == name) {
        list.push(name.to_string());
    }
}

impl PairParams {
    /// Port order: drains, gates, sources, then the ring's net.
    pub fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for name in [&self.a.d, &self.b.d, &self.a.g, &self.b.g, &self.a.s, &self.b.s] {
            if *name != self.ring_net {
                push_unique(&mut ports, name);
            }
        }
        ports.push(self.ring_net.clone());
        ports
    }

    pub fn subckt(&self) -> Subckt {
        let body = &self.ring_net;
        let dummies = self.pattern.iter().map(|row| row.matches('D').count()).sum::<usize>();
        let device = |name: &str, t: &Terminals, count: usize| {
            Device::mos(name, self.kind, [&t.d, &t.g, &t.s, body], self.w * count as Nm, self.l, count)
        };
        let tie = Terminals { d: body.clone(), g: body.clone(), s: body.clone() };
        Subckt {
            name: self.name.clone(),
            ports: self.ports(),
            devices: vec![
                device("xa", &self.a, self.fingers),
                device("xb", &self.b, self.fingers),
                device("xdummy", &tie, dummies),
            ],
        }
    }

    /// Edge of each port's pin: drains leave north, the rest south, and the ring's pin
    /// sits on the side of its supply.
    fn edge_of(&self, net: &str) -> Edge {
        if net == self.ring_net {
            match self.kind {
                MosKind::Nfet => Edge::South,
                MosKind::Pfet => Edge::North,
            }
        } else if net == self.a.d || net == self.b.d {
            Edge::North
        } else {
            Edge::South
        }
    }

    pub fn draw(&self) -> Result<Cell, PatternError> {
        self.layout().map(|(cell, _)| cell)
    }

    /// The cell and every finger with its gate where it is drawn in the cell.
    ///
    /// Each row has a band of gate tracks below it and a band of source and drain tracks
    /// above it, each holding a track for every net that any row needs, so all rows sit at
    /// one pitch.
    /// Nets leave on met2 spines beside the rows; the ring's net joins the ring on met1.
    pub fn layout(&self) -> Result<(Cell, Vec<FingerPlace>), PatternError> {
        let grid = check_pattern(&self.pattern, self.fingers)?;
        let rows = place(&grid, &self.a, &self.b);
        let ring_net = self.ring_net.as_str();
        let drawn: Vec<MosRow> = rows
            .iter()
            .map(|slots| mos::draw_row(self.kind, self.w, self.l, slots, ring_net))
            .collect();

        // one track list for every row's gate band and another for its column band
        let mut gate_nets = Vec::new();
        let mut column_nets = Vec::new();
        for row in &drawn {
            row.gates.iter().for_each(|g| push_unique(&mut gate_nets, &g.net));
            row.columns.iter().for_each(|c| push_unique(&mut column_nets, &c.net));
        }
        let first = &drawn[0];
        let head_bottom = first.gates[0].li_bottom;
        let via_y = first.columns[0].via_y;
        let gate_track = |j: usize| head_bottom - GATE_TRACK_GAP - TRACK_HALF - j as Nm * TRACK_PITCH;
        let column_track = |j: usize| {
            via_y + contact::VIA1_WIRE_END + COLUMN_TRACK_GAP + TRACK_HALF + j as Nm * TRACK_PITCH
        };
        let band_bottom = gate_track(gate_nets.len() - 1) - TRACK_HALF - BAND_MARGIN;
        let band_top = column_track(column_nets.len() - 1) + TRACK_HALF + BAND_MARGIN;
        let row_pitch = band_top - band_bottom;

        let mut cell = Cell::new(&self.name);
        // tracks: (net, y, x0, x1)
        let mut tracks: Vec<(String, Nm, Nm, Nm)> = Vec::new();
        let mut fingers: Vec<FingerPlace> = Vec::new();
        let index = |list: &Vec<String>, net: &str| list.iter().position(|n| n == net).unwrap();

        for (r, row) in drawn.iter().enumerate() {
            let dy = r as Nm * row_pitch - band_bottom;
            for shape in &row.cell.shapes {
                cell.add(shape.layer, shape.rect.translate(0, dy));
            }
            for finger in &row.fingers {
                fingers.push(FingerPlace { gate: finger.gate.translate(0, dy), ..finger.clone() });
            }

            // gates down to their tracks on li1
            let mut reach: Vec<(String, Nm, Nm, Nm)> = Vec::new();
            for gate in &row.gates {
                let y = gate_track(index(&gate_nets, &gate.net)) + dy;
                let cut = contact::mcon(gate.x, y);
                cell.add(Layer::Mcon, cut);
                cell.add(Layer::Li, Rect::new(gate.x - gate.li_half, cut.y0, gate.x + gate.li_half, gate.li_bottom + dy));
                reach.push((gate.net.clone(), y, gate.x, gate.x));
            }

            // sources and drains up to their tracks on met2
            for column in &row.columns {
                let y = column_track(index(&column_nets, &column.net)) + dy;
                cell.add(Layer::Via1, contact::via1(column.x, y));
                cell.add(
                    Layer::Met2,
                    Rect::new(
                        column.x - contact::VIA1_WIRE_HALF,
                        column.via_y + dy - contact::VIA1_WIRE_END,
                        column.x + contact::VIA1_WIRE_HALF,
                        y + contact::VIA1_WIRE_END,
                    ),
                );
                reach.push((column.net.clone(), y, column.x, column.x));
            }

            for (net, y, x0, x1) in reach {
                match tracks.iter_mut().find(|t| t.0 == net && t.1 == y) {
                    Some(track) => {
                        track.2 = track.2.min(x0);
                        track.3 = track.3.max(x1);
                    }
                    None => tracks.push((net, y, x0, x1)),
                }
            }
        }

        // spines: A's nets to the west, B's to the east, shared nets alternate
        let mut west: Vec<String> = Vec::new();
        let mut east: Vec<String> = Vec::new();
        let a_nets = [&self.a.d, &self.a.g, &self.a.s];
        let b_nets = [&self.b.d, &self.b.g, &self.b.s];
        for net in self.ports() {
            if net == self.ring_net {
                continue;
            }
            let in_a = a_nets.iter().any(|n| **n == net);
            let in_b = b_nets.iter().any(|n| **n == net);
            if in_a && !in_b {
                west.push(net);
            } else if in_b && !in_a {
                east.push(net);
            } else if west.len() <= east.len() {
                west.push(net);
            } else {
                east.push(net);
            }
        }

        // spines sit on the met2 pitch, counted from the west edge of the cell
        let array_x1 = first.width;
        let spine_x0 = -(ARRAY_TO_RING - contact::VIA1_WIRE_HALF);
        let west_x: Vec<Nm> = (0..west.len()).map(|k| spine_x0 - k as Nm * MET2_PITCH).collect();
        let mut inner_x0 = match west_x.last() {
            Some(&x) => x - RING_CLEAR,
            None => -ARRAY_TO_RING,
        };
        let kind = RingKind::for_device(self.kind);
        let cell_x0 = inner_x0 - RING_WIDTH - kind.margin();
        let misfit = (spine_x0 - cell_x0).rem_euclid(MET2_PITCH);
        if misfit != 0 {
            inner_x0 -= MET2_PITCH - misfit;
        }
        let east_first = spine_x0 + ceil_to(array_x1 + ARRAY_TO_RING - contact::VIA1_WIRE_HALF - spine_x0, MET2_PITCH);
        let east_x: Vec<Nm> = (0..east.len()).map(|k| east_first + k as Nm * MET2_PITCH).collect();
        let inner_x1 = match east_x.last() {
            Some(&x) => x + RING_CLEAR,
            None => array_x1 + ARRAY_TO_RING,
        };
        let inner = Rect::new(inner_x0, 0, inner_x1, drawn.len() as Nm * row_pitch);
        let pin_x = spine_x0 + ceil_to(array_x1 / 2 - spine_x0, MET2_PITCH);
        let ring = GuardRing {
            kind,
            inner,
            net: self.ring_net.clone(),
            pin_x,
            pin_edge: self.edge_of(&self.ring_net),
        };
        let bbox = ring.bbox();

        // tracks run to their spine, or into the ring on both sides
        let spine_of = |net: &str| -> Option<Nm> {
            west.iter().position(|n| n == net).map(|k| west_x[k]).or_else(|| east.iter().position(|n| n == net).map(|k| east_x[k]))
        };
        for (net, y, x0, x1) in &tracks {
            let (x0, x1) = match spine_of(net) {
                Some(x) => (x0.min(&x) - contact::VIA1_WIRE_END, x1.max(&x) + contact::VIA1_WIRE_END),
                None => (inner.x0, inner.x1),
            };
            cell.add(Layer::Met1, Rect::new(x0, y - TRACK_HALF, x1, y + TRACK_HALF));
        }
        for net in west.iter().chain(east.iter()) {
            let x = spine_of(net).unwrap();
            let ys: Vec<Nm> = tracks.iter().filter(|t| &t.0 == net).map(|t| t.1).collect();
            let low = ys.iter().min().copied().unwrap_or(0);
            let high = ys.iter().max().copied().unwrap_or(0);
            for &y in &ys {
                cell.add(Layer::Via1, contact::via1(x, y));
            }
            let (spine, pin) = match self.edge_of(net) {
                Edge::North => (
                    Rect::new(x - TRACK_HALF, low - contact::VIA1_WIRE_END, x + TRACK_HALF, bbox.y1),
                    Rect::new(x - TRACK_HALF, inner.y1, x + TRACK_HALF, bbox.y1),
                ),
                Edge::South => (
                    Rect::new(x - TRACK_HALF, bbox.y0, x + TRACK_HALF, high + contact::VIA1_WIRE_END),
                    Rect::new(x - TRACK_HALF, bbox.y0, x + TRACK_HALF, inner.y0),
                ),
            };
            cell.add(Layer::Met2, spine);
            cell.add_pin(net, Layer::Met2, pin, PinUse::Signal);
        }
        ring.draw(&mut cell);

        // pins in port order
        let order = self.ports();
        cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
        let bbox = cell.bbox().unwrap_or_default();
        cell.translate(-bbox.x0, -bbox.y0);
        for finger in &mut fingers {
            finger.gate = finger.gate.translate(-bbox.x0, -bbox.y0);
        }
        Ok((cell, fingers))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn terminals(d: &str, g: &str, s: &str) -> Terminals {
        Terminals { d: d.into(), g: g.into(), s: s.into() }
    }

    pub fn cmfb_pair() -> PairParams {
        PairParams {
            name: "pair".into(),
            kind: MosKind::Nfet,
            w: 2000,
            l: 1000,
            fingers: 4,
            pattern: vec!["DABBAD".into(), "DBAABD".into()],
            ring_net: "vss".into(),
            a: terminals("da", "ga", "s"),
            b: terminals("db", "gb", "s"),
        }
    }

    fn rows(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn accepts_common_centroid() {
        assert!(check_pattern(&rows(&["DABBAD", "DBAABD"]), 4).is_ok());
        // a whole row's swap keeps both centroids
        assert!(check_pattern(&rows(&["DBAABD", "DBAABD"]), 4).is_ok());
        assert!(check_pattern(&rows(&["DABBAD"]), 2).is_ok());
    }

    #[test]
    fn refuses_moved_centroid() {
        let err = check_pattern(&rows(&["DBABAD", "DBAABD"]), 4).unwrap_err();
        assert!(matches!(err, PatternError::NotCentroid { .. }), "{err}");
        assert!(err.to_string().contains("not common-centroid"));
        // centred in x but not in y
        let err = check_pattern(&rows(&["DAAD", "DBBD"]), 2).unwrap_err();
        assert!(matches!(err, PatternError::NotCentroid { .. }), "{err}");
    }

    #[test]
    fn single_units_never_share_a_centroid() {
        // one A and one B in any two inner places of one row or of two rows
        for grid in [vec!["DxxxxD"], vec!["DxxxD", "DxxxD"]] {
            let places: Vec<(usize, usize)> = grid
                .iter()
                .enumerate()
                .flat_map(|(r, row)| (1..row.len() - 1).map(move |c| (r, c)))
                .collect();
            for &a in &places {
                for &b in places.iter().filter(|&&b| b != a) {
                    let mut cells: Vec<Vec<char>> = grid.iter().map(|row| row.replace('x', "D").chars().collect()).collect();
                    cells[a.0][a.1] = 'A';
                    cells[b.0][b.1] = 'B';
                    let rows: Vec<String> = cells.iter().map(|row| row.iter().collect()).collect();
                    let err = check_pattern(&rows, 1).unwrap_err();
                    assert!(matches!(err, PatternError::NotCentroid { .. }), "{rows:?}: {err}");
                }
            }
        }
    }

    #[test]
    fn refuses_malformed_grids() {
        assert_eq!(check_pattern(&[], 4), Err(PatternError::Empty));
        assert!(matches!(check_pattern(&rows(&["DABBAD", "DBAAD"]), 4), Err(PatternError::Ragged { .. })));
        assert!(matches!(check_pattern(&rows(&["DABCAD"]), 2), Err(PatternError::Letter { letter: 'C', .. })));
        assert!(matches!(check_pattern(&rows(&["ABBA"]), 2), Err(PatternError::NoEndDummy { .. })));
        assert!(matches!(check_pattern(&rows(&["DABBAD"]), 4), Err(PatternError::Count { .. })));
    }

    #[test]
    fn pins_on_the_met2_pitch_at_the_edges() {
        let cell = cmfb_pair().draw().unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert_eq!(cell.ports(), vec!["da", "db", "ga", "gb", "s", "vss"]);
        for pin in &cell.pins {
            assert_eq!(pin.layer, Layer::Met2);
            assert_eq!(pin.rect.centre().x % MET2_PITCH, 0, "{} off the pitch", pin.name);
            assert!(pin.rect.y0 == bbox.y0 || pin.rect.y1 == bbox.y1, "{} not at an edge", pin.name);
        }
    }

    #[test]
    fn everything_on_the_manufacturing_grid() {
        let cell = cmfb_pair().draw().unwrap();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(crate::geom::GRID), "{:?} {}", shape.layer, shape.rect);
        }
    }

    #[test]
    fn binned_sizes_draw_on_the_grid() {
        let patterns: [&[&str]; 3] = [&["DABBAD"], &["DABBAD", "DBAABD"], &["DABBAABBAD"]];
        for kind in [MosKind::Nfet, MosKind::Pfet] {
            for pattern in patterns {
                for (w, l) in [(420, 150), (425, 155), (3820, 1155), (5780, 3485), (6325, 3465), (1000, 20_195), (1000, 20_200)] {
                    let rows = rows(pattern);
                    let fingers = rows.iter().map(|r| r.matches('A').count()).sum();
                    let pair = PairParams { kind, w, l, fingers, pattern: rows, ..cmfb_pair() };
                    let cell = pair.draw().unwrap();
                    for shape in &cell.shapes {
                        assert!(shape.rect.on_grid(crate::geom::GRID), "{kind:?} w {w} l {l}: {:?} {}", shape.layer, shape.rect);
                    }
                }
            }
        }
    }

    #[test]
    fn drawn_gates_share_one_centroid() {
        let (cell, fingers) = cmfb_pair().layout().unwrap();
        let mut sums = [(0, 0, 0); 2];
        for finger in &fingers {
            let g = match finger.group {
                Some('A') => 0,
                Some('B') => 1,
                _ => continue,
            };
            // every gate lies over drawn diffusion
            assert!(cell.shapes_on(Layer::Diff).any(|d| d.contains(&finger.gate)));
            let centre = finger.gate.centre();
            sums[g] = (sums[g].0 + centre.x, sums[g].1 + centre.y, sums[g].2 + 1);
        }
        assert_eq!(sums[0].2, 4);
        assert_eq!(sums[0], sums[1]);
    }
}
