//! Input quad: devices A and B, each in two isolated p-well pockets of its own, placed
//! A B over B A so that both share one centroid.

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::device::mos::{self, Slot, Terminals};
use crate::geom::{ceil_to, floor_to, Nm, Rect, GRID};
use crate::netlist::{port_list, Device, Subckt};
use crate::prim::guard_ring::{Edge, GuardRing, Pocket, RingKind, BODY_SPACE, BODY_TO_WELL, POCKET_GAP, RING_WIDTH};
use crate::tech::*;

/// Met1 tracks: 260 wide, enclosing via1, at 160 space.
const TRACK_PITCH: Nm = 420;
const TRACK_HALF: Nm = contact::VIA1_WIRE_HALF;
const WIRE_END: Nm = contact::VIA1_WIRE_END;

/// Space from the gate heads to the gate track.
const GATE_TRACK_GAP: Nm = 150;

/// Space from the row's end slots to the inside of its body ring. The diffusion starts
/// DIFF_SPACE / 2 into the slot, so the tap keeps 335 from it and psdm stays off nsdm.
const ROW_TO_RING: Nm = 200;

/// Centre of a channel's first track from the ring met1 beside it.
const TRACK_FROM_RING: Nm = M1_SPACE + TRACK_HALF;

/// Space between the pockets' exits along a channel, as the met2 pitch.
const EXIT_PITCH: Nm = MET2_PITCH;

// tracks and exits against the metal rules, the row against its ring and the n-well
const _: () = {
    assert!(TRACK_PITCH - 2 * TRACK_HALF >= M1_SPACE);
    assert!(EXIT_PITCH - 2 * TRACK_HALF >= M2_SPACE);
    assert!(ROW_TO_RING + DIFF_SPACE / 2 >= DIFF_SPACE);
    assert!(ROW_TO_RING + DIFF_SPACE / 2 - IMPLANT_ENC_DIFF >= IMPLANT_ENC_DIFF);
    assert!(ROW_TO_RING + DIFF_SPACE / 2 + RING_WIDTH + POCKET_GAP >= NDIFF_NWELL_SPACE);
};

#[derive(Clone, Debug, PartialEq)]
pub struct QuadParams {
    pub name: String,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device.
    pub fingers: usize,
    /// Dummy fingers in each pocket.
    pub dummies: usize,
    pub a: Terminals,
    pub b: Terminals,
    /// Net of the n-well ring around the pockets.
    pub well_net: String,
    /// Net of the outer substrate ring.
    pub ring_net: String,
}

impl QuadParams {
    /// Port order: drains, gates, sources, then the well's and the ring's nets.
    pub fn ports(&self) -> Vec<String> {
        let nets = [&self.a.d, &self.b.d, &self.a.g, &self.b.g, &self.a.s, &self.b.s];
        port_list(nets, &[&self.well_net, &self.ring_net])
    }

    /// Each device's body is its pocket, tied to its source. The pocket junctions to the
    /// n-well are left out of the netlist. Each device has two pockets, and each pocket
    /// its own dummies, so a side has two dummy devices.
    pub fn subckt(&self) -> Subckt {
        let mut devices = Vec::new();
        for (side, t) in [("a", &self.a), ("b", &self.b)] {
            let (w, l) = (self.w * self.fingers as Nm, self.l);
            devices.push(Device::mos(&format!("x{side}"), MosKind::Nfet, [&t.d, &t.g, &t.s, &t.s], w, l, self.fingers));
        }
        if self.dummies > 0 {
            for (side, t) in [("a", &self.a), ("b", &self.b)] {
                let s = t.s.as_str();
                let w = self.w * self.dummies as Nm;
                for pocket in 0..2 {
                    let name = format!("xdummy_{side}_{pocket}");
                    devices.push(Device::mos(&name, MosKind::Nfet, [s, s, s, s], w, self.l, self.dummies));
                }
            }
        }
        Subckt { name: self.name.clone(), ports: self.ports(), devices }
    }

