//! Contact and via cuts.

use crate::geom::{Nm, Rect};
use crate::tech::*;

pub fn licon(x: Nm, y: Nm) -> Rect {
    Rect::centred(x, y, LICON, LICON)
}

pub fn mcon(x: Nm, y: Nm) -> Rect {
    Rect::centred(x, y, MCON, MCON)
}

pub fn via1(x: Nm, y: Nm) -> Rect {
    Rect::centred(x, y, VIA1, VIA1)
}

// one wire width serves both metals
const _: () = assert!(M1_ENC_VIA1 >= M2_ENC_VIA1 && M1_ENC_VIA1_DIR >= M2_ENC_VIA1_DIR);

/// Half the width of a met1 or met2 wire that encloses a via1 on its long sides.
pub const VIA1_WIRE_HALF: Nm = VIA1 / 2 + M1_ENC_VIA1;

/// How far a wire must run past the centre of a via1 at its end.
pub const VIA1_WIRE_END: Nm = VIA1 / 2 + M1_ENC_VIA1_DIR;
