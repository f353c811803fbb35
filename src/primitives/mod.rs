//! Primitive generators

pub mod cap_array;
pub mod guard_ring;
pub mod hbt_mirror;
pub mod hbt_pair;
pub mod hbt_unit;
pub mod leaf_cell;
pub mod mos_mirror;
pub mod res_array;

use crate::describe::{CellDescription, Gate};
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
    if cell.gate == Gate::Split && cell.primitive != "mos_mirror" {
        return Err(format!("cell {}: gate = \"split\" is a key of mos_mirror, not of {}", cell.name, cell.primitive));
    }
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::describe::Description;

    fn pair() -> CellDescription {
        let text = "kit = \"ihp-sg13g2\"\n[[cell]]\nname = \"t\"\nprimitive = \"hbt_pair\"\nleaf = \"npn13G2_nx1\"\n\
                    ratio = [4, 4]\nrows = 2\nports = [\"CA\", \"BA\", \"CB\", \"BB\", \"E\", \"VSS\"]\nrings = [\"guard_ring\"]\n";
        Description::parse(text).unwrap().cells.remove(0)
    }

    #[test]
    fn split_gate_is_refused_on_other_primitives() {
        let leaf = Leaf::from_pin_table(crate::leaf::NPN_PIN_TABLE).unwrap().with_drawn_terminals();
        assert!(build(&pair(), &leaf, "test").is_ok());
        for primitive in ["leaf", "hbt_pair", "hbt_mirror", "res_array", "cap_array"] {
            let cell = CellDescription { primitive: primitive.to_string(), gate: Gate::Split, ..pair() };
            let err = build(&cell, &leaf, "test").err().unwrap();
            println!("primitives: {err}");
            assert_eq!(err, format!("cell t: gate = \"split\" is a key of mos_mirror, not of {primitive}"));
        }
    }
}