    /// A net in two roles that the layout does not join, or None. Only a shared drain is
    /// joined; a role on the well's or the ring's net is joined to that ring.
    fn unjoined(&self) -> Option<String> {
        let roles = [&self.a.d, &self.a.g, &self.a.s, &self.b.d, &self.b.g, &self.b.s];
        for (i, net) in roles.iter().enumerate() {
            for (j, other) in roles.iter().enumerate().skip(i + 1) {
                let shared_drain = i == 0 && j == 3;
                if net == other && !shared_drain {
                    return Some((*net).clone());
                }
            }
        }
        None
    }

    /// The quad's cell. Pockets A B over B A; the bottom row is the top row mirrored about
    /// the middle channel, and the east column the west one mirrored about the centre line.
    pub fn draw(&self) -> Result<Cell, String> {
        if self.fingers % 2 != 0 || self.fingers == 0 {
            return Err(format!("fingers = {} must be even, half in each pocket of a device", self.fingers));
        }
        if self.dummies % 2 != 0 {
            return Err(format!("dummies = {} must be even, half at each end of a pocket's row", self.dummies));
        }
        if let Some(net) = self.unjoined() {
            return Err(format!("net '{net}' has two roles in the quad, and the layout joins only a shared drain"));
        }
        Ok(QuadLayout::new(self).draw())
    }
}

/// A pocket's row and wiring, drawn in its own frame with the diffusion from y = 0 to w
/// and the gate side south, and the places where its nets leave it.
struct PocketRow {
    cell: Cell,
    /// Inner edge of the body ring.
    inner: Rect,
    /// Drain, gate and source exits.
    exits: [Exit; 3],
}

/// Where a met2 wire leaves a pocket for a channel.
#[derive(Clone, Debug)]
struct Exit {
    net: String,
    x: Nm,
    y: Nm,
    /// Whether the exit wire needs its end past `y`, over a via there.
    via: bool,
}

/// Exit places along a pocket's gate side: gate and source of the top row, then gate and
/// source of the bottom row, so no two exits of one column meet in the middle channel.
fn exit_places(row_width: Nm) -> [Nm; 4] {
    let middle = floor_to(row_width / 2, GRID);
    [middle - 3 * EXIT_PITCH / 2, middle - EXIT_PITCH / 2, middle + EXIT_PITCH / 2, middle + 3 * EXIT_PITCH / 2]
}

