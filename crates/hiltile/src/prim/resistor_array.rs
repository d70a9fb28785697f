//! Resistor array: branches of series-parallel 0.35 um poly units, each unit an instance,
//! drawn as one row of vertical units inside a p+ guard ring.

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::geom::{cut_row, um, Nm, Rect, GRID};
use crate::netlist::{port_list, Device, Subckt};
use crate::prim::guard_ring::{Edge, GuardRing, RingKind, RING_WIDTH};
use crate::tech::*;

/// Units stand two met2 pitches apart, so every head and every gap between two heads lies
/// on the pin grid.
const UNIT_PITCH: Nm = 2 * MET2_PITCH;

/// Poly past the body's id layer at each end. Magic counts the first 80 of the head as body
/// and adds it back as l + 0.16, so the id layer is drawn exactly unit_l long.
const HEAD_POLY: Nm = RES_HEAD - RES_ID_INTO_HEAD;

/// Li1 and met1 over a head: the licon slot with li.5's 80 at both ends.
const HEAD_METAL: Nm = RES_HEAD;

/// Collector tracks that join a net's heads. Every branch end gets the same width, because
/// in R1 they carry the signal current.
const TRACK_WIDTH: Nm = 1000;
const TRACK_SPACE: Nm = 2 * M1_SPACE;

/// Space from the heads' outer ends to the first track, and from the last track to the ring.
const CHANNEL_GAP: Nm = 300;

/// From the cell's west edge to the first head's centre line, on the pin grid.
const ROW_INSET: Nm = 3 * MET2_PITCH;

const WIRE_HALF: Nm = contact::VIA1_WIRE_HALF;
const WIRE_END: Nm = contact::VIA1_WIRE_END;

// the row against the resistor, contact and metal rules
const _: () = {
    assert!(UNIT_PITCH - RES_UNIT_W >= RES_SPACE);
    assert!(HEAD_POLY == RES_LICON_L + POLY_ENC_LICON_DIR);
    assert!((RES_UNIT_W - RES_LICON_W) / 2 >= POLY_ENC_LICON_DIR);
    assert!(HEAD_METAL == RES_LICON_L + 2 * LI_ENC_LICON_DIR);
    assert!(ROW_INSET - RES_UNIT_W / 2 - RING_WIDTH - IMPLANT_ENC_DIFF >= RES_SPACE);
    assert!(RES_SPACE >= PSDM_ENC_RES && RES_SPACE >= RPM_ENC_RES);
    assert!(UNIT_PITCH / 2 - 2 * WIRE_HALF >= M2_SPACE);
    assert!(UNIT_PITCH - 2 * WIRE_HALF >= M1_SPACE);
    assert!(2 * CHANNEL_GAP + TRACK_WIDTH >= RES_SPACE && CHANNEL_GAP >= M1_SPACE);
    assert!(WIRE_HALF - MCON / 2 >= M1_ENC_MCON);
};

/// `parallel` strings of `series` units from net a to net b.
#[derive(Clone, Debug, PartialEq)]
pub struct Branch {
    pub name: String,
    pub a: String,
    pub b: String,
    pub series: usize,
    pub parallel: usize,
}

impl Branch {
    /// Node `k` of string `string`, where node 0 is a and node `series` is b.
    pub fn node(&self, string: usize, k: usize) -> String {
        if k == 0 {
            self.a.clone()
        } else if k == self.series {
            self.b.clone()
        } else {
            format!("{}_{string}_{k}", self.name)
        }
    }

