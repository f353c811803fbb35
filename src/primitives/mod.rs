//! Primitive generators

pub mod cap_array;
pub mod guard_ring;
pub mod hbt_mirror;
pub mod hbt_pair;
pub mod hbt_unit;
pub mod leaf_cell;
pub mod mos_mirror;
pub mod res_array;

use crate::describe::CellDescription;
use crate::geom::Rect;
use crate::layout::{Cell, Library};
use crate::plan::Orientation;
use crate::leaf::Leaf;

/// A cell drawn and netlisted
pub struct Built {
    pub library: Library,
    pub netlist: String,
    pub extent: Rect,
}

/// Draw one described cell from its leaf
pub fn build(cell: &CellDescription, leaf: &Leaf, source: &str) -> Result<Built, String> {
    match cell.primitive.as_str() {
        "leaf" => leaf_cell::build(cell, leaf, source),
        "hbt_pair" => hbt_pair::build(cell, leaf, source),
        "hbt_mirror" => hbt_mirror::build(cell, leaf, source),
        "mos_mirror" => mos_mirror::build(cell, leaf, source),
        "res_array" => res_array::build(cell, leaf, source),
        "cap_array" => cap_array::build(cell, leaf, source),
        other => Err(format!("cell {}: unknown primitive {other}", cell.name)),
    }
}

/// Copy a leaf and its one-cut cells into a library
pub fn add_leaf(library: &mut Library, leaf: &Leaf) {
    for s in &leaf.structs {
        library.add(s.clone());
    }
}

/// Check that the described ports are the primitive's nets, in any order
pub fn check_ports(cell: &CellDescription, nets: &[&str]) -> Result<(), String> {
    let mut given: Vec<&str> = cell.ports.iter().map(|p| p.as_str()).collect();
    let mut wanted = nets.to_vec();
    given.sort();
    wanted.sort();
    if given != wanted {
        return Err(format!("cell {}: ports {:?} are not the primitive's {:?}", cell.name, cell.ports, nets));
    }
    Ok(())
}

/// Wrap a primitive's devices in its guard ring, which the description must list
///
/// core is all that the ring encloses, and mesh the VSS Metal1 that the ring is tied to.
pub fn wrap(library: &mut Library, top: &mut Cell, cell: &CellDescription, core: Rect, mesh: Rect) -> Result<Rect, String> {
    if cell.rings != ["guard_ring"] {
        return Err(format!("cell {}: a primitive that holds devices lists rings = [\"guard_ring\"], not {:?}", cell.name, cell.rings));
    }
    let name = format!("{}_guard_ring", cell.name);
    let outer = guard_ring::draw(library, &name, core);
    top.place(&name, 0, 0, Orientation::R0);
    guard_ring::tie(top, mesh, core);
    Ok(outer)
}