impl PocketRow {
    /// `top` picks which exit places the gate and the source take.
    fn new(quad: &QuadParams, nets: &Terminals, top: bool) -> PocketRow {
        let ends = quad.dummies / 2;
        let finger = Slot::Finger { group: 'A', nets: nets.clone() };
        let slots: Vec<Slot> = (0..ends)
            .map(|_| Slot::Dummy)
            .chain((0..quad.fingers / 2).map(|_| finger.clone()))
            .chain((0..ends).map(|_| Slot::Dummy))
            .collect();
        let row = mos::draw_row(MosKind::Nfet, quad.w, quad.l, &slots, &nets.s);
        let places = exit_places(row.width);
        let (gate_x, source_x) = if top { (places[1], places[0]) } else { (places[2], places[3]) };
        let drain_x = floor_to(row.width / 2, GRID);

        let head_bottom = row.gates[0].li_bottom;
        let via_y = row.columns[0].via_y;
        let gate_y = head_bottom - GATE_TRACK_GAP - TRACK_HALF;
        let drain_y = via_y + WIRE_END + M2_SPACE + TRACK_HALF;
        let clear = TRACK_HALF + M1_SPACE + WIRE_END;
        let inner = Rect::new(
            (-ROW_TO_RING).min(places[0] - clear),
            gate_y - TRACK_HALF - M1_SPACE,
            (row.width + ROW_TO_RING).max(places[3] + clear),
            drain_y + TRACK_HALF,
        );

        let mut cell = Cell::new("pocket");
        for shape in &row.cell.shapes {
            cell.add(shape.layer, shape.rect);
        }

        // gates: fingers down to the gate track, dummies down to the ring
        let mut gate_span = (gate_x, gate_x);
        for gate in &row.gates {
            if gate.net == nets.s {
                cell.add(Layer::Li, Rect::new(gate.x - gate.li_half, inner.y0, gate.x + gate.li_half, gate.li_bottom));
                continue;
            }
            let cut = contact::mcon(gate.x, gate_y);
            cell.add(Layer::Mcon, cut);
            cell.add(Layer::Li, Rect::new(gate.x - gate.li_half, cut.y0, gate.x + gate.li_half, gate.li_bottom));
            gate_span = (gate_span.0.min(gate.x), gate_span.1.max(gate.x));
        }
        cell.add(Layer::Met1, Rect::new(gate_span.0 - WIRE_END, gate_y - TRACK_HALF, gate_span.1 + WIRE_END, gate_y + TRACK_HALF));
        cell.add(Layer::Via1, contact::via1(gate_x, gate_y));

        // sources up to the ring on met1, drains up to the drain track on met2
        let mut drain_span = (drain_x, drain_x);
        for column in &row.columns {
            let x = column.x;
            if column.net == nets.s {
                cell.add(Layer::Met1, Rect::new(x - TRACK_HALF, via_y, x + TRACK_HALF, inner.y1));
                cell.add(Layer::Met2, Rect::new(x - TRACK_HALF, via_y - WIRE_END, x + TRACK_HALF, via_y + WIRE_END));
            } else {
                cell.add(Layer::Met2, Rect::new(x - TRACK_HALF, via_y - WIRE_END, x + TRACK_HALF, drain_y));
                drain_span = (drain_span.0.min(x), drain_span.1.max(x));
            }
        }
        cell.add(Layer::Met2, Rect::new(drain_span.0 - TRACK_HALF, drain_y - TRACK_HALF, drain_span.1 + TRACK_HALF, drain_y + TRACK_HALF));

        // the source leaves from the middle of the ring's south side
        let source_y = inner.y0 - RING_WIDTH / 2;
        cell.add(Layer::Via1, contact::via1(source_x, source_y));
        let exits = [
            Exit { net: nets.d.clone(), x: drain_x, y: drain_y, via: false },
            Exit { net: nets.g.clone(), x: gate_x, y: gate_y, via: true },
            Exit { net: nets.s.clone(), x: source_x, y: source_y, via: true },
        ];
        PocketRow { cell, inner, exits }
    }
}

/// Mirror and shift from a pocket's frame into the cell's.
#[derive(Clone, Copy, Debug)]
struct Place {
    flip_x: bool,
    flip_y: bool,
    dx: Nm,
    dy: Nm,
}

impl Place {
    fn x(&self, x: Nm) -> Nm {
        if self.flip_x { self.dx - x } else { self.dx + x }
    }

    fn y(&self, y: Nm) -> Nm {
        if self.flip_y { self.dy - y } else { self.dy + y }
    }

    fn rect(&self, r: Rect) -> Rect {
        Rect::new(self.x(r.x0), self.y(r.y0), self.x(r.x1), self.y(r.y1))
    }
}

/// One net's met1 track in a channel, as (net, level, x0, x1).
type ChannelTrack = (String, usize, Nm, Nm);