    /// The nets between units, which must not meet any other net of the cell.
    pub fn inner_nodes(&self) -> Vec<String> {
        (0..self.parallel).flat_map(|string| (1..self.series).map(move |k| self.node(string, k))).collect()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct ResistorArrayParams {
    pub name: String,
    /// Body length of one unit.
    pub unit_l: Nm,
    /// Net of the body terminal and of the dummies.
    pub body_net: String,
    pub dummies: usize,
    pub branches: Vec<Branch>,
}

impl ResistorArrayParams {
    /// The drawn cell, or why it cannot be drawn.
    pub fn draw(&self) -> Option<Result<Cell, String>> {
        Some(self.check().and_then(|()| self.row()).map(|row| self.layout(&row)))
    }

    /// Port order: the branch ends as they first appear, then the body's net.
    pub fn ports(&self) -> Vec<String> {
        let ends = self.branches.iter().flat_map(|b| [&b.a, &b.b]);
        port_list(ends, &[&self.body_net])
    }

    /// Unit `u` of a string runs from node `u` to node `u + 1`.
    pub fn subckt(&self) -> Subckt {
        let body = self.body_net.as_str();
        let mut devices = Vec::new();
        for branch in &self.branches {
            for string in 0..branch.parallel {
                for unit in 0..branch.series {
                    let name = format!("x{}_{string}_{unit}", branch.name);
                    let (r0, r1) = (branch.node(string, unit), branch.node(string, unit + 1));
                    devices.push(Device::resistor(&name, RES_UNIT_MODEL, [&r0, &r1, body], self.unit_l));
                }
            }
        }
        for k in 0..self.dummies {
            devices.push(Device::resistor(&format!("xdummy_{k}"), RES_UNIT_MODEL, [body; 3], self.unit_l));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }
}

/// What a unit's head joins.
#[derive(Clone, Debug, PartialEq, Eq)]
enum Head {
    /// A branch end or a dummy: a riser to its net's track, or to the ring for the body net.
    Net(String),
    /// An inner node, strapped to the neighbouring unit.
    Inner,
}

/// One unit of the row, with its south and north heads.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Column {
    south: Head,
    north: Head,
}

impl Column {
    fn head(&self, edge: Edge) -> &Head {
        match edge {
            Edge::South => &self.south,
            Edge::North => &self.north,
        }
    }
}

/// The row in order, west to east, and the straps between neighbours as (west unit, edge).
#[derive(Clone, Debug, PartialEq, Eq)]
struct Row {
    columns: Vec<Column>,
    straps: Vec<(usize, Edge)>,
}

fn opposite(edge: Edge) -> Edge {
    match edge {
        Edge::South => Edge::North,
        Edge::North => Edge::South,
    }
}

/// Centre line of unit `k`'s heads in the row's frame.
fn unit_x(k: usize) -> Nm {
    k as Nm * UNIT_PITCH + RES_UNIT_W / 2
}

/// A net's collector track in a channel: level 0 lies next to the heads.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Track {
    net: String,
    level: usize,
    x0: Nm,
    x1: Nm,
    /// Risers from the heads, each a unit's centre line.
    risers: Vec<Nm>,
    /// The riser that runs on to the pin.
    spine: Nm,
}

impl ResistorArrayParams {
    /// Counts and lengths that the row cannot draw.
    fn check(&self) -> Result<(), String> {
        if self.dummies % 2 != 0 {
            return Err(format!("dummies = {} must be even, half at each end of the row", self.dummies));
        }
        // Magic reads the body 160 short and holds that to the 0.35 um width rule
        if self.unit_l < RES_DRAWN_MIN_L || self.unit_l % GRID != 0 {
            return Err(format!(
                "unit_l = {} um cannot be drawn: a unit must be at least {} um long (Magic's P+ poly.1a) and on the {} um grid",
                um(self.unit_l),
                um(RES_DRAWN_MIN_L),
                um(GRID)
            ));
        }
        if let Some(branch) = self.branches.iter().find(|b| b.series == 0 || b.parallel == 0) {
            return Err(format!("branch '{}' has {} x {} units; both counts must be positive", branch.name, branch.series, branch.parallel));
        }
        Ok(())
    }

