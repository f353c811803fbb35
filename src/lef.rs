//! LEF abstract of a built cell
//!
//! The macro's box is the guard ring's outer edge. Each port is a pin whose shapes are the
//! piece of metal under its label in the top cell, on the label's layer, and all other
//! metal of the cell is obstruction. The shapes come from the flattened layout, so every
//! primitive gets its abstract without code of its own.

use crate::flatten::{Label, flatten};
use crate::geom::{Layer, Rect};
use crate::region::Region;
use gds21::GdsStruct;
use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};
use std::collections::{BTreeMap, BTreeSet};

/// Database units per micrometre, one per nanometre of the layout
pub const DATABASE_MICRONS: u32 = 1000;

/// Routing layers of the kit's technology LEF by GDS layer number, bottom up
pub const METALS: [(i16, &str); 7] = [
    (8, "Metal1"),
    (10, "Metal2"),
    (30, "Metal3"),
    (50, "Metal4"),
    (67, "Metal5"),
    (126, "TopMetal1"),
    (134, "TopMetal2"),
];

/// Datatypes that hold metal, drawing and pin
const METAL_DATATYPES: [i16; 2] = [0, 2];

fn metal_name(layer: i16) -> Option<&'static str> {
    METALS.iter().find(|(number, _)| *number == layer).map(|(_, name)| *name)
}

fn is_metal(layer: Layer) -> bool {
    metal_name(layer.0).is_some() && METAL_DATATYPES.contains(&layer.1)
}

fn micrometres(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3).normalize()
}

fn point(x: i32, y: i32) -> LefPoint {
    LefPoint::new(micrometres(x), micrometres(y))
}

/// Direction and use of a port, from its name
fn role(port: &str) -> (LefPinDirection, LefPinUse) {
    match port {
        "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
        "VDD" | "WELL" => (LefPinDirection::Inout, LefPinUse::Power),
        "IN" => (LefPinDirection::Input, LefPinUse::Analog),
        "OUT" => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
        _ => (LefPinDirection::Inout, LefPinUse::Analog),
    }
}

fn geometries(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects.iter().map(|r| LefGeometry::Shape(LefShape::Rect(point(r.x0, r.y0), point(r.x1, r.y1)))).collect(),
        ..Default::default()
    }
}

