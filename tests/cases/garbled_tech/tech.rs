// Test input for sizing/mos_bins.sh: one bound garbled and one missing
pub const MOS_MIN_W: Nm = 420;
pub const MOS_MAX_W: Nm = ten_ten;
pub const MOS_MIN_L: Nm = 150;