/// Tracks of a channel from the x places each net must reach: one track a net, and nets
/// whose spans keep apart share a level.
fn channel_tracks(points: &[(String, Nm)]) -> Vec<ChannelTrack> {
    let mut spans: Vec<(String, Nm, Nm)> = Vec::new();
    for (net, x) in points {
        match spans.iter_mut().find(|s| s.0 == *net) {
            Some(span) => {
                span.1 = span.1.min(*x);
                span.2 = span.2.max(*x);
            }
            None => spans.push((net.clone(), *x, *x)),
        }
    }
    let mut tracks: Vec<ChannelTrack> = Vec::new();
    for (net, low, high) in spans {
        let (x0, x1) = (low - WIRE_END, high + WIRE_END);
        let level = (0..)
            .find(|&level| !tracks.iter().any(|t| t.1 == level && t.2 < x1 + M1_SPACE && x0 < t.3 + M1_SPACE))
            .unwrap();
        tracks.push((net, level, x0, x1));
    }
    tracks
}

/// A channel between rings: the exits that enter it, its tracks, and the pins its nets'
/// spines run to. Track k lies at `base + step * k`.
struct Channel {
    exits: Vec<Exit>,
    tracks: Vec<ChannelTrack>,
    base: Nm,
    step: Nm,
    edge: Edge,
}

impl Channel {
    /// `ring_y` is the met1 edge of the rings it starts from, `up` the direction it fills.
    fn new(exits: Vec<Exit>, spines: &[Spine], edge: Edge, ring_y: Nm, up: bool) -> Channel {
        let mut points: Vec<(String, Nm)> = exits.iter().map(|e| (e.net.clone(), e.x)).collect();
        for spine in spines.iter().filter(|s| s.edge == edge) {
            if exits.iter().any(|e| e.net == spine.net) {
                points.push((spine.net.clone(), spine.x));
            }
        }
        let tracks = channel_tracks(&points);
        let (base, step) = if up { (ring_y + TRACK_FROM_RING, TRACK_PITCH) } else { (ring_y - TRACK_FROM_RING, -TRACK_PITCH) };
        Channel { exits, tracks, base, step, edge }
    }

    fn y(&self, level: usize) -> Nm {
        self.base + self.step * level as Nm
    }

    /// Span between the met1 of the rings on either side.
    fn height(&self) -> Nm {
        match self.tracks.iter().map(|t| t.1).max() {
            Some(top) => 2 * TRACK_FROM_RING + top as Nm * TRACK_PITCH,
            None => 0,
        }
    }

    /// Y of each track of `net`.
    fn ys<'b>(&'b self, net: &'b str) -> impl Iterator<Item = Nm> + 'b {
        self.tracks.iter().filter(move |t| t.0 == net).map(|t| self.y(t.1))
    }

    /// Tracks, and each exit's met2 wire from its start to a via on its track.
    fn draw(&self, cell: &mut Cell) {
        for (net, level, x0, x1) in &self.tracks {
            let y = self.y(*level);
            cell.add(Layer::Met1, Rect::new(*x0, y - TRACK_HALF, *x1, y + TRACK_HALF));
            for exit in self.exits.iter().filter(|e| e.net == *net) {
                let reach = if exit.via { WIRE_END } else { 0 };
                let (low, high) = if exit.y > y { (y - WIRE_END, exit.y + reach) } else { (exit.y - reach, y + WIRE_END) };
                cell.add(Layer::Via1, contact::via1(exit.x, y));
                cell.add(Layer::Met2, Rect::new(exit.x - TRACK_HALF, low, exit.x + TRACK_HALF, high));
            }
        }
    }
}

/// A met2 spine from its channel tracks to its pin at the cell's north or south edge.
#[derive(Clone, Debug)]
struct Spine {
    net: String,
    x: Nm,
    edge: Edge,
}

/// The quad's floor plan, built from the centre out: x = 0 is the centre line and y = 0
/// the bottom of the middle channel.
///
/// The four pockets share one deep n-well and one n-well, which fills the space between
/// them. Pockets in deep n-wells of their own would stand dnwell.3's 6.3 um apart, with
/// nwell.5a's 1.03 um of n-well inside each edge, where a shared n-well needs only 0.84 um
/// between the p-wells (nwell.1) and a gap to each p+ ring.
struct QuadLayout<'a> {
    quad: &'a QuadParams,
    /// Top west (A), top east (B), bottom west (B), bottom east (A).
    rows: [(PocketRow, Place); 4],
}