/// The abstract of cell NAME, whose top cell is among structs, with its ports in order
pub fn abstract_of(name: &str, ports: &[String], structs: &[GdsStruct], extent: Rect) -> Result<LefMacro, String> {
    let flat = flatten(structs, name, &is_metal).map_err(|e| format!("cell {name}: {e}"))?;
    let regions: BTreeMap<i16, Region> = flat.shapes.iter().map(|(&layer, rects)| (layer, Region::new(rects))).collect();

    // Keep all metal inside the macro's box
    for (&layer, rects) in &flat.shapes {
        if let Some(outside) = rects.iter().find(|r| !extent.contains(r)) {
            return Err(format!(
                "cell {name}: {} at ({}, {}) to ({}, {}) um lies outside the guard ring's outer edge",
                metal_name(layer).expect("metal layer"),
                micrometres(outside.x0),
                micrometres(outside.y0),
                micrometres(outside.x1),
                micrometres(outside.y1)
            ));
        }
    }

    // Find the piece under each port's labels
    let mut owner: BTreeMap<(i16, usize), &str> = BTreeMap::new();
    let mut pieces_of: Vec<BTreeSet<(i16, usize)>> = Vec::new();
    for port in ports {
        let labels: Vec<&Label> = flat.labels.iter().filter(|l| &l.text == port && metal_name(l.layer).is_some()).collect();
        if labels.is_empty() {
            return Err(format!("cell {name}: port {port} has no label on metal in the top cell"));
        }
        let mut pieces = BTreeSet::new();
        for label in labels {
            let layer = metal_name(label.layer).expect("metal label");
            let piece = regions.get(&label.layer).and_then(|region| region.piece_at(label.x, label.y)).ok_or_else(|| {
                format!(
                    "cell {name}: the label of port {port} at ({}, {}) um sits on no {layer}",
                    micrometres(label.x),
                    micrometres(label.y)
                )
            })?;
            if let Some(other) = owner.insert((label.layer, piece), port).filter(|other| other != port) {
                return Err(format!("cell {name}: ports {other} and {port} label one piece of {layer}"));
            }
            pieces.insert((label.layer, piece));
        }
        pieces_of.push(pieces);
    }

    // Write each port's pieces as its pin
    let mut pins = Vec::new();
    for (port, pieces) in ports.iter().zip(&pieces_of) {
        let layers = METALS
            .iter()
            .filter_map(|&(layer, layer_name)| {
                let region = regions.get(&layer)?;
                let rects = region.rects(|piece| pieces.contains(&(layer, piece)));
                (!rects.is_empty()).then(|| geometries(layer_name, &rects))
            })
            .collect();
        let (direction, use_) = role(port);
        pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // Cover the rest of the metal as obstruction
    let obs = METALS
        .iter()
        .filter_map(|&(layer, layer_name)| {
            let region = regions.get(&layer)?;
            let rects = region.rects(|piece| !owner.contains_key(&(layer, piece)));
            (!rects.is_empty()).then(|| geometries(layer_name, &rects))
        })
        .collect();

    Ok(LefMacro {
        name: name.to_string(),
        class: Some(LefMacroClass::Block { tp: None }),
        origin: Some(point(-extent.x0, -extent.y0)),
        size: Some((micrometres(extent.width()), micrometres(extent.height()))),
        pins,
        obs,
        ..Default::default()
    })
}

/// The text of a LEF library that holds one macro
///
/// lef21 writes a semicolon after the macro's name, which LEF does not have and which lef21's
/// own reader refuses, so the line is written without it.
pub fn encode(lef: LefMacro) -> Result<Vec<u8>, String> {
    let opening = format!("MACRO {} ; \n", lef.name);
    let mended = format!("MACRO {}\n", lef.name);
    let units = LefDbuPerMicron::try_new(LefDecimal::from(DATABASE_MICRONS)).map_err(|e| format!("LEF units: {e:?}"))?;
    let library = LefLibrary {
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        units: Some(LefUnits { database_microns: Some(units), ..Default::default() }),
        macros: vec![lef],
        ..Default::default()
    };
    let text = library.to_string().map_err(|e| format!("cannot encode LEF: {e:?}"))?;
    if !text.contains(&opening) {
        return Err(format!("cannot encode LEF: lef21 opened macro {} in an unknown form", library.macros[0].name));
    }
    Ok(text.replacen(&opening, &mended, 1).into_bytes())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::describe::Description;
    use crate::geom::{METAL1, METAL2, METAL3};
    use crate::layout::{Cell, Library};
    use crate::leaf::Leaf;
    use crate::primitives::{self, Built};

    const PAIR: &str = "kit = \"ihp-sg13g2\"\n[[cell]]\nname = \"hbt_pair_4x4\"\nprimitive = \"hbt_pair\"\n\
                        leaf = \"npn13G2_nx1\"\nratio = [4, 4]\nrows = 2\n\
                        ports = [\"CA\", \"BA\", \"CB\", \"BB\", \"E\", \"VSS\"]\nrings = [\"guard_ring\"]\n";

    fn pair() -> (Vec<String>, Built) {
        let cell = Description::parse(PAIR).unwrap().cells.remove(0);
        let leaf = Leaf::from_pin_table(crate::leaf::NPN_PIN_TABLE).unwrap().with_drawn_terminals();
        let built = primitives::build(&cell, &leaf, "test").unwrap();
        (cell.ports, built)
    }

    fn nanometres(value: &LefDecimal) -> i32 {
        (value * LefDecimal::from(DATABASE_MICRONS)).normalize().to_string().parse().expect("whole nanometres")
    }

    fn rects_of(layer: &LefLayerGeometries) -> Vec<Rect> {
        layer
            .geometries
            .iter()
            .map(|g| match g {
                LefGeometry::Shape(LefShape::Rect(p0, p1)) => Rect::new(nanometres(&p0.x), nanometres(&p0.y), nanometres(&p1.x), nanometres(&p1.y)),
                other => panic!("not a rectangle: {other:?}"),
            })
            .collect()
    }

    /// Area of the metal on one layer that neither a pin nor an obstruction covers, in nm2
    fn uncovered_nm2(metal: &[Rect], cover: &[Rect]) -> i64 {
        let both: Vec<Rect> = metal.iter().chain(cover).copied().collect();
        Region::new(&both).area_nm2() - Region::new(cover).area_nm2()
    }

    fn cover_on(lef: &LefMacro, layer: &str) -> Vec<Rect> {
        let pins = lef.pins.iter().flat_map(|pin| &pin.ports).flat_map(|port| &port.layers);
        pins.chain(&lef.obs).filter(|g| g.layer_name == layer).flat_map(rects_of).collect()
    }

    #[test]
    fn matrix_pair_has_the_ring_size_and_its_pins_in_order() {
        let (ports, built) = pair();
        let lef = abstract_of("hbt_pair_4x4", &ports, built.library.structs(), built.extent).unwrap();
        let extent = built.extent;
        assert_eq!(lef.size, Some((micrometres(extent.width()), micrometres(extent.height()))));
        assert_eq!(lef.origin, Some(point(-extent.x0, -extent.y0)));
        assert_eq!(lef.class, Some(LefMacroClass::Block { tp: None }));
        let names: Vec<&str> = lef.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["CA", "BA", "CB", "BB", "E", "VSS"]);
        println!("lef: hbt_pair_4x4 {} x {} um, pins {names:?}", lef.size.as_ref().unwrap().0, lef.size.as_ref().unwrap().1);

        // Check each pin's layer and that its shapes lie in the macro
        let labelled = [("CA", "Metal3"), ("BA", "Metal3"), ("CB", "Metal3"), ("BB", "Metal3"), ("E", "Metal3"), ("VSS", "Metal1")];
        for (pin, (port, layer)) in lef.pins.iter().zip(labelled) {
            assert_eq!(pin.name, port);
            let layers: Vec<&str> = pin.ports.iter().flat_map(|p| &p.layers).map(|g| g.layer_name.as_str()).collect();
            assert_eq!(layers, [layer], "{port}");
            let rects: Vec<Rect> = pin.ports.iter().flat_map(|p| &p.layers).flat_map(rects_of).collect();
            assert!(!rects.is_empty() && rects.iter().all(|r| extent.contains(r)), "{port}: {rects:?}");
        }
        assert_eq!(lef.pins[5].use_, Some(LefPinUse::Ground));
    }

    #[test]
    fn pins_and_obstructions_cover_all_metal() {
        let (ports, built) = pair();
        let lef = abstract_of("hbt_pair_4x4", &ports, built.library.structs(), built.extent).unwrap();
        let flat = flatten(built.library.structs(), "hbt_pair_4x4", &is_metal).unwrap();
        assert!(flat.shapes.len() >= 3, "metal on {:?}", flat.shapes.keys());
        for (layer, metal) in &flat.shapes {
            let name = metal_name(*layer).unwrap();
            let cover = cover_on(&lef, name);
            let uncovered = uncovered_nm2(metal, &cover);
            println!("lef: {name} {} nm2 of metal, {} boxes cover it, {uncovered} nm2 uncovered", Region::new(metal).area_nm2(), cover.len());
            assert_eq!(uncovered, 0, "{name}");
            assert!(cover.iter().all(|r| built.extent.contains(r)), "{name}");
        }

        // Drop the largest obstruction of Metal2, and the area test must see the gap
        let obs = lef.obs.iter().find(|g| g.layer_name == "Metal2").unwrap();
        let mut rects = rects_of(obs);
        rects.sort_by_key(|r| r.area_nm2());
        let dropped = rects.pop().unwrap();
        let pins = lef.pins.iter().flat_map(|pin| &pin.ports).flat_map(|port| &port.layers).filter(|g| g.layer_name == "Metal2");
        let cover: Vec<Rect> = pins.flat_map(rects_of).chain(rects).collect();
        assert_eq!(uncovered_nm2(&flat.shapes[&METAL2.0], &cover), dropped.area_nm2());
    }

    #[test]
    fn obstructions_leave_the_pins_clear() {
        let (ports, built) = pair();
        let lef = abstract_of("hbt_pair_4x4", &ports, built.library.structs(), built.extent).unwrap();
        for pin in &lef.pins {
            for geometries in pin.ports.iter().flat_map(|p| &p.layers) {
                let obs: Vec<Rect> = lef.obs.iter().filter(|g| g.layer_name == geometries.layer_name).flat_map(rects_of).collect();
                let pin_rects = rects_of(geometries);
                let overlap = Region::new(&pin_rects).area_nm2() + Region::new(&obs).area_nm2()
                    - Region::new(&[pin_rects.clone(), obs.clone()].concat()).area_nm2();
                assert_eq!(overlap, 0, "{} on {}", pin.name, geometries.layer_name);
            }
        }
    }

    #[test]
    fn written_text_reads_back_as_the_same_macro() {
        let (ports, built) = pair();
        let lef = abstract_of("hbt_pair_4x4", &ports, built.library.structs(), built.extent).unwrap();
        let bytes = encode(lef.clone()).unwrap();
        let text = String::from_utf8(bytes.clone()).unwrap();
        assert!(text.contains("DATABASE MICRONS 1000 ;"), "{text}");
        assert!(text.contains("\nMACRO hbt_pair_4x4\n"), "{text}");
        let path = std::env::temp_dir().join(format!("latisk_lef_{}.lef", std::process::id()));
        std::fs::write(&path, &bytes).unwrap();
        let read = LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        println!("lef: hbt_pair_4x4 is {} bytes", bytes.len());
        assert_eq!(read.macros, [lef]);
    }

    /// A cell of one Metal2 track, labelled A at a point
    fn track(label_at: (i32, i32), label_layer: Layer) -> Library {
        let mut library = Library::new();
        let mut top = Cell::new("track");
        top.rect(METAL2, Rect::new(0, 0, 5000, 300));
        top.rect(METAL1, Rect::new(0, 1000, 300, 2000));
        top.label("A", label_layer.label(), label_at.0, label_at.1);
        library.add(top.finish());
        library
    }

    #[test]
    fn a_label_on_the_edge_of_its_metal_is_a_pin() {
        let library = track((5000, 300), METAL2);
        let lef = abstract_of("track", &["A".to_string()], library.structs(), Rect::new(-100, -100, 5100, 2100)).unwrap();
        assert_eq!(rects_of(&lef.pins[0].ports[0].layers[0]), [Rect::new(0, 0, 5000, 300)]);
        assert_eq!(lef.obs.len(), 1);
        assert_eq!(lef.obs[0].layer_name, "Metal1");
    }

    #[test]
    fn a_label_on_no_metal_fails_with_one_line() {
        let library = track((5000, 305), METAL2);
        let error = abstract_of("track", &["A".to_string()], library.structs(), Rect::new(-100, -100, 5100, 2100)).unwrap_err();
        println!("lef: {error}");
        assert_eq!(error, "cell track: the label of port A at (5, 0.305) um sits on no Metal2");
        assert_eq!(error.lines().count(), 1);

        // Label the track's place on a layer that holds nothing there
        let library = track((2500, 150), METAL3);
        let error = abstract_of("track", &["A".to_string()], library.structs(), Rect::new(-100, -100, 5100, 2100)).unwrap_err();
        assert_eq!(error, "cell track: the label of port A at (2.5, 0.15) um sits on no Metal3");
    }

    #[test]
    fn a_port_without_a_label_fails() {
        let library = track((2500, 150), METAL2);
        let ports = ["A".to_string(), "B".to_string()];
        let error = abstract_of("track", &ports, library.structs(), Rect::new(-100, -100, 5100, 2100)).unwrap_err();
        assert_eq!(error, "cell track: port B has no label on metal in the top cell");
    }

    #[test]
    fn two_ports_on_one_piece_fail() {
        let mut library = track((2500, 150), METAL2);
        let mut top = Cell::new("short");
        top.place("track", 0, 0, crate::plan::Orientation::R0);
        top.label("A", METAL2.label(), 100, 100);
        top.label("B", METAL2.label(), 4900, 100);
        library.add(top.finish());
        let ports = ["A".to_string(), "B".to_string()];
        let error = abstract_of("short", &ports, library.structs(), Rect::new(-100, -100, 5100, 2100)).unwrap_err();
        assert_eq!(error, "cell short: ports A and B label one piece of Metal2");
    }

    #[test]
    fn metal_past_the_ring_fails() {
        let library = track((2500, 150), METAL2);
        let error = abstract_of("track", &["A".to_string()], library.structs(), Rect::new(-100, -100, 4999, 2100)).unwrap_err();
        assert!(error.contains("Metal2 at (0, 0) to (5, 0.3) um lies outside the guard ring's outer edge"), "{error}");
    }
}
