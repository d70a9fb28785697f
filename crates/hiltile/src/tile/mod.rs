//! The tiler: places a schematic's instances by the floorplan and routes every net.

pub mod block;
pub mod floorplan;
pub mod route;
pub mod spice;

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::design::{Design, Output};
use block::{Block, Inputs};
use floorplan::Floorplan;
use spice::Schematic;

/// The block of a design folder that holds floorplan.toml, with its GDS and LEF and the
/// build's report; None for a folder of cells only.
pub fn build_block(design_dir: &Path, design: &Design) -> Result<Option<(Vec<Output>, Vec<String>)>, String> {
    let plan_path = design_dir.join("floorplan.toml");
    if !plan_path.exists() {
        return Ok(None);
    }
    let plan = Floorplan::load(&plan_path).map_err(|e| e.to_string())?;
    let schematic = Schematic::load(&design_dir.join(format!("{}.spice", plan.top))).map_err(|e| e.to_string())?;

    let mut cells: HashMap<String, Cell> = HashMap::new();
    for prim in &design.cells {
        if let Some(Ok(cell)) = prim.draw() {
            cells.insert(prim.name().to_string(), cell);
        }
    }
    let block = Block::build(&Inputs { schematic: &schematic, floorplan: &plan, cells: &cells }).map_err(|e| e.to_string())?;
    let gds = block.gds_bytes(&cells)?;
    let lef = block.lef_text(&plan.file)?;
    let outputs = vec![
        Output { path: PathBuf::from(format!("gds/{}.gds", block.name)), bytes: gds, note: None },
        Output { path: PathBuf::from(format!("lef/{}.lef", block.name)), bytes: lef.into_bytes(), note: None },
    ];
    Ok(Some((outputs, block.report())))
}
