//! Closed tap rings around a primitive's devices, and isolated p-well pockets built from them.

use crate::cell::{Cell, PinUse};
use crate::device::contact;
use crate::geom::{cut_row, um, Nm, Rect};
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
    /// n+ tap on a pocket's n-well ring; the pocket draws that n-well
    Isolation,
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
            RingKind::NTap | RingKind::Isolation => Layer::Nsdm,
        }
    }

    /// How far the outermost drawn layer reaches past the tap.
    pub fn margin(self) -> Nm {
        match self {
            RingKind::PTap | RingKind::Isolation => IMPLANT_ENC_DIFF,
            RingKind::NTap => NWELL_ENC_NTAP,
        }
    }

    pub fn pin_use(self) -> PinUse {
        match self {
            RingKind::PTap => PinUse::Ground,
            RingKind::NTap | RingKind::Isolation => PinUse::Power,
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
        self.draw_ring(cell);
        self.draw_pin(cell, self.bbox());
    }

    /// The ring without its pin.
    pub fn draw_ring(&self, cell: &mut Cell) {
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
    }

    /// Centre line of the ring's side at `edge`, where a via1 sits on it.
    pub fn side_y(&self, edge: Edge) -> Nm {
        match edge {
            Edge::South => self.outer().y0 + RING_WIDTH / 2,
            Edge::North => self.inner.y1 + RING_WIDTH / 2,
        }
    }

    /// The pin: met2 from a via1 on the ring out to the edge of `bbox`, the cell's box.
    pub fn draw_pin(&self, cell: &mut Cell, bbox: Rect) {
        let (via_y, pin) = match self.pin_edge {
            Edge::South => {
                let y = self.side_y(Edge::South);
                (y, Rect::new(self.pin_x - contact::VIA1_WIRE_HALF, bbox.y0, self.pin_x + contact::VIA1_WIRE_HALF, y + contact::VIA1_WIRE_END))
            }
            Edge::North => {
                let y = self.side_y(Edge::North);
                (y, Rect::new(self.pin_x - contact::VIA1_WIRE_HALF, y - contact::VIA1_WIRE_END, self.pin_x + contact::VIA1_WIRE_HALF, bbox.y1))
            }
        };
        cell.add(Layer::Via1, contact::via1(self.pin_x, via_y));
        cell.add_pin(&self.net, Layer::Met2, pin, self.kind.pin_use());
    }
}

/// Space from a body ring's tap to the n-well. difftap.11 asks 130; we keep 200 because
/// Magic reads p-well as the taps and diffusions grown by 130 and closed over gaps under
/// 840, which would join two pockets across an n-well strip of 840 at 130.
pub const POCKET_GAP: Nm = 200;

/// Shortest distance from a body ring's tap to the inner edge of the pocket's n+ ring: the
/// n-well reaches 1.03 um into the deep n-well, whose edge lies 120 outward of that inner edge.
pub const BODY_TO_WELL: Nm = POCKET_GAP + NWELL_INSIDE_DNWELL - (RING_WIDTH - (NWELL_ENC_DNWELL - NWELL_ENC_NTAP));

/// Shortest distance between the taps of two body rings, with an n-well strip between them.
pub const BODY_SPACE: Nm = 2 * POCKET_GAP + NWELL_WIDTH;

const _: () = assert!(POCKET_GAP >= PTAP_NWELL_SPACE && NWELL_ENC_DNWELL > NWELL_ENC_NTAP);

/// Isolated p-wells in one deep n-well. Each body ring (p+) holds one p-well. The n-well
/// covers the deep n-well's edge, from 1.03 um inside to 0.4 um outside, and fills the
/// space between the p-wells; the n+ ring taps it.
#[derive(Clone, Debug)]
pub struct Pocket {
    /// The n+ ring, of kind Isolation; the deep n-well edge lies under its tap.
    pub well: GuardRing,
    /// The p+ rings, one per p-well, each on its body net.
    pub bodies: Vec<GuardRing>,
}

impl Pocket {
    pub fn dnwell(&self) -> Rect {
        self.well.outer().expand(NWELL_ENC_NTAP - NWELL_ENC_DNWELL)
    }

    /// Bounding box of everything the pocket draws: the n-well's outer edge.
    pub fn bbox(&self) -> Rect {
        self.well.outer().expand(NWELL_ENC_NTAP)
    }

    /// The p-well of each body: its ring with the gap to the n-well.
    pub fn holes(&self) -> Vec<Rect> {
        self.bodies.iter().map(|body| body.outer().expand(POCKET_GAP)).collect()
    }

    /// The n-well as rectangles: the box less the holes.
    pub fn nwell(&self) -> Vec<Rect> {
        let mut pieces = vec![self.bbox()];
        for hole in self.holes() {
            pieces = pieces.iter().flat_map(|piece| piece.subtract(&hole)).collect();
        }
        pieces
    }