    /// The edge of every net other than the body's. A branch with an odd number of units
    /// in series has its ends at opposite edges, an even one at the same edge.
    fn net_edges(&self) -> Result<Vec<(String, Edge)>, String> {
        let body = &self.body_net;
        let mut edges: Vec<(String, Edge)> = Vec::new();
        let edge_of = |edges: &Vec<(String, Edge)>, net: &str| edges.iter().find(|(n, _)| n == net).map(|(_, e)| *e);
        loop {
            let mut changed = false;
            for branch in &self.branches {
                let across = |edge: Edge| if branch.series % 2 == 1 { opposite(edge) } else { edge };
                match (edge_of(&edges, &branch.a), edge_of(&edges, &branch.b)) {
                    (Some(a), None) if branch.b != *body => {
                        edges.push((branch.b.clone(), across(a)));
                        changed = true;
                    }
                    (None, Some(b)) if branch.a != *body => {
                        edges.push((branch.a.clone(), across(b)));
                        changed = true;
                    }
                    (Some(a), Some(b)) if across(a) != b => {
                        return Err(format!(
                            "net '{}' would need heads at both the north and the south edge of the row; branch '{}' ({} in series) \
                             closes a loop of branches with an odd number of units",
                            branch.b, branch.name, branch.series
                        ));
                    }
                    _ => {}
                }
            }
            if changed {
                continue;
            }
            // a new group of nets starts at the south edge
            let free = self.branches.iter().flat_map(|b| [&b.a, &b.b]).find(|n| *n != body && edge_of(&edges, n).is_none());
            match free {
                Some(net) => edges.push((net.clone(), Edge::South)),
                None => return Ok(edges),
            }
        }
    }

    /// Units in row order: half the dummies, each branch string by string, the other half.
    fn row(&self) -> Result<Row, String> {
        let edges = self.net_edges()?;
        let edge_of = |net: &str| edges.iter().find(|(n, _)| n == net).map(|(_, e)| *e);
        let dummy = Column { south: Head::Net(self.body_net.clone()), north: Head::Net(self.body_net.clone()) };
        let mut columns = vec![dummy.clone(); self.dummies / 2];
        let mut straps = Vec::new();
        for branch in &self.branches {
            let across = |edge: Edge| if branch.series % 2 == 1 { opposite(edge) } else { edge };
            let a_edge = edge_of(&branch.a).or_else(|| edge_of(&branch.b).map(across)).unwrap_or(Edge::South);
            // node k of a string sits at the a end's edge for even k
            let node_edge = |k: usize| if k % 2 == 0 { a_edge } else { opposite(a_edge) };
            let node_head = |k: usize| {
                if k == 0 {
                    Head::Net(branch.a.clone())
                } else if k == branch.series {
                    Head::Net(branch.b.clone())
                } else {
                    Head::Inner
                }
            };
            for _ in 0..branch.parallel {
                for unit in 0..branch.series {
                    let (low, high) = (node_head(unit), node_head(unit + 1));
                    let column = match node_edge(unit) {
                        Edge::South => Column { south: low, north: high },
                        Edge::North => Column { south: high, north: low },
                    };
                    if unit > 0 {
                        straps.push((columns.len() - 1, node_edge(unit)));
                    }
                    columns.push(column);
                }
            }
        }
        columns.extend(vec![dummy; self.dummies / 2]);
        Ok(Row { columns, straps })
    }

    /// Tracks of the channel at `edge`, one a net, nets whose spans keep apart sharing a
    /// level. The body net has none; its heads run to the ring.
    fn tracks(&self, row: &Row, edge: Edge) -> Vec<Track> {
        let mut tracks: Vec<Track> = Vec::new();
        for (k, column) in row.columns.iter().enumerate() {
            let Head::Net(net) = column.head(edge) else { continue };
            if *net == self.body_net {
                continue;
            }
            match tracks.iter_mut().find(|t| t.net == *net) {
                Some(track) => track.risers.push(unit_x(k)),
                None => tracks.push(Track { net: net.clone(), level: 0, x0: 0, x1: 0, risers: vec![unit_x(k)], spine: 0 }),
            }
        }
        for k in 0..tracks.len() {
            let risers = &tracks[k].risers;
            let (x0, x1) = (risers[0] - WIRE_END, risers[risers.len() - 1] + WIRE_END);
            let level = (0..)
                .find(|&level| !tracks[..k].iter().any(|t| t.level == level && t.x0 < x1 + TRACK_SPACE && x0 < t.x1 + TRACK_SPACE))
                .unwrap();
            let track = &mut tracks[k];
            track.spine = track.risers[(track.risers.len() - 1) / 2];
            (track.x0, track.x1, track.level) = (x0, x1, level);
        }
        tracks
    }

