//! MOS finger strip: one row of gate fingers over diffusion.

use crate::cell::Cell;
use crate::device::contact;
use crate::geom::{ceil_to, cut_row, floor_to, Nm, Rect, GRID};
use crate::tech::*;

/// Space from a diffusion contact to the gate; licon.11 asks 55.
const GATE_TO_LICON: Nm = 80;

/// Distance from the diffusion edge to the poly contact of the gate head. It keeps
/// licon.14, the Magic rule licon.9 + psdm.5a, and npc's 90 from the diffusion contacts.
const HEAD_GAP: Nm = 300;

/// Bottom of the via1 landing of a source or drain column, above the diffusion.
const LANDING_GAP: Nm = 200;

// the generator's spacings against the kit's rules
const _: () = {
    assert!(GATE_TO_LICON >= LICON_GATE_SPACE);
    assert!(contact_side() >= DIFF_EXT_GATE);
    assert!(HEAD_GAP >= POLY_LICON_DIFF_SPACE && HEAD_GAP >= POLY_LICON_PDIFF_SPACE);
    assert!(HEAD_GAP - POLY_ENC_LICON_DIR >= POLY_DIFF_SPACE);
    assert!(HEAD_GAP - NPC_ENC_POLY_LICON + DIFF_ENC_LICON >= NPC_DIFF_LICON_SPACE);
    assert!(LICON + 2 * NPC_ENC_POLY_LICON >= NPC_WIDTH);
    assert!(slot_pitch(MOS_MIN_L) - (LICON + 2 * POLY_ENC_LICON) >= POLY_SPACE);
    assert!(LICON >= LI_WIDTH && MOS_MIN_L + 2 * GATE_TO_LICON >= LI_SPACE);
    assert!(contact::VIA1_WIRE_HALF - MCON / 2 >= M1_ENC_MCON);
    assert!(2 * contact::VIA1_WIRE_HALF >= M1_WIDTH && 2 * contact::VIA1_WIRE_HALF >= M2_WIDTH);
};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminals {
    pub d: String,
    pub g: String,
    pub s: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    /// A finger of the named group (A, B, ...).
    Finger { group: char, nets: Terminals },
    /// A dummy: gate, source and drain on the tie net.
    Dummy,
}

/// Which terminal faces left.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Facing {
    SourceLeft,
    DrainLeft,
}

#[derive(Clone, Debug)]
pub struct GateTap {
    pub slot: usize,
    pub net: String,
    pub x: Nm,
    /// Bottom of the li1 pad over the poly contact; the caller extends it down.
    pub li_bottom: Nm,
    pub li_half: Nm,
}

#[derive(Clone, Debug)]
pub struct ColumnTap {
    pub slot: usize,
    pub net: String,
    pub x: Nm,
    /// Centre of the via1 on top of the column's met1.
    pub via_y: Nm,
}

#[derive(Clone, Debug)]
pub struct FingerPlace {
    pub slot: usize,
    pub group: Option<char>,
    pub gate: Rect,
    pub facing: Facing,
}

/// A drawn row with the places the caller connects to.
#[derive(Clone, Debug)]
pub struct MosRow {
    pub cell: Cell,
    pub pitch: Nm,
    pub width: Nm,
    pub gates: Vec<GateTap>,
    pub columns: Vec<ColumnTap>,
    pub fingers: Vec<FingerPlace>,
    /// Lowest and highest y of the drawn row.
    pub bottom: Nm,
    pub top: Nm,
    /// Diffusion breaks, as the slot index left of each break.
    pub breaks: Vec<usize>,
}

/// Width of one finger's diffusion from its gate edge to its outer edge.
pub const fn contact_side() -> Nm {
    GATE_TO_LICON + LICON + DIFF_ENC_LICON
}

