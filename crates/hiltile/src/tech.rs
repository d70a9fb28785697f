//! sky130A layers and the rule values the generators draw to, by the rule names of the
//! kit's KLayout deck and Magic's tech file.

use crate::geom::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Dnwell,
    Diff,
    Tap,
    Nsdm,
    Psdm,
    Poly,
    /// poly resistor id over a resistor's body
    PolyRes,
    /// high-sheet poly implant over a resistor
    Rpm,
    Npc,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    /// MIM capacitor top plate over met3
    Capm,
}

/// What a GDS shape on a layer stands for.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

impl Layer {
    pub fn gds(self, purpose: Purpose) -> (i16, i16) {
        let (layer, drawing) = match self {
            Layer::Nwell => (64, 20),
            Layer::Dnwell => (64, 18),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Poly => (66, 20),
            Layer::PolyRes => (66, 13),
            Layer::Rpm => (86, 20),
            Layer::Npc => (95, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Capm => (89, 44),
        };
        match purpose {
            Purpose::Drawing => (layer, drawing),
            Purpose::Pin => (layer, 16),
            Purpose::Label => (layer, 5),
        }
    }

    /// Name in the kit's technology LEF, for routing layers.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            Layer::Met5 => Some("met5"),
            _ => None,
        }
    }
}

// Wells and diffusion
pub const DIFF_SPACE: Nm = 270; // difftap.3
pub const NWELL_ENC_NTAP: Nm = 180; // difftap.10
pub const IMPLANT_ENC_DIFF: Nm = 125; // nsd.5a, psd.5a
pub const NDIFF_NWELL_SPACE: Nm = 340; // difftap.9
pub const PTAP_NWELL_SPACE: Nm = 130; // difftap.11
pub const NWELL_WIDTH: Nm = 840; // nwell.1

// Deep n-well
pub const DNWELL_WIDTH: Nm = 3000; // dnwell.2
pub const DNWELL_SPACE: Nm = 6300; // dnwell.3
pub const NWELL_ENC_DNWELL: Nm = 400; // nwell.5a, outside the deep n-well's edge
pub const NWELL_INSIDE_DNWELL: Nm = 1030; // nwell.5a (KLayout nwell.6), inside the edge

// Poly
pub const POLY_SPACE: Nm = 210; // poly.2
pub const POLY_DIFF_SPACE: Nm = 75; // poly.4
pub const DIFF_EXT_GATE: Nm = 250; // poly.7
pub const POLY_ENDCAP: Nm = 130; // poly.8

// Local interconnect contact
pub const LICON: Nm = 170; // licon.1
pub const LICON_SPACE: Nm = 170; // licon.2
pub const DIFF_ENC_LICON: Nm = 60; // licon.5c (licon.5a asks 40 on the other sides)
pub const TAP_ENC_LICON: Nm = 120; // licon.7, in one direction
pub const POLY_ENC_LICON: Nm = 50; // licon.8
pub const POLY_ENC_LICON_DIR: Nm = 80; // licon.8a, in one direction
pub const LICON_GATE_SPACE: Nm = 55; // licon.11
pub const POLY_LICON_DIFF_SPACE: Nm = 190; // licon.14
pub const POLY_LICON_PDIFF_SPACE: Nm = 235; // licon.9 + psdm.5a, Magic only
pub const NPC_ENC_POLY_LICON: Nm = 100; // licon.15
pub const NPC_DIFF_LICON_SPACE: Nm = 90; // licon.4
pub const NPC_WIDTH: Nm = 270; // npc.1

// Local interconnect
pub const LI_WIDTH: Nm = 170; // li.1
pub const LI_SPACE: Nm = 170; // li.3
pub const LI_ENC_LICON_DIR: Nm = 80; // li.5, on one pair of opposite sides

// Metal 1 and its contact
pub const MCON: Nm = 170; // ct.1
pub const MCON_SPACE: Nm = 190; // ct.2
pub const M1_WIDTH: Nm = 140; // m1.1
pub const M1_SPACE: Nm = 140; // m1.2
pub const M1_ENC_MCON: Nm = 30; // m1.4
pub const M1_ENC_MCON_DIR: Nm = 60; // m1.5, in one direction
pub const M1_MIN_AREA: Nm = 83_000; // m1.6, nm2

// Via 1 and metal 2
pub const VIA1: Nm = 150; // via.1a
pub const M1_ENC_VIA1: Nm = 55; // via.4a
pub const M1_ENC_VIA1_DIR: Nm = 85; // via.5a, in one direction
pub const M2_WIDTH: Nm = 140; // m2.1
pub const M2_SPACE: Nm = 140; // m2.2
pub const M2_ENC_VIA1: Nm = 55; // m2.4
pub const M2_ENC_VIA1_DIR: Nm = 85; // m2.5, in one direction
pub const VIA1_SPACE: Nm = 170; // via.2

