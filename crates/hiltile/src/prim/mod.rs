//! Primitives: one function from a parameter struct to a cell and its subcircuit.

pub mod guard_ring;
pub mod pair;