/// Centre of a gate's poly contact. A length that is an odd number of grid steps puts the
/// gate's middle half a step off the grid, so the head moves half a step outward: west in
/// the row's west half and east in its east half, which keeps a row's heads mirror images.
fn head_centre(gate_x0: Nm, l: Nm, west_half: bool) -> Nm {
    let middle = gate_x0 + l / 2;
    if west_half {
        floor_to(middle, GRID)
    } else {
        ceil_to(middle, GRID)
    }
}

/// Slot pitch for gate length `l`. Every finger gets a full slot whether or not its
/// diffusion is shared, so a pattern's grid positions stay its geometric positions.
pub const fn slot_pitch(l: Nm) -> Nm {
    l + 2 * contact_side() + DIFF_SPACE
}

fn terminals_of(slot: &Slot, facing: Facing, tie: &str) -> (String, String) {
    match slot {
        Slot::Dummy => (tie.to_string(), tie.to_string()),
        Slot::Finger { nets, .. } => match facing {
            Facing::SourceLeft => (nets.s.clone(), nets.d.clone()),
            Facing::DrainLeft => (nets.d.clone(), nets.s.clone()),
        },
    }
}

/// Chooses each finger's facing so that the most neighbours share diffusion. Among
/// equal choices it keeps the source on the left, earliest slot first.
pub fn choose_facing(slots: &[Slot], tie: &str) -> Vec<Facing> {
    let options = |slot: &Slot| -> &'static [Facing] {
        match slot {
            Slot::Dummy => &[Facing::SourceLeft],
            Slot::Finger { .. } => &[Facing::SourceLeft, Facing::DrainLeft],
        }
    };
    let gain = |i: usize, a: Facing, b: Facing| -> usize {
        let (_, right) = terminals_of(&slots[i], a, tie);
        let (left, _) = terminals_of(&slots[i + 1], b, tie);
        usize::from(left == right)
    };
    let n = slots.len();

    // best[i][k]: most shared junctions from slot i to the end with option k at slot i
    let mut best: Vec<Vec<usize>> = vec![Vec::new(); n];
    for i in (0..n).rev() {
        best[i] = options(&slots[i])
            .iter()
            .map(|&here| {
                if i + 1 == n {
                    return 0;
                }
                options(&slots[i + 1])
                    .iter()
                    .enumerate()
                    .map(|(k, &next)| best[i + 1][k] + gain(i, here, next))
                    .max()
                    .unwrap_or(0)
            })
            .collect();
    }

    // walk forward, taking the first option that keeps the optimum
    let mut chosen: Vec<(usize, Facing)> = Vec::with_capacity(n);
    for i in 0..n {
        let here = options(&slots[i]);
        let pick = match chosen.last() {
            None => {
                let top = best[0].iter().copied().max().unwrap_or(0);
                (0..here.len()).find(|&k| best[0][k] == top).unwrap_or(0)
            }
            Some(&(prev_k, prev)) => (0..here.len())
                .find(|&k| best[i][k] + gain(i - 1, prev, here[k]) == best[i - 1][prev_k])
                .unwrap_or(0),
        };
        chosen.push((pick, here[pick]));
    }
    chosen.into_iter().map(|(_, facing)| facing).collect()
}

/// Draws a row of `slots` with finger width `w` and gate length `l`, with the
/// diffusion from y = 0 to y = w and slot 0 starting at x = 0. Gate heads sit below the
/// diffusion and each source and drain column ends in a via1 above it. Dummies belong
/// to the tie net.
pub fn draw_row(kind: MosKind, w: Nm, l: Nm, slots: &[Slot], tie: &str) -> MosRow {
    let pitch = slot_pitch(l);
    let facing = choose_facing(slots, tie);
    let mut cell = Cell::new("row");

    // facing terminals and shared junctions
    let nets: Vec<(String, String)> = slots
        .iter()
        .zip(&facing)
        .map(|(slot, &f)| terminals_of(slot, f, tie))
        .collect();
    let shared: Vec<bool> = (0..slots.len().saturating_sub(1))
        .map(|i| nets[i].1 == nets[i + 1].0)
        .collect();

    let breaks = draw_diffusion(&mut cell, kind, w, pitch, &shared, slots.len());
    let (gates, fingers) = draw_gates(&mut cell, w, l, slots, &facing, tie);
    let columns = draw_columns(&mut cell, w, l, &nets);

    let bbox = cell.bbox().unwrap_or_default();
    MosRow {
        cell,
        pitch,
        width: slots.len() as Nm * pitch,
        gates,
        columns,
        fingers,
        bottom: bbox.y0,
        top: bbox.y1,
        breaks,
    }
}

