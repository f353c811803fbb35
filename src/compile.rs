//! Build every cell of a description

use crate::describe::{CellDescription, Description};
use crate::leaf::Leaf;
use crate::lef;
use crate::primitives::{self, Built};
use std::collections::BTreeMap;
use std::path::Path;

/// Every view of a cell stays below this size (review finding 9)
pub const VIEW_LIMIT: usize = 50_000;

/// What was written for one cell
pub struct Report {
    pub cell: String,
    pub width_um: f64,
    pub height_um: f64,
}

/// One file of a cell, its folder and its bytes
pub struct View {
    pub folder: &'static str,
    pub file: String,
    pub bytes: Vec<u8>,
}

/// Encode a built cell's views, refusing any that reaches the size limit
pub fn views(cell: &CellDescription, built: Built) -> Result<Vec<View>, String> {
    let abstract_view = lef::abstract_of(&cell.name, &cell.ports, built.library.structs(), built.extent)?;
    let views = vec![
        View { folder: "gds", file: format!("{}.gds", cell.name), bytes: built.library.encode()? },
        View { folder: "spice", file: format!("{}.spice", cell.name), bytes: built.netlist.into_bytes() },
        View { folder: "lef", file: format!("{}.lef", cell.name), bytes: lef::encode(abstract_view)? },
    ];
    let oversized: Vec<String> = views
        .iter()
        .filter(|view| view.bytes.len() >= VIEW_LIMIT)
        .map(|view| format!("the {} view {} would be {} bytes", view.folder, view.file, view.bytes.len()))
        .collect();
    if !oversized.is_empty() {
        return Err(format!("cell {}: {}, at or over the limit of {VIEW_LIMIT} bytes", cell.name, oversized.join(" and ")));
    }
    Ok(views)
}

/// Build each described cell, or only one, into OUT/gds, OUT/spice and OUT/lef
pub fn run(description: &Path, leaves: &Path, out: &Path, only: Option<&str>) -> Result<Vec<Report>, String> {
    let parsed = Description::load(description)?;
    let source = description.display().to_string();
    let chosen: Vec<&CellDescription> = parsed.cells.iter().filter(|c| only.is_none_or(|name| c.name == name)).collect();
    if let (Some(name), true) = (only, chosen.is_empty()) {
        return Err(format!("{source}: no cell {name}"));
    }

    // Read the leaves of the chosen cells, each once
    let mut loaded: BTreeMap<String, Leaf> = BTreeMap::new();
    for cell in &chosen {
        if !loaded.contains_key(&cell.leaf) {
            let leaf = Leaf::load(leaves, &cell.leaf).map_err(|e| format!("cell {}: {e}", cell.name))?;
            loaded.insert(cell.leaf.clone(), leaf);
        }
    }

    // Draw every chosen cell before writing any
    let mut drawn = Vec::new();
    for cell in &chosen {
        let built = primitives::build(cell, &loaded[&cell.leaf], &source)?;
        let report = Report {
            cell: cell.name.clone(),
            width_um: built.extent.width() as f64 / 1000.0,
            height_um: built.extent.height() as f64 / 1000.0,
        };
        drawn.push((report, views(cell, built)?));
    }

    // Write the views
    let mut reports = Vec::new();
    for (report, views) in drawn {
        for view in views {
            let dir = out.join(view.folder);
            std::fs::create_dir_all(&dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
            let path = dir.join(&view.file);
            std::fs::write(&path, &view.bytes).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        }
        reports.push(report);
    }
    Ok(reports)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair(name: &str, ratio: [u32; 2], rows: u32) -> CellDescription {
        let text = format!(
            "kit = \"ihp-sg13g2\"\n[[cell]]\nname = \"{name}\"\nprimitive = \"hbt_pair\"\nleaf = \"npn13G2_nx1\"\n\
             ratio = [{}, {}]\nrows = {rows}\nports = [\"CA\", \"BA\", \"CB\", \"BB\", \"E\", \"VSS\"]\nrings = [\"guard_ring\"]\n",
            ratio[0], ratio[1]
        );
        Description::parse(&text).unwrap().cells.remove(0)
    }

    #[test]
    fn views_of_a_matrix_size_fit() {
        let leaf = Leaf::from_pin_table(crate::leaf::NPN_PIN_TABLE).unwrap().with_drawn_terminals();
        let cell = pair("hbt_pair_4x4", [4, 4], 2);
        let views = views(&cell, primitives::build(&cell, &leaf, "test").unwrap()).unwrap();
        let names: Vec<&str> = views.iter().map(|v| v.file.as_str()).collect();
        assert_eq!(names, ["hbt_pair_4x4.gds", "hbt_pair_4x4.spice", "hbt_pair_4x4.lef"]);
        assert!(views.iter().all(|v| v.bytes.len() < VIEW_LIMIT));
    }

    #[test]
    fn oversized_view_is_refused_with_its_size() {
        let leaf = Leaf::from_pin_table(crate::leaf::NPN_PIN_TABLE).unwrap().with_drawn_terminals();
        let cell = pair("huge", [2000, 2000], 40);
        let err = match views(&cell, primitives::build(&cell, &leaf, "test").unwrap()) {
            Ok(_) => panic!("a pair of 4,000 units fits"),
            Err(err) => err,
        };
        println!("compile: {err}");
        assert!(err.starts_with("cell huge: the "), "{err}");
        assert!(err.contains(" bytes, at or over the limit of 50000 bytes"), "{err}");
    }
}
