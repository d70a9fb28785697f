//! Analog switch: one nfet, or an nfet and a pfet as a transmission gate.

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::device::mos::{self, MosRow, Slot, Terminals};
use crate::geom::{ceil_to, floor_to, Nm, Rect, GRID};
use crate::netlist::{Device, Subckt};
use crate::prim::guard_ring::{Edge, GuardRing, Pocket, RingKind, BODY_TO_WELL, RING_WIDTH};
use crate::tech::*;

/// Widest finger drawn. A wider device is split into equal fingers of 7 to 14 um.
const FINGER_MAX_W: Nm = 14_000;

/// Lower width edge of the widest model bin of both devices at every length. Split fingers
/// stay at or above it, so the finger count never moves a device into another bin.
const WIDE_BIN_W: Nm = 7_000;

/// Met1 tracks: 260 wide, enclosing via1, at 160 space.
const TRACK_PITCH: Nm = 420;
const TRACK_HALF: Nm = contact::VIA1_WIRE_HALF;
const WIRE_END: Nm = contact::VIA1_WIRE_END;

/// Space from the gate heads to the gate track, and from the column landings to the first
/// source and drain track.
const GATE_TRACK_GAP: Nm = 150;
const COLUMN_TRACK_GAP: Nm = M1_SPACE + 10;

/// Space from the outer tracks to the inside of the ring.
const BAND_MARGIN: Nm = 200;

/// Shortest distance from a row's end to the centre of the first spine beside it.
const ROW_TO_SPINE: Nm = 400;

/// Clearance from a spine to the ring's met1: the end of a track past its via, and space.
const RING_CLEAR: Nm = WIRE_END + M1_SPACE;

/// Space from a stage's p+ ring to the n+ ring above it: the p+ tap keeps difftap.11 from
/// the n-well, which encloses the n+ tap.
const STAGE_GAP: Nm = PTAP_NWELL_SPACE + NWELL_ENC_NTAP;

// tracks and spines against the metal rules; a spine clears the outer column's met2
// riser, which starts 150 inside the row
const _: () = {
    assert!(TRACK_PITCH - 2 * TRACK_HALF >= M1_SPACE);
    assert!(MET2_PITCH - 2 * TRACK_HALF >= M2_SPACE);
    assert!(ROW_TO_SPINE - TRACK_HALF + 150 >= M2_SPACE);
    assert!(BAND_MARGIN >= M1_SPACE);
    assert!(2 * TRACK_HALF * 2 * WIRE_END >= M1_MIN_AREA);
};