/// Diffusion, one rectangle per run of joined fingers, under one implant; returns the
/// slot left of each break.
fn draw_diffusion(cell: &mut Cell, kind: MosKind, w: Nm, pitch: Nm, shared: &[bool], count: usize) -> Vec<usize> {
    let half_space = DIFF_SPACE / 2;
    let mut breaks = Vec::new();
    let mut run_start = 0;
    for i in 0..count {
        let last = i + 1 == count || !shared[i];
        if last {
            let x0 = run_start as Nm * pitch + half_space;
            let x1 = (i as Nm + 1) * pitch - (DIFF_SPACE - half_space);
            cell.add(Layer::Diff, Rect::new(x0, 0, x1, w));
            if i + 1 < count {
                breaks.push(i);
            }
            run_start = i + 1;
        }
    }
    let implant_box = Rect::new(half_space, 0, count as Nm * pitch - half_space, w).expand(IMPLANT_ENC_DIFF);
    cell.add(kind.implant(), implant_box);
    breaks
}

/// Gates with their heads below the diffusion; neighbouring gates of one net are joined on
/// poly and li1, and one NPC covers every head.
fn draw_gates(cell: &mut Cell, w: Nm, l: Nm, slots: &[Slot], facing: &[Facing], tie: &str) -> (Vec<GateTap>, Vec<FingerPlace>) {
    let pitch = slot_pitch(l);
    let half_space = DIFF_SPACE / 2;
    let side = contact_side();
    let licon_y1 = -HEAD_GAP;
    let licon_y0 = licon_y1 - LICON;
    let head = Rect::new(0, licon_y0 - POLY_ENC_LICON_DIR, 0, licon_y1 + POLY_ENC_LICON_DIR);
    let head_width = l.max(LICON + 2 * POLY_ENC_LICON);
    let mut gates = Vec::new();
    let mut fingers = Vec::new();
    let mut head_x = Vec::new();
    for (i, slot) in slots.iter().enumerate() {
        let gate_x0 = i as Nm * pitch + half_space + side;
        let gate = Rect::new(gate_x0, 0, gate_x0 + l, w);
        let centre = head_centre(gate_x0, l, 2 * i + 1 < slots.len());
        cell.add(Layer::Poly, Rect::new(gate_x0, head.y0, gate_x0 + l, w + POLY_ENDCAP));
        if head_width > l {
            cell.add(Layer::Poly, Rect::new(centre - head_width / 2, head.y0, centre + head_width / 2, head.y1));
        }
        let cut = contact::licon(centre, (licon_y0 + licon_y1) / 2);
        cell.add(Layer::Licon, cut);
        cell.add(Layer::Li, Rect::new(cut.x0, head.y0, cut.x1, head.y1));
        head_x.push(centre);
        let gate_net = match slot {
            Slot::Dummy => tie.to_string(),
            Slot::Finger { nets, .. } => nets.g.clone(),
        };
        gates.push(GateTap {
            slot: i,
            net: gate_net,
            x: centre,
            li_bottom: head.y0,
            li_half: LICON / 2,
        });
        fingers.push(FingerPlace {
            slot: i,
            group: match slot {
                Slot::Dummy => None,
                Slot::Finger { group, .. } => Some(*group),
            },
            gate,
            facing: facing[i],
        });
    }

    // neighbouring gates of one net joined on poly and li1
    for i in 0..slots.len().saturating_sub(1) {
        if gates[i].net == gates[i + 1].net {
            let x0 = head_x[i];
            let x1 = head_x[i + 1];
            cell.add(Layer::Poly, Rect::new(x0, head.y0, x1, head.y1));
            cell.add(Layer::Li, Rect::new(x0, head.y0, x1, head.y1));
        }
    }
    if let (Some(first), Some(last)) = (head_x.first(), head_x.last()) {
        cell.add(
            Layer::Npc,
            Rect::new(
                first - LICON / 2 - NPC_ENC_POLY_LICON,
                licon_y0 - NPC_ENC_POLY_LICON,
                last + LICON / 2 + NPC_ENC_POLY_LICON,
                licon_y1 + NPC_ENC_POLY_LICON,
            ),
        );
    }
    (gates, fingers)
}

