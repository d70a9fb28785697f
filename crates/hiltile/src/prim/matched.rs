//! Matched sets: finger groups of one device on a pattern grid with dummies at every row
//! end, inside a guard ring. A pair is the two-group case, a mirror the general one.

use std::fmt;

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::device::mos::{self, FingerPlace, MosRow, Slot, Terminals};
use crate::geom::{ceil_to, Nm, Rect};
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

#[cfg(test)]
mod tests {
    use super::*;

    fn set(pattern: &str, counts: &[(char, usize)]) -> MatchedSet {
        let nets = |k: usize| Terminals { d: format!("d{k}"), g: "g".into(), s: "vss".into() };
        MatchedSet {
            name: "set".into(),
            kind: MosKind::Nfet,
            w: 2000,
            l: 1000,
            pattern: vec![pattern.into()],
            ring_net: "vss".into(),
            groups: counts.iter().enumerate().map(|(k, &(letter, count))| Group { letter, count, nets: nets(k) }).collect(),
            ports: vec!["d0".into(), "d1".into(), "g".into(), "vss".into()],
            word: "units",
        }
    }

    #[test]
    fn edge_shares_count_row_ends_and_breaks() {
        // in DABBAD both A fingers stand at the row ends and both B fingers share their drain
        let shares = set("DABBAD", &[('A', 2), ('B', 2)]).edge_shares().unwrap();
        assert_eq!(shares[0], ('A', 2, 2));
        assert!(set("DABBAD", &[('A', 2), ('B', 2)]).edge_note().unwrap().contains("unequal shares against A: B"));
        // in DABBAAD... the middle pair shares its source, A and B alike
        let even = set("DABABBABAD", &[('A', 4), ('B', 4)]).edge_note().unwrap();
        assert!(even.contains("A 4 of 4"), "{even}");
    }

    #[test]
    fn group_letters_skip_the_dummy() {
        let letters: String = (0..6).map(letter).collect();
        assert_eq!(letters, "ABCEFG");
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum PatternError {
    Empty,
    Ragged { row: usize, length: usize, expected: usize },
    Letter { row: usize, letter: char, allowed: String },
    NoEndDummy { row: usize },
    Count { group: char, found: usize, expected: usize, word: &'static str },
    NotCentroid { first: char, a: (f64, f64), other: char, b: (f64, f64) },
}

impl fmt::Display for PatternError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PatternError::Empty => write!(f, "the pattern has no rows"),
            PatternError::Ragged { row, length, expected } => {
                write!(f, "row {row} has {length} positions where row 0 has {expected}")
            }
            PatternError::Letter { row, letter, allowed } => {
                write!(f, "row {row} holds '{letter}'; a pattern uses only {allowed} and D")
            }
            PatternError::NoEndDummy { row } => write!(f, "row {row} does not begin and end with a dummy D"),
            PatternError::Count { group, found, expected, word } => {
                write!(f, "group {group} has {found} {word} where {word} = {expected}")
            }
            PatternError::NotCentroid { first, a, other, b } => write!(
                f,
                "the pattern is not common-centroid: {first} is centred at column {}, row {} and {other} at column {}, row {}",
                a.0, a.1, b.0, b.1
            ),
        }
    }
}

/// Group letters in order: A, B, C, then E onwards, since D marks a dummy.
pub fn letter(index: usize) -> char {
    let skip = if index >= 3 { 1 } else { 0 };
    (b'A' + (index + skip) as u8) as char
}

/// Checks a pattern grid: equal rows of the groups' letters and D, a dummy at each row end,
/// each group's count, and one centroid for every group in both axes. `word` names the
/// count in messages (fingers of a pair, units of a mirror).
pub fn check_grid(pattern: &[String], counts: &[(char, usize)], word: &'static str) -> Result<Vec<Vec<char>>, PatternError> {
    if pattern.is_empty() {
        return Err(PatternError::Empty);
    }
    let grid: Vec<Vec<char>> = pattern.iter().map(|row| row.chars().collect()).collect();
    let columns = grid[0].len();
    let allowed = counts.iter().map(|(c, _)| c.to_string()).collect::<Vec<_>>().join(", ");
    let index = |letter: char| counts.iter().position(|(c, _)| *c == letter);
    for (r, row) in grid.iter().enumerate() {
        if row.len() != columns {
            return Err(PatternError::Ragged { row: r, length: row.len(), expected: columns });
        }
        if let Some(&letter) = row.iter().find(|&&c| c != 'D' && index(c).is_none()) {
            return Err(PatternError::Letter { row: r, letter, allowed });
        }
        if row.first() != Some(&'D') || row.last() != Some(&'D') {
            return Err(PatternError::NoEndDummy { row: r });
        }
    }

    // sums of positions, compared as integers across groups of different counts
    let mut count = vec![0usize; counts.len()];
    let mut sum_col = vec![0usize; counts.len()];
    let mut sum_row = vec![0usize; counts.len()];
    for (r, row) in grid.iter().enumerate() {
        for (c, &letter) in row.iter().enumerate() {
            if let Some(g) = index(letter) {
                count[g] += 1;
                sum_col[g] += c;
                sum_row[g] += r;
            }
        }
    }
    for (g, &(group, expected)) in counts.iter().enumerate() {
        if count[g] != expected {
            return Err(PatternError::Count { group, found: count[g], expected, word });
        }
    }
    let centre = |g: usize| (sum_col[g] as f64 / count[g] as f64, sum_row[g] as f64 / count[g] as f64);
    for g in 1..counts.len() {
        if sum_col[0] * count[g] != sum_col[g] * count[0] || sum_row[0] * count[g] != sum_row[g] * count[0] {
            return Err(PatternError::NotCentroid { first: counts[0].0, a: centre(0), other: counts[g].0, b: centre(g) });
        }
    }
    Ok(grid)
}

