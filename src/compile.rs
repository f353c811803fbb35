//! Build every cell of a description

use crate::describe::Description;
use crate::leaf::Leaf;
use crate::primitives;
use std::collections::BTreeMap;
use std::path::Path;

/// What was written for one cell
pub struct Report {
    pub cell: String,
    pub width_um: f64,
    pub height_um: f64,
}

/// Build each described cell into OUT/gds and OUT/spice
pub fn run(description: &Path, leaves: &Path, out: &Path, only: Option<&str>) -> Result<Vec<Report>, String> {
    let parsed = Description::load(description)?;
    let source = description.display().to_string();
    if let Some(name) = only {
        if !parsed.cells.iter().any(|c| c.name == name) {
            return Err(format!("{source}: no cell {name}"));
        }
    }

    // Read each leaf once
    let mut loaded: BTreeMap<String, Leaf> = BTreeMap::new();
    for cell in &parsed.cells {
        if !loaded.contains_key(&cell.leaf) {
            let leaf = Leaf::load(leaves, &cell.leaf).map_err(|e| format!("cell {}: {e}", cell.name))?;
            loaded.insert(cell.leaf.clone(), leaf);
        }
    }

    // Draw and write each cell
    let gds_dir = out.join("gds");
    let spice_dir = out.join("spice");
    for dir in [&gds_dir, &spice_dir] {
        std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    }
    let mut reports = Vec::new();
    for cell in parsed.cells.iter().filter(|c| only.is_none_or(|name| c.name == name)) {
        let built = primitives::build(cell, &loaded[&cell.leaf], &source)?;
        built.library.write(&gds_dir.join(format!("{}.gds", cell.name)))?;
        let spice = spice_dir.join(format!("{}.spice", cell.name));
        std::fs::write(&spice, built.netlist).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
        reports.push(Report {
            cell: cell.name.clone(),
            width_um: built.extent.width() as f64 / 1000.0,
            height_um: built.extent.height() as f64 / 1000.0,
        });
    }
    Ok(reports)
}
