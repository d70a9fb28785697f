//! Devices drawn from the kit's layers.

pub mod contact;
pub mod mos;