    /// Units, straps, tracks and risers inside the p+ ring; the nets leave on met2 at the
    /// edge of their heads, the body net through the ring's pin.
    fn layout(&self, row: &Row) -> Cell {
        let mut cell = Cell::new(&self.name);
        let height = 2 * HEAD_POLY + self.unit_l;
        for (k, column) in row.columns.iter().enumerate() {
            draw_unit(&mut cell, unit_x(k), height, self.unit_l, column);
        }
        for &(k, edge) in &row.straps {
            draw_strap(&mut cell, unit_x(k), height, edge);
        }
        draw_implants(&mut cell, row.columns.len(), height);

        // channels and the ring around them
        let south = self.tracks(row, Edge::South);
        let north = self.tracks(row, Edge::North);
        let reach = |tracks: &[Track]| match tracks.iter().map(|t| t.level).max() {
            Some(top) => (2 * CHANNEL_GAP + (top as Nm + 1) * TRACK_WIDTH + top as Nm * TRACK_SPACE).max(RES_SPACE),
            None => RES_SPACE,
        };
        let margin = RING_WIDTH + RingKind::PTap.margin();
        let last = unit_x(row.columns.len() - 1);
        let inner = Rect::new(unit_x(0) - ROW_INSET + margin, -reach(&south), last + ROW_INSET - margin, height + reach(&north));
        let ring = GuardRing { kind: RingKind::PTap, inner, net: self.body_net.clone(), pin_x: ring_pin_x(row, &south), pin_edge: Edge::South };
        ring.draw(&mut cell);
        let bbox = ring.bbox();

        // psdm fills the ring and meets the ring's own, so no narrow psdm gap remains
        cell.add(Layer::Psdm, inner);

        for (edge, tracks) in [(Edge::South, &south), (Edge::North, &north)] {
            for track in tracks {
                draw_track(&mut cell, track, edge, height, &ring, bbox);
            }
        }
        self.draw_body_risers(&mut cell, row, height, &ring);

        let order = self.ports();
        cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
        cell.translate(-bbox.x0, -bbox.y0);
        cell
    }