    /// The rules that the placement of the rings decides.
    pub fn check(&self) -> Result<(), String> {
        if self.well.kind != RingKind::Isolation || self.bodies.iter().any(|b| b.kind != RingKind::PTap) {
            return Err("a pocket takes an Isolation ring around PTap rings".into());
        }
        let dnwell = self.dnwell();
        if dnwell.width().min(dnwell.height()) < DNWELL_WIDTH {
            return Err(format!("deep n-well {dnwell} is narrower than {} um (dnwell.2)", um(DNWELL_WIDTH)));
        }
        let holes = self.holes();
        let core = dnwell.expand(-NWELL_INSIDE_DNWELL);
        for (i, hole) in holes.iter().enumerate() {
            if !core.contains(hole) {
                return Err(format!("p-well {hole} reaches within {} um of the deep n-well's edge (nwell.5a)", um(NWELL_INSIDE_DNWELL)));
            }
            for other in &holes[i + 1..] {
                if hole.expand(NWELL_WIDTH).overlaps(other) {
                    return Err(format!("p-wells {hole} and {other} leave under {} um of n-well between them (nwell.1)", um(NWELL_WIDTH)));
                }
            }
        }
        Ok(())
    }

    /// Wells and rings, without pins.
    pub fn draw_wells(&self, cell: &mut Cell) {
        cell.add(Layer::Dnwell, self.dnwell());
        for piece in self.nwell() {
            cell.add(Layer::Nwell, piece);
        }
        self.well.draw_ring(cell);
        for body in &self.bodies {
            body.draw_ring(cell);
        }
    }

    /// Wells, rings and each ring's pin out to the pocket's edge.
    pub fn draw(&self, cell: &mut Cell) {
        self.draw_wells(cell);
        let bbox = self.bbox();
        self.well.draw_pin(cell, bbox);
        for body in &self.bodies {
            body.draw_pin(cell, bbox);
        }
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

    fn two_pockets(space: Nm, to_well: Nm) -> Pocket {
        let body = |x: Nm, net: &str| GuardRing {
            kind: RingKind::PTap,
            inner: Rect::new(x, 0, x + 5_000, 4_000),
            net: net.into(),
            pin_x: x + 2_500,
            pin_edge: Edge::South,
        };
        let bodies = vec![body(0, "sa"), body(5_000 + 2 * RING_WIDTH + space, "sb")];
        let reach = bodies[0].outer().union(&bodies[1].outer());
        let well = GuardRing { kind: RingKind::Isolation, inner: reach.expand(to_well), net: "vdd".into(), pin_x: 0, pin_edge: Edge::North };
        Pocket { well, bodies }
    }

    #[test]
    fn pocket_wells_keep_the_deep_nwell_rules() {
        let pocket = two_pockets(BODY_SPACE, BODY_TO_WELL);
        assert_eq!(pocket.check(), Ok(()));
        let dnwell = pocket.dnwell();
        assert_eq!(pocket.bbox(), dnwell.expand(NWELL_ENC_DNWELL));
        // the n-well covers the edge band and the strip, and nothing of a p-well
        let holes = pocket.holes();
        let nwell = pocket.nwell();
        assert!(nwell.iter().all(|piece| holes.iter().all(|hole| !piece.overlaps(hole))));
        let covered: Nm = nwell.iter().map(Rect::area).sum();
        assert_eq!(covered, pocket.bbox().area() - holes.iter().map(Rect::area).sum::<Nm>());
        for hole in &holes {
            assert!(dnwell.expand(-NWELL_INSIDE_DNWELL).contains(hole), "{hole}");
        }
        assert_eq!(holes[1].x0 - holes[0].x1, NWELL_WIDTH);
        // the n+ tap sits in the n-well with its enclosure on both sides
        let tap = pocket.well.outer();
        assert!(tap.expand(NWELL_ENC_NTAP) == pocket.bbox());
        assert!(holes.iter().all(|hole| tap.expand(-RING_WIDTH - NWELL_ENC_NTAP).contains(hole)));
    }

    #[test]
    fn crowded_pockets_are_refused() {
        let near_well = two_pockets(BODY_SPACE, BODY_TO_WELL - 5).check().unwrap_err();
        assert!(near_well.contains("nwell.5a"), "{near_well}");
        let near_each_other = two_pockets(BODY_SPACE - 5, BODY_TO_WELL).check().unwrap_err();
        assert!(near_each_other.contains("nwell.1"), "{near_each_other}");
    }

    #[test]
    fn pocket_draws_one_deep_nwell_and_every_pin() {
        let pocket = two_pockets(BODY_SPACE, BODY_TO_WELL);
        let mut cell = Cell::new("pocket");
        pocket.draw(&mut cell);
        assert_eq!(cell.shapes_on(Layer::Dnwell).count(), 1);
        assert_eq!(cell.shapes_on(Layer::Tap).count(), 12);
        let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["vdd", "sa", "sb"]);
        let bbox = pocket.bbox();
        assert_eq!(cell.pins[0].rect.y1, bbox.y1);
        assert!(cell.pins[1..].iter().all(|p| p.rect.y0 == bbox.y0));
        assert_eq!(cell.bbox(), Some(bbox));
    }

    #[test]
    fn isolation_ring_leaves_the_nwell_to_its_pocket() {
        let cell = ring(RingKind::Isolation);
        assert!(cell.shapes_on(Layer::Nwell).next().is_none());
        assert_eq!(cell.shapes_on(Layer::Nsdm).count(), 4);
        assert_eq!(cell.pins[0].use_, PinUse::Power);
    }
}