// High-sheet poly resistor
pub const RES_UNIT_W: Nm = 350; // P+ poly.1a, the 0p35 device's width
pub const RES_SPACE: Nm = 480; // poly.9, to poly, diffusion or tap
pub const RES_HEAD: Nm = 2160; // licon.1c + li.5, Magic's xpc past the body
pub const RES_ID_INTO_HEAD: Nm = 80; // Magic's poly_rs reaches this far into each xpc
pub const RES_DRAWN_MIN_L: Nm = 510; // P+ poly.1a, as Magic sees the body 160 short
pub const RES_LICON_W: Nm = 190; // licon.1b
pub const RES_LICON_L: Nm = 2000; // licon.1c
pub const RPM_WIDTH: Nm = 1270; // rpm.1a
pub const RPM_ENC_RES: Nm = 200; // rpm.3
pub const PSDM_ENC_RES: Nm = 110; // rpm.4
pub const NPC_ENC_RES: Nm = 95; // rpm.5

// Via 3, metal 3 and metal 4
pub const VIA3: Nm = 200; // via3.1
pub const VIA3_SPACE: Nm = 200; // via3.2
pub const M3_ENC_VIA3: Nm = 60; // via3.4
pub const M3_ENC_VIA3_DIR: Nm = 90; // via3.5, on two adjacent sides
pub const M4_ENC_VIA3: Nm = 65; // m4.3
pub const M3_WIDTH: Nm = 300; // m3.1
pub const M3_WIDE_SPACE: Nm = 400; // m3.3d, beside metal over 3 um wide
pub const M4_WIDTH: Nm = 300; // m4.1
pub const M4_WIDE_SPACE: Nm = 400; // m4.5ab, beside metal over 3 um wide

// Via 4 and metal 5
pub const VIA4: Nm = 800; // via4.1_a
pub const VIA4_SPACE: Nm = 800; // via4.2
pub const M4_ENC_VIA4: Nm = 190; // via4.4
pub const M5_ENC_VIA4: Nm = 310; // m5.3
pub const M5_WIDTH: Nm = 1600; // m5.1
pub const M5_SPACE: Nm = 1600; // m5.2

// MIM capacitor
pub const CAPM_WIDTH: Nm = 1000; // capm.1
pub const CAPM_SPACE: Nm = 840; // capm.2a
pub const CAPM_PLATE_SPACE: Nm = 1200; // capm.2b, between bottom plates
pub const M3_ENC_CAPM: Nm = 140; // capm.3
pub const CAPM_ENC_VIA3: Nm = 140; // capm.4
pub const CAPM_VIA3_SPACE: Nm = 140; // capm.5
pub const CAPM_M3_SPACE: Nm = 1340; // capm.11, Magic's value to unrelated met3 (KLayout asks 0.5)

/// Vertical met2 routing pitch of the tiler; pins sit on it.
pub const MET2_PITCH: Nm = 460;

/// Width and length bounds of the 1.8 V devices' model bins in the combined library
/// (nshort_model and pshort_model, 48 bins each, no holes between). Under the kit's ngspice
/// start-up file, which signoff uses, a bin's upper edge is exclusive, so the upper bounds
/// sit one grid step below 1010 and 20.2 um; sizing/mos_bins.sh reads these four and probes
/// each with ngspice.
///
/// With that start-up file ngspice picks a bin by the finger width. The width bound is also
/// held for each netlisted device's total width, which is stricter than the kit.
pub const MOS_MIN_W: Nm = 420;
pub const MOS_MAX_W: Nm = 1_009_995;
pub const MOS_MIN_L: Nm = 150;
pub const MOS_MAX_L: Nm = 20_195;

/// High-sheet p+ poly resistor of 0.35 um width, the resistor arrays' unit.
pub const RES_UNIT_MODEL: &str = "sky130_fd_pr__res_high_po_0p35";

/// Shortest body of that resistor: lmin of sky130_fd_pr__res_high_po_0p35 in the kit's
/// Magic device generator (libs.tech/magic/sky130A.tcl). The model itself takes any length.
pub const RES_MIN_L: Nm = 500;

/// MIM capacitor between met3 and capm, the capacitor arrays' unit.
pub const MIM_UNIT_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Kit devices that the generators can draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    pub fn from_name(name: &str) -> Option<MosKind> {
        match name {
            "nfet_01v8" | "sky130_fd_pr__nfet_01v8" => Some(MosKind::Nfet),
            "pfet_01v8" | "sky130_fd_pr__pfet_01v8" => Some(MosKind::Pfet),
            _ => None,
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// Source and drain implant.
    pub fn implant(self) -> Layer {
        match self {
            MosKind::Nfet => Layer::Nsdm,
            MosKind::Pfet => Layer::Psdm,
        }
    }
}

/// The only kit this library draws for.
pub const KIT: &str = "sky130A";