/// Fingers of a device of total width `w`: one up to 14 um, else the fewest equal fingers
/// on the grid that stay in the widest bin, and one finger where none divide `w`.
pub fn fingers(w: Nm) -> usize {
    if w <= FINGER_MAX_W {
        return 1;
    }
    let fewest = (w + FINGER_MAX_W - 1) / FINGER_MAX_W;
    (fewest..=w / WIDE_BIN_W).find(|&n| w % (n * GRID) == 0).unwrap_or(1) as usize
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum SwitchKind {
    Nfet,
    /// Transmission gate, with the pfet's width.
    Tgate { wp: Nm },
}

/// Where the nfet's body goes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SwitchBody {
    Vss,
    /// Terminal a, for a switch inside an isolated p-well.
    A,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SwitchParams {
    pub name: String,
    pub kind: SwitchKind,
    pub l: Nm,
    pub wn: Nm,
    pub body: SwitchBody,
}

impl SwitchParams {
    /// The drawn cell: each device in its own ring, the nfet of a transmission gate below
    /// its pfet, and an nfet with its body on a in a pocket of its own.
    pub fn draw(&self) -> Option<Result<Cell, String>> {
        Some(self.stack().draw())
    }

    /// The ports are fixed. vss stays the last port even where no device uses it, so every
    /// nfet switch has the same ports.
    pub fn ports(&self) -> Vec<String> {
        let ports: &[&str] = match self.kind {
            SwitchKind::Nfet => &["a", "b", "on", "vss"],
            SwitchKind::Tgate { .. } => &["a", "b", "on", "onb", "vdd", "vss"],
        };
        ports.iter().map(|p| p.to_string()).collect()
    }

    fn body_net(&self) -> &'static str {
        match self.body {
            SwitchBody::Vss => "vss",
            SwitchBody::A => "a",
        }
    }

    pub fn subckt(&self) -> Subckt {
        let body = self.body_net();
        let mut devices = vec![Device::mos("xn", MosKind::Nfet, ["a", "on", "b", body], self.wn, self.l, fingers(self.wn))];
        if let SwitchKind::Tgate { wp } = self.kind {
            devices.push(Device::mos("xp", MosKind::Pfet, ["a", "onb", "b", "vdd"], wp, self.l, fingers(wp)));
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }

    /// Pins: a and b north, the nfet's gate and vss south, the pfet's gate and vdd north.
    fn stack(&self) -> Stack {
        let nets = |g: &str| Terminals { d: "a".into(), g: g.into(), s: "b".into() };
        let mut stages = vec![Stage { kind: MosKind::Nfet, w: self.wn, l: self.l, nets: nets("on"), body: self.body_net().into() }];
        let mut exits = vec![
            Exit::new("a", Side::West, Edge::North),
            Exit::new("on", Side::West, Edge::South),
            Exit::new("b", Side::East, Edge::North),
        ];
        if let SwitchKind::Tgate { wp } = self.kind {
            stages.push(Stage { kind: MosKind::Pfet, w: wp, l: self.l, nets: nets("onb"), body: "vdd".into() });
            exits.push(Exit::new("onb", Side::East, Edge::North));
        }
        // A switch on its own body has no supply port, so its pocket's n-well is tied to a
        // as well; the deep n-well then sits at a against the substrate on vss.
        let pocket = (self.body == SwitchBody::A).then(|| "vss".to_string());
        Stack { name: self.name.clone(), stages, exits, ports: self.ports(), pocket }
    }
}

/// One device of a switch or an inverter: equal fingers in one row, in a ring on its body.
#[derive(Clone, Debug)]
pub(crate) struct Stage {
    pub kind: MosKind,
    /// Width over all fingers.
    pub w: Nm,
    pub l: Nm,
    pub nets: Terminals,
    pub body: String,
}

impl Stage {
    fn row(&self) -> MosRow {
        let count = fingers(self.w);
        let slots = vec![Slot::Finger { group: 'A', nets: self.nets.clone() }; count];
        mos::draw_row(self.kind, self.w / count as Nm, self.l, &slots, &self.body)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Side {
    West,
    East,
}

/// A net that leaves the cell: the side of the rows its met2 spine runs on, and the edge
/// its pin is at.
#[derive(Clone, Debug)]
pub(crate) struct Exit {
    pub net: String,
    pub side: Side,
    pub edge: Edge,
}

impl Exit {
    pub fn new(net: &str, side: Side, edge: Edge) -> Exit {
        Exit { net: net.into(), side, edge }
    }
}

/// Stages stacked from south to north, each row centred on x = 0 inside its own ring.
/// Sources and drains join met1 tracks above a row and gates one below it; a net leaves on
/// a met2 spine beside the rows, and a body net joins its ring on met1.
#[derive(Clone, Debug)]
pub(crate) struct Stack {
    pub name: String,
    pub stages: Vec<Stage>,
    pub exits: Vec<Exit>,
    pub ports: Vec<String>,
    /// For a single nfet stage in an isolated p-well: the net of the substrate ring around
    /// the pocket. The pocket's n-well is tied to the body net.
    pub pocket: Option<String>,
}

/// A met1 track: net, y and x extent.
type Track = (String, Nm, Nm, Nm);

/// A stage's row with its bands, in the cell's frame.
struct Placed {
    row: MosRow,
    dx: Nm,
    dy: Nm,
    gate_y: Nm,
    column_nets: Vec<String>,
    /// Inner edge of the ring in y.
    y0: Nm,
    y1: Nm,
}

impl Placed {
    /// The row drawn with its diffusion from y = `dy`, centred on x = 0.
    fn new(row: MosRow, dy: Nm) -> Placed {
        let mut column_nets: Vec<String> = Vec::new();
        for column in &row.columns {
            if !column_nets.contains(&column.net) {
                column_nets.push(column.net.clone());
            }
        }
        let gate_y = dy + row.gates[0].li_bottom - GATE_TRACK_GAP - TRACK_HALF;
        let mut placed = Placed { dx: -floor_to(row.width / 2, GRID), dy, gate_y, column_nets, y0: 0, y1: 0, row };
        placed.y0 = gate_y - TRACK_HALF - BAND_MARGIN;
        placed.y1 = placed.column_y(placed.column_nets.len() - 1) + TRACK_HALF + BAND_MARGIN;
        placed
    }

    fn column_y(&self, j: usize) -> Nm {
        self.dy + self.row.columns[0].via_y + WIRE_END + COLUMN_TRACK_GAP + TRACK_HALF + j as Nm * TRACK_PITCH
    }

    fn half_width(&self) -> Nm {
        self.row.width + self.dx
    }

    /// Row shapes, gate contacts and column risers; returns the tracks at the rows' extent.
    fn draw(&self, cell: &mut Cell) -> Vec<Track> {
        for shape in &self.row.cell.shapes {
            cell.add(shape.layer, shape.rect.translate(self.dx, self.dy));
        }
        let mut tracks: Vec<Track> = Vec::new();
        let mut reach = |net: &str, y: Nm, x: Nm| match tracks.iter_mut().find(|t| t.0 == net && t.1 == y) {
            Some(track) => {
                track.2 = track.2.min(x - WIRE_END);
                track.3 = track.3.max(x + WIRE_END);
            }
            None => tracks.push((net.to_string(), y, x - WIRE_END, x + WIRE_END)),
        };

        // gates down to their track on li1
        for gate in &self.row.gates {
            let x = gate.x + self.dx;
            let cut = contact::mcon(x, self.gate_y);
            cell.add(Layer::Mcon, cut);
            cell.add(Layer::Li, Rect::new(x - gate.li_half, cut.y0, x + gate.li_half, gate.li_bottom + self.dy));
            reach(&gate.net, self.gate_y, x);
        }

        // sources and drains up to their tracks on met2
        for column in &self.row.columns {
            let x = column.x + self.dx;
            let j = self.column_nets.iter().position(|n| *n == column.net).expect("a column net");
            let y = self.column_y(j);
            cell.add(Layer::Via1, contact::via1(x, y));
            cell.add(Layer::Met2, Rect::new(x - TRACK_HALF, column.via_y + self.dy - WIRE_END, x + TRACK_HALF, y + WIRE_END));
            reach(&column.net, y, x);
        }
        tracks
    }
}

impl Stack {
    fn spine_x(&self, exit: &Exit, placed: &[Placed]) -> Nm {
        let half = placed.iter().map(Placed::half_width).max().unwrap_or(0);
        let first = ceil_to(half + ROW_TO_SPINE, MET2_PITCH);
        let rank = self.exits.iter().filter(|e| e.side == exit.side).position(|e| e.net == exit.net).unwrap_or(0);
        let x = first + rank as Nm * MET2_PITCH;
        match exit.side {
            Side::West => -x,
            Side::East => x,
        }
    }

    pub fn draw(&self) -> Result<Cell, String> {
        let kinds: Vec<MosKind> = self.stages.iter().map(|s| s.kind).collect();
        let allowed: &[MosKind] = if self.pocket.is_some() { &[MosKind::Nfet] } else { &[MosKind::Nfet, MosKind::Pfet] };
        if kinds.is_empty() || !allowed.starts_with(&kinds) {
            return Err(format!("cannot stack {kinds:?}: an nfet, then at most a pfet above it, and a pocket holds one nfet"));
        }

        let placed = self.place_rows();
        let spines: Vec<(&Exit, Nm)> = self.exits.iter().map(|e| (e, self.spine_x(e, &placed))).collect();
        let half_row = placed.iter().map(Placed::half_width).max().unwrap_or(0);
        let reach = spines.iter().map(|(_, x)| x.abs() + RING_CLEAR).max().unwrap_or(0).max(half_row + ROW_TO_SPINE);

        let mut cell = Cell::new(&self.name);
        let rings = self.draw_rings(&mut cell, &placed, reach)?;
        let bbox = cell.bbox().unwrap_or_default();
        let tracks = self.draw_tracks(&mut cell, &placed, &spines, &rings);
        self.draw_spines(&mut cell, &spines, &tracks, &rings, bbox);

        // pins in port order
        let order = &self.ports;
        cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
        cell.translate(-bbox.x0, -bbox.y0);
        Ok(cell)
    }

    /// Rows stacked from the south, each stage's ring a stage gap above the one below.
    fn place_rows(&self) -> Vec<Placed> {
        let mut placed: Vec<Placed> = Vec::new();
        for stage in &self.stages {
            let row = stage.row();
            let dy = match placed.last() {
                None => 0,
                Some(below) => below.y1 + 2 * RING_WIDTH + STAGE_GAP - Placed::new(row.clone(), 0).y0,
            };
            placed.push(Placed::new(row, dy));
        }
        placed
    }

    /// Rows and their tracks, each track out to its net's spine, or across to the ring of
    /// its stage where it is the body net.
    fn draw_tracks(&self, cell: &mut Cell, placed: &[Placed], spines: &[(&Exit, Nm)], rings: &[GuardRing]) -> Vec<Track> {
        let mut tracks: Vec<Track> = Vec::new();
        for (stage, place) in self.stages.iter().zip(placed) {
            let ring = rings.iter().find(|r| r.net == stage.body && r.inner.y0 <= place.y0 && place.y1 <= r.inner.y1);
            for (net, y, mut x0, mut x1) in place.draw(cell) {
                for (_, x) in spines.iter().filter(|(e, _)| e.net == net) {
                    x0 = x0.min(x - WIRE_END);
                    x1 = x1.max(x + WIRE_END);
                }
                if let Some(ring) = ring.filter(|_| net == stage.body) {
                    x0 = ring.inner.x0;
                    x1 = ring.inner.x1;
                }
                cell.add(Layer::Met1, Rect::new(x0, y - TRACK_HALF, x1, y + TRACK_HALF));
                tracks.push((net, y, x0, x1));
            }
        }
        tracks
    }

    /// Each stage's ring, or the pocket and the substrate ring around it; the cell's west
    /// edge lands on the met2 pitch from the spines, and every ring but a pocket's inner
    /// ones carries its pin at x = 0. Returns the rings, innermost first for a pocket.
    fn draw_rings(&self, cell: &mut Cell, placed: &[Placed], reach: Nm) -> Result<Vec<GuardRing>, String> {
        let ring = |kind: RingKind, net: &str, inner: Rect| {
            let pin_edge = if kind == RingKind::NTap { Edge::North } else { Edge::South };
            GuardRing { kind, inner, net: net.to_string(), pin_x: 0, pin_edge }
        };
        let Some(outer_net) = &self.pocket else {
            let margin = self.stages.iter().map(|s| RingKind::for_device(s.kind).margin()).max().unwrap_or(0);
            let half = ceil_to(reach + RING_WIDTH + margin, MET2_PITCH);
            let mut rings = Vec::new();
            for (stage, place) in self.stages.iter().zip(placed) {
                let kind = RingKind::for_device(stage.kind);
                let side = half - RING_WIDTH - kind.margin();
                let guard = ring(kind, &stage.body, Rect::new(-side, place.y0, side, place.y1));
                guard.draw(cell);
                rings.push(guard);
            }
            return Ok(rings);
        };

        let place = &placed[0];
        let body = ring(RingKind::PTap, &self.stages[0].body, Rect::new(-reach, place.y0, reach, place.y1));
        let well_inner = body.outer().expand(BODY_TO_WELL);
        let well = GuardRing { kind: RingKind::Isolation, ..ring(RingKind::PTap, &self.stages[0].body, well_inner) };
        let pocket = Pocket { well, bodies: vec![body] };
        pocket.check()?;
        pocket.draw_wells(cell);

        // substrate ring, with the cell's width an even number of met2 pitches
        let nwell = pocket.bbox();
        let margin = RING_WIDTH + RingKind::PTap.margin();
        let half = ceil_to(nwell.x1 + PTAP_NWELL_SPACE + margin, MET2_PITCH);
        let inner = Rect::new(-half + margin, nwell.y0 - PTAP_NWELL_SPACE, half - margin, nwell.y1 + PTAP_NWELL_SPACE);
        let substrate = ring(RingKind::PTap, outer_net, inner);
        substrate.draw(cell);
        let Pocket { well, bodies } = pocket;
        Ok(bodies.into_iter().chain([well, substrate]).collect())
    }

    /// Spines from their tracks to their pins, with a via onto every ring of their net that
    /// they cross.
    fn draw_spines(&self, cell: &mut Cell, spines: &[(&Exit, Nm)], tracks: &[Track], rings: &[GuardRing], bbox: Rect) {
        let top = rings.iter().map(|r| r.inner.y1).max().unwrap_or(bbox.y1);
        let bottom = rings.iter().map(|r| r.inner.y0).min().unwrap_or(bbox.y0);
        for (exit, x) in spines {
            let x = *x;
            let ys: Vec<Nm> = tracks.iter().filter(|t| t.0 == exit.net && t.2 <= x && x <= t.3).map(|t| t.1).collect();
            for &y in &ys {
                cell.add(Layer::Via1, contact::via1(x, y));
            }
            let (wire, pin) = match exit.edge {
                Edge::North => {
                    let low = ys.iter().copied().min().unwrap_or(top);
                    (Rect::new(x - TRACK_HALF, low - WIRE_END, x + TRACK_HALF, bbox.y1), Rect::new(x - TRACK_HALF, top, x + TRACK_HALF, bbox.y1))
                }
                Edge::South => {
                    let high = ys.iter().copied().max().unwrap_or(bottom);
                    (Rect::new(x - TRACK_HALF, bbox.y0, x + TRACK_HALF, high + WIRE_END), Rect::new(x - TRACK_HALF, bbox.y0, x + TRACK_HALF, bottom))
                }
            };
            cell.add(Layer::Met2, wire);
            for ring in rings.iter().filter(|r| r.net == exit.net) {
                let y = ring.side_y(exit.edge);
                if wire.y0 < y && y < wire.y1 {
                    cell.add(Layer::Via1, contact::via1(x, y));
                }
            }
            cell.add_pin(&exit.net, Layer::Met2, pin, PinUse::Signal);
        }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::netlist::Size;

    /// Each device's gate width over all fingers and its finger count, as drawn: nfets
    /// first, then pfets, which sit in an n-well.
    pub(crate) fn drawn_devices(cell: &Cell) -> Vec<(Nm, usize)> {
        let wells: Vec<Rect> = cell.shapes_on(Layer::Nwell).copied().collect();
        let mut found = [(0, 0), (0, 0)];
        for diff in cell.shapes_on(Layer::Diff) {
            let gates = cell.shapes_on(Layer::Poly).filter(|p| p.y0 < diff.y0 && diff.y1 < p.y1 && diff.x0 < p.x0 && p.x1 < diff.x1).count();
            let k = usize::from(wells.iter().any(|w| w.contains(diff)));
            found[k].0 += gates as Nm * diff.height();
            found[k].1 += gates;
        }
        found.into_iter().filter(|(_, n)| *n > 0).collect()
    }

    /// Pins on met2 at the north or south edge, on the pitch from the west edge, in port order.
    pub(crate) fn assert_pins_at_the_edges(cell: &Cell, ports: &[String]) {
        let bbox = cell.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        assert_eq!(&cell.ports(), ports);
        for pin in &cell.pins {
            assert_eq!(pin.layer, Layer::Met2);
            assert_eq!(pin.rect.centre().x % MET2_PITCH, 0, "{} off the pitch", pin.name);
            assert!(pin.rect.y0 == bbox.y0 || pin.rect.y1 == bbox.y1, "{} not at an edge", pin.name);
        }
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(GRID), "{:?} {}", shape.layer, shape.rect);
        }
    }

    #[test]
    fn wide_devices_split_into_fingers_of_the_widest_bin() {
        let cases = [(420, 1), (11_000, 1), (14_000, 1), (26_000, 2), (47_000, 4), (95_000, 8), (138_500, 10), (277_000, 20)];
        for (w, count) in cases {
            assert_eq!(fingers(w), count, "w {w}");
        }
        // no equal split on the grid keeps one finger
        assert_eq!(fingers(14_005), 1);
        for w in (14_005..400_000).step_by(995) {
            let count = fingers(w) as Nm;
            if count > 1 {
                assert_eq!(w % (count * GRID), 0, "w {w}");
                assert!((WIDE_BIN_W..=FINGER_MAX_W).contains(&(w / count)), "w {w}: {count} fingers");
            }
        }
    }

    #[test]
    fn drawn_fingers_match_the_netlist() {
        let cases = [
            nfet_switch(),
            SwitchParams { wn: 95_000, body: SwitchBody::A, ..nfet_switch() },
            SwitchParams { kind: SwitchKind::Tgate { wp: 277_000 }, wn: 138_500, ..nfet_switch() },
            SwitchParams { kind: SwitchKind::Tgate { wp: 420 }, wn: 420, l: 1155, ..nfet_switch() },
        ];
        for switch in cases {
            let cell = switch.draw().unwrap().unwrap();
            let netlisted: Vec<(Nm, usize)> = switch
                .subckt()
                .devices
                .iter()
                .map(|d| match d.size {
                    Size::Mos { w, nf, .. } => (w, nf),
                    _ => panic!("not a MOS"),
                })
                .collect();
            assert_eq!(drawn_devices(&cell), netlisted, "{switch:?}");
            assert_pins_at_the_edges(&cell, &switch.ports());
        }
    }

    #[test]
    fn pins_leave_on_their_own_edges() {
        let tgate = SwitchParams { kind: SwitchKind::Tgate { wp: 26_000 }, wn: 13_000, ..nfet_switch() };
        let cell = tgate.draw().unwrap().unwrap();
        let bbox = cell.bbox().unwrap();
        let pin = |net: &str| cell.pins.iter().find(|p| p.name == net).unwrap().rect;
        for net in ["a", "b", "onb", "vdd"] {
            assert_eq!(pin(net).y1, bbox.y1, "{net}");
        }
        for net in ["on", "vss"] {
            assert_eq!(pin(net).y0, bbox.y0, "{net}");
        }
        // the pfet's n-well lies wholly above the nfet's diffusion
        let well = cell.shapes_on(Layer::Nwell).next().unwrap();
        assert!(cell.shapes_on(Layer::Diff).filter(|d| !well.contains(d)).all(|d| d.y1 < well.y0));
    }

    #[test]
    fn a_switch_on_its_own_body_sits_in_a_pocket() {
        let switch = SwitchParams { body: SwitchBody::A, ..nfet_switch() };
        let cell = switch.draw().unwrap().unwrap();
        assert_eq!(cell.shapes_on(Layer::Dnwell).count(), 1);
        // the body ring, the pocket's n+ ring and the substrate ring
        assert_eq!(cell.shapes_on(Layer::Tap).count(), 12);
        assert_pins_at_the_edges(&cell, &switch.ports());
        let substrate = cell.pins.iter().find(|p| p.name == "vss").unwrap();
        assert_eq!(substrate.use_, PinUse::Ground);
        let plain = nfet_switch().draw().unwrap().unwrap();
        assert_eq!(plain.shapes_on(Layer::Dnwell).count(), 0);
        assert_eq!(plain.shapes_on(Layer::Tap).count(), 4);
    }

    fn nfet_switch() -> SwitchParams {
        SwitchParams { name: "sw".into(), kind: SwitchKind::Nfet, l: 150, wn: 1000, body: SwitchBody::Vss }
    }

    #[test]
    fn nfet_switch_keeps_vss_as_a_port() {
        let subckt = nfet_switch().subckt();
        assert_eq!(subckt.ports, vec!["a", "b", "on", "vss"]);
        assert_eq!(subckt.devices.len(), 1);
        let xn = &subckt.devices[0];
        assert_eq!((xn.name.as_str(), xn.model.as_str()), ("xn", "sky130_fd_pr__nfet_01v8"));
        assert_eq!(xn.nodes, ["a", "on", "b", "vss"]);
        assert_eq!(xn.size, Size::Mos { w: 1000, l: 150, nf: 1 });

        let pocket = SwitchParams { body: SwitchBody::A, ..nfet_switch() }.subckt();
        assert_eq!(pocket.ports, vec!["a", "b", "on", "vss"]);
        assert_eq!(pocket.devices[0].nodes, ["a", "on", "b", "a"]);
    }

    #[test]
    fn transmission_gate() {
        let tgate = SwitchParams { kind: SwitchKind::Tgate { wp: 2500 }, ..nfet_switch() };
        let subckt = tgate.subckt();
        assert_eq!(subckt.ports, vec!["a", "b", "on", "onb", "vdd", "vss"]);
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[0].nodes, ["a", "on", "b", "vss"]);
        let xp = &subckt.devices[1];
        assert_eq!((xp.name.as_str(), xp.model.as_str()), ("xp", "sky130_fd_pr__pfet_01v8"));
        assert_eq!(xp.nodes, ["a", "onb", "b", "vdd"]);
        assert_eq!(xp.size, Size::Mos { w: 2500, l: 150, nf: 1 });
    }
}
