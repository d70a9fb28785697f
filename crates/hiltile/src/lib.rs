//! hiltile draws SKY130 analog layout primitives and emits a matching SPICE subcircuit,
//! GDS and LEF for each.

pub mod cell;
pub mod design;
pub mod device;
pub mod export;
pub mod geom;
pub mod netlist;
pub mod prim;
pub mod tech;
pub mod tile;