fn push_unique(list: &mut Vec<String>, name: &str) {
    if !list.iter().any(|n| n == name) {
        list.push(name.to_string());
    }
}

/// One group of a matched set: its letter in the pattern, its count and its nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub letter: char,
    pub count: usize,
    pub nets: Terminals,
}

/// A matched set ready to draw; the pair and the mirror build one from their parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct MatchedSet {
    pub name: String,
    pub kind: MosKind,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    pub pattern: Vec<String>,
    /// Net of the guard ring, the body and the dummies.
    pub ring_net: String,
    pub groups: Vec<Group>,
    /// Pins in this order.
    pub ports: Vec<String>,
    pub word: &'static str,
}

impl MatchedSet {
    fn counts(&self) -> Vec<(char, usize)> {
        self.groups.iter().map(|g| (g.letter, g.count)).collect()
    }

    /// Fills the pattern grid with fingers and dummies.
    fn place(&self, grid: &[Vec<char>]) -> Vec<Vec<Slot>> {
        grid.iter()
            .map(|row| {
                row.iter()
                    .map(|&letter| match self.groups.iter().find(|g| g.letter == letter) {
                        Some(group) => Slot::Finger { group: letter, nets: group.nets.clone() },
                        None => Slot::Dummy,
                    })
                    .collect()
            })
            .collect()
    }

    /// Edge of each port's pin: drains leave north, the rest south, and the ring's pin
    /// sits on the side of its supply.
    fn edge_of(&self, net: &str) -> Edge {
        if net == self.ring_net {
            match self.kind {
                MosKind::Nfet => Edge::South,
                MosKind::Pfet => Edge::North,
            }
        } else if self.groups.iter().any(|g| g.nets.d == net) {
            Edge::North
        } else {
            Edge::South
        }
    }

    /// Spine sides. Group k of the first half and group k of the second half are
    /// counterparts, so their nets take mirrored places: west[j] and east[j]. A net that
    /// both halves use gets a spine on each side. The rest go to the shorter side.
    pub(crate) fn spine_sides(&self) -> (Vec<String>, Vec<String>) {
        let half = self.groups.len() / 2;
        let ring = &self.ring_net;
        let terminals = |g: &Group| [g.nets.d.clone(), g.nets.g.clone(), g.nets.s.clone()];
        let (mut west, mut east): (Vec<String>, Vec<String>) = (Vec::new(), Vec::new());
        for k in 0..half {
            for (w, e) in terminals(&self.groups[k]).into_iter().zip(terminals(&self.groups[k + half])) {
                if w == *ring || e == *ring || west.contains(&w) || east.contains(&e) {
                    continue;
                }
                west.push(w);
                east.push(e);
            }
        }
        // a group left over by an odd count, or a net whose counterpart already has its place
        for group in &self.groups {
            for net in terminals(group) {
                if net == *ring || west.contains(&net) || east.contains(&net) {
                    continue;
                }
                if west.len() <= east.len() {
                    west.push(net);
                } else {
                    east.push(net);
                }
            }
        }
        (west, east)
    }

    /// For each group, how many of its fingers stand beside a diffusion break or at a row
    /// end (next to the row's end dummy), as (letter, beside, fingers).
    pub fn edge_shares(&self) -> Result<Vec<(char, usize, usize)>, PatternError> {
        let grid = check_grid(&self.pattern, &self.counts(), self.word)?;
        let mut shares: Vec<(char, usize, usize)> = self.groups.iter().map(|g| (g.letter, 0, 0)).collect();
        for slots in self.place(&grid) {
            let row = mos::draw_row(self.kind, self.w, self.l, &slots, &self.ring_net);
            let last = slots.len() - 1;
            for (i, slot) in slots.iter().enumerate() {
                let Slot::Finger { group, .. } = slot else { continue };
                let at_end = i == 1 || i + 1 == last;
                let beside_break = row.breaks.contains(&i) || (i > 0 && row.breaks.contains(&(i - 1)));
                let entry = shares.iter_mut().find(|s| s.0 == *group).expect("a placed group");
                entry.2 += 1;
                if at_end || beside_break {
                    entry.1 += 1;
                }
            }
        }
        Ok(shares)
    }