    /// Dummies and body-net branch ends: a riser from the head to a via on the ring.
    fn draw_body_risers(&self, cell: &mut Cell, row: &Row, height: Nm, ring: &GuardRing) {
        for (k, column) in row.columns.iter().enumerate() {
            for edge in [Edge::South, Edge::North] {
                if *column.head(edge) != Head::Net(self.body_net.clone()) {
                    continue;
                }
                let x = unit_x(k);
                let via_y = ring.side_y(edge);
                let (head_y0, head_y1) = head_span(height, edge);
                let riser = match edge {
                    Edge::South => Rect::new(x - WIRE_HALF, via_y - WIRE_END, x + WIRE_HALF, head_y1),
                    Edge::North => Rect::new(x - WIRE_HALF, head_y0, x + WIRE_HALF, via_y + WIRE_END),
                };
                cell.add(Layer::Met2, riser);
                cell.add(Layer::Via1, contact::via1(x, via_y));
            }
        }
    }
}

/// Sense tap of a track: the gap east of its spine's unit.
fn sense_x(track: &Track) -> Nm {
    track.spine + MET2_PITCH
}

/// The ring's pin: the gap nearest the middle of the row that no south sense tap takes.
fn ring_pin_x(row: &Row, south: &[Track]) -> Nm {
    let middle = unit_x((row.columns.len() - 1) / 2) + MET2_PITCH;
    let taken: Vec<Nm> = south.iter().map(sense_x).collect();
    let gaps = (0..=row.columns.len() as Nm).map(|k| unit_x(0) - MET2_PITCH + k * UNIT_PITCH);
    gaps.filter(|x| !taken.contains(x)).min_by_key(|x| (x - middle).abs()).expect("one more gap than sense taps")
}

/// Y span of the head metal at `edge`.
fn head_span(height: Nm, edge: Edge) -> (Nm, Nm) {
    match edge {
        Edge::South => (0, HEAD_METAL),
        Edge::North => (height - HEAD_METAL, height),
    }
}

/// One unit: poly, body id, licon slots, li1 and met1 over each head, and a via1 column
/// on each head that leaves the unit.
fn draw_unit(cell: &mut Cell, x: Nm, height: Nm, unit_l: Nm, column: &Column) {
    let half = RES_UNIT_W / 2;
    cell.add(Layer::Poly, Rect::new(x - half, 0, x + half, height));
    cell.add(Layer::PolyRes, Rect::new(x - half, HEAD_POLY, x + half, HEAD_POLY + unit_l));
    for edge in [Edge::South, Edge::North] {
        let (y0, y1) = head_span(height, edge);
        let slot = match edge {
            Edge::South => Rect::new(x - RES_LICON_W / 2, POLY_ENC_LICON_DIR, x + RES_LICON_W / 2, HEAD_POLY),
            Edge::North => Rect::new(x - RES_LICON_W / 2, height - HEAD_POLY, x + RES_LICON_W / 2, height - POLY_ENC_LICON_DIR),
        };
        cell.add(Layer::Licon, slot);
        cell.add(Layer::Li, Rect::new(x - half, y0, x + half, y1));
        for y in cut_row(y0, HEAD_METAL, MCON, MCON + MCON_SPACE, M1_ENC_MCON_DIR) {
            cell.add(Layer::Mcon, Rect::new(x - MCON / 2, y, x + MCON / 2, y + MCON));
        }
        cell.add(Layer::Met1, Rect::new(x - WIRE_HALF, y0, x + WIRE_HALF, y1));
        if matches!(column.head(edge), Head::Net(_)) {
            for y in cut_row(y0, HEAD_METAL, VIA1, VIA1 + VIA1_SPACE, M1_ENC_VIA1_DIR) {
                cell.add(Layer::Via1, Rect::new(x - VIA1 / 2, y, x + VIA1 / 2, y + VIA1));
            }
        }
    }
}

/// Li1 and met1 across the gap between the heads of unit `x` and the next one.
fn draw_strap(cell: &mut Cell, x: Nm, height: Nm, edge: Edge) {
    let (y0, y1) = head_span(height, edge);
    let half = RES_UNIT_W / 2;
    cell.add(Layer::Li, Rect::new(x - half, y0, x + UNIT_PITCH + half, y1));
    cell.add(Layer::Met1, Rect::new(x - WIRE_HALF, y0, x + UNIT_PITCH + WIRE_HALF, y1));
}

/// rpm and npc over the whole row, poly heads included; psdm fills the ring.
fn draw_implants(cell: &mut Cell, units: usize, height: Nm) {
    let poly = Rect::new(unit_x(0) - RES_UNIT_W / 2, 0, unit_x(units - 1) + RES_UNIT_W / 2, height);
    let mut rpm = poly.expand(RPM_ENC_RES);
    let short = RPM_WIDTH - rpm.width();
    if short > 0 {
        let side = crate::geom::ceil_to(short / 2 + short % 2, GRID);
        rpm = Rect::new(rpm.x0 - side, rpm.y0, rpm.x1 + side, rpm.y1);
    }
    cell.add(Layer::Rpm, rpm);
    cell.add(Layer::Npc, poly.expand(NPC_ENC_RES));
}

/// A collector track, its risers from the heads with a via1 column at each end, the spine
/// from the track out to the force pin at the cell's edge, and the sense pin beside it.
fn draw_track(cell: &mut Cell, track: &Track, edge: Edge, height: Nm, ring: &GuardRing, bbox: Rect) {
    let offset = CHANNEL_GAP + track.level as Nm * (TRACK_WIDTH + TRACK_SPACE);
    let (y0, y1) = match edge {
        Edge::South => (-offset - TRACK_WIDTH, -offset),
        Edge::North => (height + offset, height + offset + TRACK_WIDTH),
    };
    cell.add(Layer::Met1, Rect::new(track.x0, y0, track.x1, y1));
    let (head_y0, head_y1) = head_span(height, edge);
    for &x in &track.risers {
        for y in cut_row(y0, TRACK_WIDTH, VIA1, VIA1 + VIA1_SPACE, M1_ENC_VIA1_DIR) {
            cell.add(Layer::Via1, Rect::new(x - VIA1 / 2, y, x + VIA1 / 2, y + VIA1));
        }
        let far = if x == track.spine {
            match edge {
                Edge::South => bbox.y0,
                Edge::North => bbox.y1,
            }
        } else {
            match edge {
                Edge::South => y0,
                Edge::North => y1,
            }
        };
        let riser = match edge {
            Edge::South => Rect::new(x - WIRE_HALF, far, x + WIRE_HALF, head_y1),
            Edge::North => Rect::new(x - WIRE_HALF, head_y0, x + WIRE_HALF, far),
        };
        cell.add(Layer::Met2, riser);
    }

    // force pin on the spine; the sense pin rises apart from a met1 stub on the spine's head
    let sense = sense_x(track);
    cell.add(Layer::Met1, Rect::new(track.spine, head_y0, sense + WIRE_HALF, head_y1));
    for y in cut_row(head_y0, HEAD_METAL, VIA1, VIA1 + VIA1_SPACE, M1_ENC_VIA1_DIR) {
        cell.add(Layer::Via1, Rect::new(sense - VIA1 / 2, y, sense + VIA1 / 2, y + VIA1));
    }
    let wire = match edge {
        Edge::South => Rect::new(sense - WIRE_HALF, bbox.y0, sense + WIRE_HALF, head_y1),
        Edge::North => Rect::new(sense - WIRE_HALF, head_y0, sense + WIRE_HALF, bbox.y1),
    };
    cell.add(Layer::Met2, wire);
    for x in [track.spine, sense] {
        let pin = match edge {
            Edge::South => Rect::new(x - WIRE_HALF, bbox.y0, x + WIRE_HALF, ring.inner.y0),
            Edge::North => Rect::new(x - WIRE_HALF, ring.inner.y1, x + WIRE_HALF, bbox.y1),
        };
        cell.add_pin(&track.net, Layer::Met2, pin, PinUse::Signal);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn branch(name: &str, a: &str, b: &str, series: usize, parallel: usize) -> Branch {
        Branch { name: name.into(), a: a.into(), b: b.into(), series, parallel }
    }

    fn feedback() -> ResistorArrayParams {
        ResistorArrayParams {
            name: "r".into(),
            unit_l: 10_000,
            body_net: "vss".into(),
            dummies: 2,
            branches: vec![branch("top", "outp", "mid", 3, 2), branch("bot", "mid", "outn", 1, 1)],
        }
    }

    #[test]
    fn every_unit_is_its_own_instance() {
        let subckt = feedback().subckt();
        assert_eq!(subckt.ports, vec!["outp", "mid", "outn", "vss"]);
        let expected = [
            ("xtop_0_0", ["outp", "top_0_1", "vss"]),
            ("xtop_0_1", ["top_0_1", "top_0_2", "vss"]),
            ("xtop_0_2", ["top_0_2", "mid", "vss"]),
            ("xtop_1_0", ["outp", "top_1_1", "vss"]),
            ("xtop_1_1", ["top_1_1", "top_1_2", "vss"]),
            ("xtop_1_2", ["top_1_2", "mid", "vss"]),
            ("xbot_0_0", ["mid", "outn", "vss"]),
            ("xdummy_0", ["vss", "vss", "vss"]),
            ("xdummy_1", ["vss", "vss", "vss"]),
        ];
        assert_eq!(subckt.devices.len(), expected.len());
        for (device, (name, nodes)) in subckt.devices.iter().zip(expected) {
            assert_eq!(device.name, name);
            assert_eq!(device.model, "sky130_fd_pr__res_high_po_0p35");
            assert_eq!(device.nodes, nodes);
            assert_eq!(device.size, Size::Resistor { l: 10_000 });
        }
    }

    #[test]
    fn inner_nodes_of_a_branch() {
        let array = feedback();
        assert_eq!(array.branches[0].inner_nodes(), vec!["top_0_1", "top_0_2", "top_1_1", "top_1_2"]);
        assert!(array.branches[1].inner_nodes().is_empty());
    }

    #[test]
    fn strings_alternate_their_straps() {
        let array = feedback();
        let row = array.row().unwrap();
        assert_eq!(row.columns.len(), 2 + 6 + 1);
        let net = |name: &str| Head::Net(name.into());
        assert_eq!(row.columns[1], Column { south: net("outp"), north: Head::Inner });
        assert_eq!(row.columns[3], Column { south: Head::Inner, north: net("mid") });
        assert_eq!(row.columns[7], Column { south: net("outn"), north: net("mid") });
        assert_eq!(row.columns[8], Column { south: net("vss"), north: net("vss") });
        let straps = vec![(1, Edge::North), (2, Edge::South), (4, Edge::North), (5, Edge::South)];
        assert_eq!(row.straps, straps);
    }

    #[test]
    fn pins_sit_on_the_grid_at_their_edges() {
        let array = feedback();
        let cell = array.draw().unwrap().unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert_eq!(cell.ports(), array.ports());
        for pin in &cell.pins {
            assert_eq!(pin.rect.centre().x % MET2_PITCH, 0, "{}", pin.name);
        }
        let pins = |net: &str| cell.pins.iter().filter(|p| p.name == net).map(|p| p.rect).collect::<Vec<_>>();
        // a force and a sense pin for each branch end, one pin for the ring
        for (net, north) in [("outp", false), ("mid", true), ("outn", false)] {
            let found = pins(net);
            assert_eq!(found.len(), 2, "{net}");
            assert!(found.iter().all(|r| if north { r.y1 == bbox.y1 } else { r.y0 == 0 }), "{net}");
        }
        assert_eq!(pins("vss").len(), 1);
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(GRID), "{:?} {}", shape.layer, shape.rect);
        }
    }