// a shared deep n-well is the smaller
const _: () = assert!(BODY_SPACE < DNWELL_SPACE + 2 * (NWELL_INSIDE_DNWELL + POCKET_GAP));

impl<'a> QuadLayout<'a> {
    fn new(quad: &'a QuadParams) -> QuadLayout<'a> {
        let top_west = PocketRow::new(quad, &quad.a, true);
        let outer = top_west.inner.expand(RING_WIDTH);
        let dx = -BODY_SPACE / 2 - outer.x1;
        // four tracks at most: both gates and both sources
        let middle = (2 * TRACK_FROM_RING + 3 * TRACK_PITCH).max(BODY_SPACE);
        let top = Place { flip_x: false, flip_y: false, dx, dy: middle - outer.y0 };
        let bottom = Place { flip_x: false, flip_y: true, dx, dy: outer.y0 };
        let east = |place: Place| Place { flip_x: true, dx: -place.dx, ..place };
        let rows = [
            (top_west, top),
            (PocketRow::new(quad, &quad.b, true), east(top)),
            (PocketRow::new(quad, &quad.b, false), bottom),
            (PocketRow::new(quad, &quad.a, false), east(bottom)),
        ];
        QuadLayout { quad, rows }
    }

    /// Outer edge of pocket k's body ring in the cell.
    fn ring_outer(&self, k: usize) -> Rect {
        let (row, place) = &self.rows[k];
        place.rect(row.inner.expand(RING_WIDTH))
    }

    /// Device A's nets west of the pockets, B's east, mirrored, in port order. Drains go
    /// north, the rest south.
    fn spines(&self) -> Vec<Spine> {
        let quad = self.quad;
        let first = floor_to(self.ring_outer(0).x0 - TRACK_HALF - M2_SPACE, MET2_PITCH);
        let mut spines = Vec::new();
        for (t, side) in [(&quad.a, 1), (&quad.b, -1)] {
            for (k, net) in [&t.d, &t.g, &t.s].into_iter().enumerate() {
                let edge = if k == 0 { Edge::North } else { Edge::South };
                spines.push(Spine { net: net.clone(), x: side * (first - k as Nm * MET2_PITCH), edge });
            }
        }
        spines
    }

    /// The middle channel takes the gates and sources, the outer ones the drains.
    fn channels(&self, spines: &[Spine]) -> [Channel; 3] {
        let mut middle = Vec::new();
        let mut north = Vec::new();
        let mut south = Vec::new();
        for (k, (row, place)) in self.rows.iter().enumerate() {
            for (e, exit) in row.exits.iter().enumerate() {
                let placed = Exit { net: exit.net.clone(), x: place.x(exit.x), y: place.y(exit.y), ..*exit };
                match (e, k < 2) {
                    (0, true) => north.push(placed),
                    (0, false) => south.push(placed),
                    _ => middle.push(placed),
                }
            }
        }
        [
            Channel::new(middle, spines, Edge::South, self.ring_outer(2).y1, true),
            Channel::new(north, spines, Edge::North, self.ring_outer(0).y1, true),
            Channel::new(south, spines, Edge::North, self.ring_outer(2).y0, false),
        ]
    }

    /// The shared deep n-well and n-well with the n+ ring clear of the channels and the
    /// outermost spines, and a body ring in each pocket.
    fn pocket(&self, spines: &[Spine], channels: &[Channel; 3]) -> Pocket {
        let quad = self.quad;
        let (top, bottom) = (self.ring_outer(0), self.ring_outer(2));
        let reach = spines.iter().map(|s| s.x.abs()).max().unwrap() + WIRE_END + M1_SPACE;
        let half = (-top.x0 + BODY_TO_WELL).max(reach);
        let inner = Rect::new(
            -half,
            bottom.y0 - BODY_TO_WELL.max(channels[2].height()),
            half,
            top.y1 + BODY_TO_WELL.max(channels[1].height()),
        );
        let well = GuardRing { kind: RingKind::Isolation, inner, net: quad.well_net.clone(), pin_x: 0, pin_edge: Edge::North };
        let bodies = self
            .rows
            .iter()
            .map(|(row, place)| GuardRing {
                kind: RingKind::PTap,
                inner: place.rect(row.inner),
                net: row.exits[2].net.clone(),
                pin_x: place.x(row.exits[2].x),
                pin_edge: Edge::South,
            })
            .collect();
        Pocket { well, bodies }
    }

    fn draw(&self) -> Cell {
        let (mut cell, bbox) = self.draw_centred();
        cell.translate(-bbox.x0, -bbox.y0);
        cell
    }

    /// The cell in the floor plan's frame, and its box.
    fn draw_centred(&self) -> (Cell, Rect) {
        let quad = self.quad;
        let mut cell = Cell::new(&quad.name);
        for (row, place) in &self.rows {
            for shape in &row.cell.shapes {
                cell.add(shape.layer, place.rect(shape.rect));
            }
        }
        let spines = self.spines();
        let channels = self.channels(&spines);
        let pocket = self.pocket(&spines, &channels);
        debug_assert!(channels[0].height() <= self.ring_outer(0).y0 - self.ring_outer(2).y1);
        debug_assert_eq!(pocket.check(), Ok(()));
        pocket.draw_wells(&mut cell);

        // substrate ring, with the cell's width an even number of met2 pitches
        let nwell = pocket.bbox();
        let margin = RING_WIDTH + RingKind::PTap.margin();
        let half = ceil_to(nwell.x1 + PTAP_NWELL_SPACE + margin, MET2_PITCH);
        let inner = Rect::new(-half + margin, nwell.y0 - PTAP_NWELL_SPACE, half - margin, nwell.y1 + PTAP_NWELL_SPACE);
        let ring = GuardRing { kind: RingKind::PTap, inner, net: quad.ring_net.clone(), pin_x: 0, pin_edge: Edge::South };
        let bbox = ring.bbox();
        ring.draw(&mut cell);
        pocket.well.draw_pin(&mut cell, bbox);

        for channel in &channels {
            channel.draw(&mut cell);
        }

        // spines from their tracks to their pins, with a via onto a ring of their own net
        for spine in &spines {
            let x = spine.x;
            let ys: Vec<Nm> = channels.iter().filter(|c| c.edge == spine.edge).flat_map(|c| c.ys(&spine.net)).collect();
            for &y in &ys {
                cell.add(Layer::Via1, contact::via1(x, y));
            }
            let (wire, pin) = match spine.edge {
                Edge::North => {
                    let low = ys.iter().copied().min().unwrap_or(inner.y1);
                    (Rect::new(x - TRACK_HALF, low - WIRE_END, x + TRACK_HALF, bbox.y1), Rect::new(x - TRACK_HALF, inner.y1, x + TRACK_HALF, bbox.y1))
                }
                Edge::South => {
                    let high = ys.iter().copied().max().unwrap_or(inner.y0);
                    (Rect::new(x - TRACK_HALF, bbox.y0, x + TRACK_HALF, high + WIRE_END), Rect::new(x - TRACK_HALF, bbox.y0, x + TRACK_HALF, inner.y0))
                }
            };
            cell.add(Layer::Met2, wire);
            for crossed in [&pocket.well, &ring] {
                if crossed.net == spine.net {
                    cell.add(Layer::Via1, contact::via1(x, crossed.side_y(spine.edge)));
                }
            }
            let use_ = if spine.net == quad.well_net {
                PinUse::Power
            } else if spine.net == quad.ring_net {
                PinUse::Ground
            } else {
                PinUse::Signal
            };
            cell.add_pin(&spine.net, Layer::Met2, pin, use_);
        }

        // pins in port order
        let order = quad.ports();
        cell.pins.sort_by_key(|p| order.iter().position(|n| *n == p.name));
        (cell, bbox)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Size;

    fn input_quad() -> QuadParams {
        QuadParams {
            name: "quad".into(),
            w: 4000,
            l: 500,
            fingers: 4,
            dummies: 2,
            a: Terminals { d: "da".into(), g: "inp".into(), s: "sa".into() },
            b: Terminals { d: "db".into(), g: "inn".into(), s: "sb".into() },
            well_net: "vdd".into(),
            ring_net: "vss".into(),
        }
    }

    #[test]
    fn every_device_sits_on_its_own_source() {
        let subckt = input_quad().subckt();
        assert_eq!(subckt.ports, vec!["da", "db", "inp", "inn", "sa", "sb", "vdd", "vss"]);
        let lines: Vec<(&str, Vec<&str>, &Size)> =
            subckt.devices.iter().map(|d| (d.name.as_str(), d.nodes.iter().map(String::as_str).collect(), &d.size)).collect();
        let fingers = Size::Mos { w: 16_000, l: 500, nf: 4 };
        let dummies = Size::Mos { w: 8000, l: 500, nf: 2 };
        assert_eq!(
            lines,
            vec![
                ("xa", vec!["da", "inp", "sa", "sa"], &fingers),
                ("xb", vec!["db", "inn", "sb", "sb"], &fingers),
                ("xdummy_a_0", vec!["sa", "sa", "sa", "sa"], &dummies),
                ("xdummy_a_1", vec!["sa", "sa", "sa", "sa"], &dummies),
                ("xdummy_b_0", vec!["sb", "sb", "sb", "sb"], &dummies),
                ("xdummy_b_1", vec!["sb", "sb", "sb", "sb"], &dummies),
            ]
        );
        assert!(subckt.devices.iter().all(|d| d.model == "sky130_fd_pr__nfet_01v8"));
    }

    #[test]
    fn no_dummy_devices_without_dummies() {
        let quad = QuadParams { dummies: 0, ..input_quad() };
        let names: Vec<String> = quad.subckt().devices.into_iter().map(|d| d.name).collect();
        assert_eq!(names, vec!["xa", "xb"]);
    }

    #[test]
    fn shared_source_and_well_nets_appear_once() {
        let mut quad = input_quad();
        quad.b.s = "sa".into();
        quad.a.d = "vdd".into();
        assert_eq!(quad.ports(), vec!["db", "inp", "inn", "sa", "vdd", "vss"]);
    }

    #[test]
    fn pockets_stand_a_b_over_b_a_about_one_centre() {
        let quad = input_quad();
        let layout = QuadLayout::new(&quad);
        let centre = |k: usize| layout.ring_outer(k).centre();
        let nets: Vec<&str> = layout.rows.iter().map(|(row, _)| row.exits[2].net.as_str()).collect();
        assert_eq!(nets, ["sa", "sb", "sb", "sa"]);
        assert!(centre(0).x < 0 && centre(0).y > centre(2).y && centre(1).x > 0);
        // A's pockets and B's pockets share their midpoint
        assert_eq!(centre(0).x + centre(3).x, centre(1).x + centre(2).x);
        assert_eq!(centre(0).y + centre(3).y, centre(1).y + centre(2).y);
        assert_eq!(centre(0).x + centre(3).x, 0);
    }

    #[test]
    fn pins_leave_at_the_edges_mirrored() {
        let cell = input_quad().draw().unwrap();
        let bbox = cell.bbox().unwrap();
        assert_eq!(bbox.x0, 0);
        assert_eq!(bbox.width() % (2 * MET2_PITCH), 0);
        assert_eq!(cell.ports(), input_quad().ports());
        let pin = |net: &str| cell.pins.iter().find(|p| p.name == net).unwrap().rect;
        for net in ["da", "db", "vdd"] {
            assert_eq!(pin(net).y1, bbox.y1, "{net}");
        }
        for net in ["inp", "inn", "sa", "sb", "vss"] {
            assert_eq!(pin(net).y0, bbox.y0, "{net}");
        }
        for p in &cell.pins {
            assert_eq!(p.rect.centre().x % MET2_PITCH, 0, "{}", p.name);
        }
        for (a, b) in [("da", "db"), ("inp", "inn"), ("sa", "sb")] {
            assert_eq!(pin(a).x0 + pin(b).x1, bbox.x1, "{a} and {b}");
        }
    }

    #[test]
    fn one_deep_nwell_and_every_shape_on_the_grid() {
        for l in [150, 500, 1155] {
            let quad = QuadParams { l, ..input_quad() };
            let cell = quad.draw().unwrap();
            assert_eq!(cell.shapes_on(Layer::Dnwell).count(), 1);
            for shape in &cell.shapes {
                assert!(shape.rect.on_grid(GRID), "l {l}: {:?} {}", shape.layer, shape.rect);
            }
            // four pockets of two fingers and two dummies
            let gates = cell.shapes_on(Layer::Poly).filter(|p| p.height() > quad.w).count();
            assert_eq!(gates, 16, "l {l}");
        }
    }

    #[test]
    fn a_shared_drain_is_one_track_and_joins_the_well() {
        let mut quad = input_quad();
        quad.a.d = "vdd".into();
        quad.b.d = "vdd".into();
        let layout = QuadLayout::new(&quad);
        let spines = layout.spines();
        let channels = layout.channels(&spines);
        for channel in &channels[1..] {
            let tracks: Vec<_> = channel.tracks.iter().filter(|t| t.0 == "vdd").collect();
            assert_eq!(tracks.len(), 1);
            let xs: Vec<Nm> = spines.iter().filter(|s| s.net == "vdd").map(|s| s.x).collect();
            assert!(xs.iter().all(|&x| tracks[0].2 < x && x < tracks[0].3));
        }
        // each drain spine lands on the n+ ring with a via
        let (cell, _) = layout.draw_centred();
        let ring_y = layout.pocket(&spines, &channels).well.side_y(Edge::North);
        for spine in spines.iter().filter(|s| s.net == "vdd") {
            assert!(cell.shapes_on(Layer::Via1).any(|v| *v == contact::via1(spine.x, ring_y)), "spine at {}", spine.x);
        }
        assert_eq!(cell.ports(), ["inp", "inn", "sa", "sb", "vdd", "vss"]);
    }

    #[test]
    fn channel_tracks_share_levels_only_when_apart() {
        let points = |list: &[(&str, Nm)]| list.iter().map(|(n, x)| (n.to_string(), *x)).collect::<Vec<_>>();
        let apart = channel_tracks(&points(&[("a", 0), ("a", 1000), ("b", 2000), ("b", 3000)]));
        assert_eq!(apart.iter().map(|t| t.1).collect::<Vec<_>>(), [0, 0]);
        let crossing = channel_tracks(&points(&[("a", 0), ("a", 3000), ("b", 1000), ("b", 4000)]));
        assert_eq!(crossing.iter().map(|t| t.1).collect::<Vec<_>>(), [0, 1]);
        let close = channel_tracks(&points(&[("a", 0), ("b", 2 * WIRE_END + M1_SPACE - 5)]));
        assert_eq!(close[1].1, 1);
    }

    #[test]
    fn odd_counts_and_nets_in_two_roles_are_refused() {
        assert!(QuadParams { fingers: 3, ..input_quad() }.draw().unwrap_err().contains("even"));
        assert!(QuadParams { dummies: 1, ..input_quad() }.draw().unwrap_err().contains("even"));
        let mut diode = input_quad();
        diode.a.g = "da".into();
        assert!(diode.draw().unwrap_err().contains("'da'"));
    }
}