    /// The edge shares as the build prints them, with the groups whose share differs from
    /// the first group's.
    pub fn edge_note(&self) -> Result<String, PatternError> {
        let shares = self.edge_shares()?;
        let listed: Vec<String> = shares.iter().map(|(g, beside, of)| format!("{g} {beside} of {of}")).collect();
        let (_, b0, n0) = shares[0];
        let unequal: Vec<String> = shares
            .iter()
            .filter(|(_, b, n)| b * n0 != b0 * n)
            .map(|(g, b, n)| format!("{g} {:+.0} %", 100.0 * (*b as f64 / *n as f64 - b0 as f64 / n0 as f64)))
            .collect();
        let verdict = if unequal.is_empty() {
            "equal shares".to_string()
        } else {
            format!("unequal shares against {}: {}", shares[0].0, unequal.join(", "))
        };
        Ok(format!("fingers beside a diffusion break or a row end: {}; {verdict}", listed.join(", ")))
    }

    /// The cell and every finger with its gate where it is drawn in the cell.
    ///
    /// Each row has a band of gate tracks below it and a band of source and drain tracks
    /// above it, each holding a track for every net that any row needs, so all rows sit at
    /// one pitch.
    /// Nets leave on met2 spines beside the rows; the ring's net joins the ring on met1.
    pub fn layout(&self) -> Result<(Cell, Vec<FingerPlace>), PatternError> {
        let grid = check_grid(&self.pattern, &self.counts(), self.word)?;
        let drawn: Vec<MosRow> = self
            .place(&grid)
            .iter()
            .map(|slots| mos::draw_row(self.kind, self.w, self.l, slots, &self.ring_net))
            .collect();
        let bands = Bands::for_rows(&drawn);

        let mut cell = Cell::new(&self.name);
        let (tracks, mut fingers) = stack_rows(&mut cell, &drawn, &bands);
        let height = drawn.len() as Nm * bands.row_pitch;
        let (spines, ring) = self.spines(drawn[0].width, height);
        self.route_spines(&mut cell, &tracks, &spines, &ring);
        ring.draw(&mut cell);

        // pins in port order
        let order = &self.ports;
        cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
        let bbox = cell.bbox().unwrap_or_default();
        cell.translate(-bbox.x0, -bbox.y0);
        for finger in &mut fingers {
            finger.gate = finger.gate.translate(-bbox.x0, -bbox.y0);
        }
        Ok((cell, fingers))
    }

    /// Spine places and the ring. Spines sit on the met2 pitch, counted from the west edge
    /// of the cell, and mirror about the array's centre line: the first east spine is an
    /// even number of pitches from the first west one, so the centre line and the ring's
    /// pin are on the pitch and the cell is an even number of pitches wide.
    fn spines(&self, array_x1: Nm, height: Nm) -> (Vec<(String, Nm)>, GuardRing) {
        let (west, east) = self.spine_sides();
        let gap = array_x1 + 2 * (ARRAY_TO_RING - contact::VIA1_WIRE_HALF);
        let span = ceil_to(gap, 2 * MET2_PITCH);
        let centre = crate::geom::floor_to(array_x1 / 2, crate::geom::GRID);
        let spine_x0 = centre - span / 2;
        let east_first = spine_x0 + span;
        let west_x: Vec<Nm> = (0..west.len()).map(|k| spine_x0 - k as Nm * MET2_PITCH).collect();
        let east_x: Vec<Nm> = (0..east.len()).map(|k| east_first + k as Nm * MET2_PITCH).collect();
        let kind = RingKind::for_device(self.kind);
        let outer = RING_WIDTH + kind.margin();
        let west_need = west_x.last().map_or(-ARRAY_TO_RING, |&x| x - RING_CLEAR);
        let east_need = east_x.last().map_or(array_x1 + ARRAY_TO_RING, |&x| x + RING_CLEAR);
        // the wider side sets both, and the cell edge lands on the pitch from the spines
        let mut reach = (centre - west_need).max(east_need - centre) + outer;
        let misfit = (reach - (centre - spine_x0)).rem_euclid(MET2_PITCH);
        if misfit != 0 {
            reach += MET2_PITCH - misfit;
        }
        let inner = Rect::new(centre - reach + outer, 0, centre + reach - outer, height);
        let ring = GuardRing { kind, inner, net: self.ring_net.clone(), pin_x: centre, pin_edge: self.edge_of(&self.ring_net) };
        let spines = west.into_iter().zip(west_x).chain(east.into_iter().zip(east_x)).collect();
        (spines, ring)
    }