    #[test]
    fn every_body_is_unit_l_long_inside_the_ring() {
        let array = feedback();
        let cell = array.draw().unwrap().unwrap();
        let bodies: Vec<Rect> = cell.shapes_on(Layer::PolyRes).copied().collect();
        assert_eq!(bodies.len(), 9);
        assert!(bodies.iter().all(|b| (b.width(), b.height()) == (RES_UNIT_W, array.unit_l)));
        let taps: Vec<Rect> = cell.shapes_on(Layer::Tap).copied().collect();
        let inner = Rect::new(taps[2].x1, taps[0].y1, taps[3].x0, taps[1].y0);
        for poly in cell.shapes_on(Layer::Poly) {
            assert!(inner.expand(-RES_SPACE).contains(poly), "{poly}");
        }
        assert_eq!(cell.shapes_on(Layer::Licon).filter(|c| c.height() == RES_LICON_L).count(), 2 * 9);
    }

    #[test]
    fn a_branch_to_the_body_net_lands_on_the_ring() {
        let array = ResistorArrayParams { branches: vec![branch("r", "x", "vss", 2, 1)], ..feedback() };
        let row = array.row().unwrap();
        assert!(array.tracks(&row, Edge::South).iter().all(|t| t.net == "x"));
        let cell = array.draw().unwrap().unwrap();
        assert_eq!(cell.ports(), vec!["x", "vss"]);
    }

