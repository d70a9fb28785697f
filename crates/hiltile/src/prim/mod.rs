//! Primitives: one function from a parameter struct to a cell and its subcircuit.

pub mod guard_ring;
pub mod inverter;
pub mod matched;
pub mod mim;
pub mod mirror;
pub mod pair;
pub mod quad;
pub mod resistor_array;
pub mod switch;

use crate::cell::Cell;
use crate::netlist::Subckt;

/// One cell of a design, of any kind.
#[derive(Clone, Debug, PartialEq)]
pub enum Prim {
    Pair(pair::PairParams),
    Quad(quad::QuadParams),
    Mirror(mirror::MirrorParams),
    Switch(switch::SwitchParams),
    Inverter(inverter::InverterParams),
    ResistorArray(resistor_array::ResistorArrayParams),
    Mim(mim::MimParams),
}

impl Prim {
    pub fn name(&self) -> &str {
        match self {
            Prim::Pair(p) => &p.name,
            Prim::Quad(p) => &p.name,
            Prim::Mirror(p) => &p.name,
            Prim::Switch(p) => &p.name,
            Prim::Inverter(p) => &p.name,
            Prim::ResistorArray(p) => &p.name,
            Prim::Mim(p) => &p.name,
        }
    }

    pub fn subckt(&self) -> Subckt {
        match self {
            Prim::Pair(p) => p.subckt(),
            Prim::Quad(p) => p.subckt(),
            Prim::Mirror(p) => p.subckt(),
            Prim::Switch(p) => p.subckt(),
            Prim::Inverter(p) => p.subckt(),
            Prim::ResistorArray(p) => p.subckt(),
            Prim::Mim(p) => p.subckt(),
        }
    }

    /// What the build says about a drawn matched set: each group's fingers beside a
    /// diffusion break or a row end.
    pub fn edge_note(&self) -> Option<String> {
        let set = match self {
            Prim::Pair(p) => Some(p.set()),
            Prim::Mirror(p) => p.set(),
            _ => None,
        }?;
        set.edge_note().ok()
    }

    /// The drawn cell, or None for a kind or a cell without a layout (a mirror without a pattern).
    pub fn draw(&self) -> Option<Result<Cell, String>> {
        match self {
            Prim::Pair(p) => Some(p.draw().map_err(|e| e.to_string())),
            Prim::Quad(p) => Some(p.draw()),
            Prim::ResistorArray(p) => p.draw(),
            Prim::Switch(p) => p.draw(),
            Prim::Inverter(p) => p.draw(),
            Prim::Mirror(p) => p.draw().map(|drawn| drawn.map_err(|e| e.to_string())),
            Prim::Mim(p) => p.draw(),
        }
    }
}