    /// Tracks run to their spines, or into the ring on both sides; each spine runs from its
    /// tracks to its pin at the cell's edge.
    fn route_spines(&self, cell: &mut Cell, tracks: &[Track], spines: &[(String, Nm)], ring: &GuardRing) {
        let inner = ring.inner;
        let bbox = ring.bbox();
        for (net, y, x0, x1) in tracks {
            let xs: Vec<Nm> = spines.iter().filter(|(n, _)| n == net).map(|(_, x)| *x).collect();
            let (x0, x1) = if xs.is_empty() {
                (inner.x0, inner.x1)
            } else {
                let low = xs.iter().copied().min().unwrap().min(*x0);
                let high = xs.iter().copied().max().unwrap().max(*x1);
                (low - contact::VIA1_WIRE_END, high + contact::VIA1_WIRE_END)
            };
            cell.add(Layer::Met1, Rect::new(x0, y - TRACK_HALF, x1, y + TRACK_HALF));
        }
        for (net, x) in spines {
            let x = *x;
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
    }
}

/// A met1 track: net, y and its x extent.
type Track = (String, Nm, Nm, Nm);

/// The routing bands of a row: gate tracks below it, source and drain tracks above it,
/// one track for every net that any row needs, so all rows sit at one pitch.
struct Bands {
    gate_nets: Vec<String>,
    column_nets: Vec<String>,
    head_bottom: Nm,
    via_y: Nm,
    bottom: Nm,
    row_pitch: Nm,
}

impl Bands {
    fn for_rows(drawn: &[MosRow]) -> Bands {
        let mut gate_nets = Vec::new();
        let mut column_nets = Vec::new();
        for row in drawn {
            row.gates.iter().for_each(|g| push_unique(&mut gate_nets, &g.net));
            row.columns.iter().for_each(|c| push_unique(&mut column_nets, &c.net));
        }
        let first = &drawn[0];
        let mut bands = Bands {
            gate_nets,
            column_nets,
            head_bottom: first.gates[0].li_bottom,
            via_y: first.columns[0].via_y,
            bottom: 0,
            row_pitch: 0,
        };
        bands.bottom = bands.gate_track(bands.gate_nets.len() - 1) - TRACK_HALF - BAND_MARGIN;
        let top = bands.column_track(bands.column_nets.len() - 1) + TRACK_HALF + BAND_MARGIN;
        bands.row_pitch = top - bands.bottom;
        bands
    }

    fn gate_track(&self, j: usize) -> Nm {
        self.head_bottom - GATE_TRACK_GAP - TRACK_HALF - j as Nm * TRACK_PITCH
    }

    fn column_track(&self, j: usize) -> Nm {
        self.via_y + contact::VIA1_WIRE_END + COLUMN_TRACK_GAP + TRACK_HALF + j as Nm * TRACK_PITCH
    }

    fn index(list: &[String], net: &str) -> usize {
        list.iter().position(|n| n == net).expect("a net of the bands")
    }
}

/// Places the rows at the band pitch and takes each gate down to its track on li1 and each
/// source and drain column up to its track on met2; returns the tracks and the fingers.
fn stack_rows(cell: &mut Cell, drawn: &[MosRow], bands: &Bands) -> (Vec<Track>, Vec<FingerPlace>) {
    let mut tracks: Vec<Track> = Vec::new();
    let mut fingers: Vec<FingerPlace> = Vec::new();
    for (r, row) in drawn.iter().enumerate() {
        let dy = r as Nm * bands.row_pitch - bands.bottom;
        for shape in &row.cell.shapes {
            cell.add(shape.layer, shape.rect.translate(0, dy));
        }
        for finger in &row.fingers {
            fingers.push(FingerPlace { gate: finger.gate.translate(0, dy), ..finger.clone() });
        }

        // gates down to their tracks on li1
        let mut reach: Vec<Track> = Vec::new();
        for gate in &row.gates {
            let y = bands.gate_track(Bands::index(&bands.gate_nets, &gate.net)) + dy;
            let cut = contact::mcon(gate.x, y);
            cell.add(Layer::Mcon, cut);
            cell.add(Layer::Li, Rect::new(gate.x - gate.li_half, cut.y0, gate.x + gate.li_half, gate.li_bottom + dy));
            reach.push((gate.net.clone(), y, gate.x, gate.x));
        }

        // sources and drains up to their tracks on met2
        for column in &row.columns {
            let y = bands.column_track(Bands::index(&bands.column_nets, &column.net)) + dy;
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
    (tracks, fingers)
}