    #[test]
    fn counts_it_cannot_draw_are_refused() {
        let odd = ResistorArrayParams { dummies: 1, ..feedback() };
        assert!(odd.draw().unwrap().unwrap_err().contains("even"));
        let short = ResistorArrayParams { unit_l: 500, ..feedback() };
        assert!(short.draw().unwrap().unwrap_err().contains("0.51 um"));
        // three single units in a loop would put net y at both edges
        let looped = ResistorArrayParams {
            branches: vec![branch("p", "x", "y", 1, 1), branch("q", "y", "z", 1, 1), branch("r", "z", "x", 1, 1)],
            ..feedback()
        };
        let message = looped.draw().unwrap().unwrap_err();
        assert!(message.contains("both the north and the south edge"), "{message}");
        let even_loop = ResistorArrayParams { branches: vec![branch("p", "x", "y", 2, 1), branch("q", "y", "x", 2, 3)], ..feedback() };
        assert!(even_loop.draw().unwrap().is_ok());
    }

    #[test]
    fn body_net_as_a_branch_end_is_one_port() {
        let array = ResistorArrayParams { dummies: 0, branches: vec![branch("r", "vss", "x", 1, 1)], ..feedback() };
        assert_eq!(array.ports(), vec!["x", "vss"]);
        assert_eq!(array.subckt().devices.len(), 1);
    }
}