/// Source and drain columns: licons, li1, mcons and met1 up to a via1 above the diffusion.
fn draw_columns(cell: &mut Cell, w: Nm, l: Nm, nets: &[(String, String)]) -> Vec<ColumnTap> {
    let pitch = slot_pitch(l);
    let half_space = DIFF_SPACE / 2;
    let side = contact_side();
    let licon_ys = cut_row(0, w, LICON, LICON + LICON_SPACE, DIFF_ENC_LICON);
    let li_y0 = licon_ys[0] - LI_ENC_LICON_DIR;
    let li_y1 = licon_ys[licon_ys.len() - 1] + LICON + LI_ENC_LICON_DIR;
    let mcon_ys = cut_row(li_y0, li_y1 - li_y0, MCON, MCON + MCON_SPACE, 0);
    let via_y = w + LANDING_GAP + VIA1 / 2;
    let mut columns = Vec::new();
    for (i, (left, right)) in nets.iter().enumerate() {
        let gate_x0 = i as Nm * pitch + half_space + side;
        let left_x = gate_x0 - GATE_TO_LICON - LICON / 2;
        let right_x = gate_x0 + l + GATE_TO_LICON + LICON / 2;
        for (x, net) in [(left_x, left), (right_x, right)] {
            for &y in &licon_ys {
                cell.add(Layer::Licon, Rect::new(x - LICON / 2, y, x + LICON / 2, y + LICON));
            }
            cell.add(Layer::Li, Rect::new(x - LICON / 2, li_y0, x + LICON / 2, li_y1));
            for &y in &mcon_ys {
                cell.add(Layer::Mcon, Rect::new(x - MCON / 2, y, x + MCON / 2, y + MCON));
            }
            cell.add(
                Layer::Met1,
                Rect::new(
                    x - contact::VIA1_WIRE_HALF,
                    mcon_ys[0] - M1_ENC_MCON_DIR,
                    x + contact::VIA1_WIRE_HALF,
                    via_y + contact::VIA1_WIRE_END,
                ),
            );
            cell.add(Layer::Via1, contact::via1(x, via_y));
            columns.push(ColumnTap {
                slot: i,
                net: net.clone(),
                x,
                via_y,
            });
        }
    }
    columns
}

#[cfg(test)]
mod tests {
    use super::*;

    fn finger(group: char, d: &str, g: &str, s: &str) -> Slot {
        Slot::Finger {
            group,
            nets: Terminals {
                d: d.into(),
                g: g.into(),
                s: s.into(),
            },
        }
    }

    fn pair_row(pattern: &str, source: &str) -> Vec<Slot> {
        pattern
            .chars()
            .map(|c| match c {
                'A' => finger('A', "da", "ga", source),
                'B' => finger('B', "db", "gb", source),
                _ => Slot::Dummy,
            })
            .collect()
    }

    #[test]
    fn breaks_between_unshared_neighbours() {
        // tail source off the tie net: D|A and A|D break, A|B, B|B and B|A share
        let row = draw_row(MosKind::Nfet, 2000, 1000, &pair_row("DABBAD", "s"), "vss");
        assert_eq!(row.breaks, vec![0, 4]);
        let diffs: Vec<_> = row.cell.shapes_on(Layer::Diff).collect();
        assert_eq!(diffs.len(), 3);
        for pair in diffs.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= DIFF_SPACE);
        }
    }

    /// Every junction is broken exactly where its facing terminals differ.
    fn assert_breaks_follow_nets(row: &MosRow) {
        for i in 0..row.fingers.len() - 1 {
            let right_of_left = &row.columns[2 * i + 1];
            let left_of_right = &row.columns[2 * i + 2];
            let differ = right_of_left.net != left_of_right.net;
            assert_eq!(differ, row.breaks.contains(&i), "junction after slot {i}");
        }
    }

    #[test]
    fn dummy_shares_only_with_tie_net() {
        // sources on the tie net: a dummy may share with a source
        let row = draw_row(MosKind::Pfet, 2000, 1000, &pair_row("DABBAD", "vdd"), "vdd");
        assert_breaks_follow_nets(&row);
        assert!(!row.breaks.contains(&0), "the west dummy could share the vdd source");
    }

    #[test]
    fn every_shared_junction_is_one_net() {
        for source in ["s", "vss"] {
            let row = draw_row(MosKind::Nfet, 2000, 1000, &pair_row("DBAABD", source), "vss");
            assert_breaks_follow_nets(&row);
        }
    }

    #[test]
    fn uniform_slot_pitch() {
        let row = draw_row(MosKind::Nfet, 2000, 1000, &pair_row("DABBAD", "s"), "vss");
        let xs: Vec<Nm> = row.fingers.iter().map(|f| f.gate.x0).collect();
        for pair in xs.windows(2) {
            assert_eq!(pair[1] - pair[0], row.pitch);
        }
    }

    #[test]
    fn odd_lengths_keep_heads_on_the_grid_and_mirrored() {
        for l in [155, 265, 275, 1155, 3465, 20195] {
            let row = draw_row(MosKind::Pfet, 3820, l, &pair_row("DABBAABBAD", "s"), "vdd");
            for shape in &row.cell.shapes {
                assert!(shape.rect.on_grid(crate::geom::GRID), "l {l}: {:?} {}", shape.layer, shape.rect);
            }
            let n = row.gates.len();
            for i in 0..n {
                assert_eq!(row.gates[i].x + row.gates[n - 1 - i].x, row.width, "l {l}: heads {i} and {}", n - 1 - i);
            }
        }
    }

    #[test]
    fn shifted_heads_keep_their_poly_enclosure() {
        // 275 is the narrowest odd length that carries its contact without a wider pad
        for l in [155, 275, 285] {
            let row = draw_row(MosKind::Nfet, 1000, l, &pair_row("DABBAD", "s"), "vss");
            let poly: Vec<Rect> = row.cell.shapes_on(Layer::Poly).copied().collect();
            for cut in row.cell.shapes_on(Layer::Licon).filter(|c| c.y1 < 0) {
                let needed = Rect::new(
                    cut.x0 - POLY_ENC_LICON,
                    cut.y0 - POLY_ENC_LICON_DIR,
                    cut.x1 + POLY_ENC_LICON,
                    cut.y1 + POLY_ENC_LICON_DIR,
                );
                assert!(poly.iter().any(|p| p.contains(&needed)), "l {l}: head contact {cut}");
            }
        }
    }

    #[test]
    fn facing_of_the_guide_example() {
        let row = draw_row(MosKind::Nfet, 2000, 1000, &pair_row("DABBAD", "s"), "vss");
        let nets: Vec<&str> = row.columns.iter().map(|c| c.net.as_str()).collect();
        assert_eq!(nets, vec!["vss", "vss", "da", "s", "s", "db", "db", "s", "s", "da", "vss", "vss"]);
    }
}
