//! Leaf cells and their pin tables

use crate::geom::{Layer, Rect};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use serde::Deserialize;
use std::path::Path;

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PinShape {
    layer: [i16; 2],
    #[serde(rename = "box")]
    corners: [i32; 4],
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PinTable {
    leaf: String,
    pcell: String,
    model: String,
    params: serde_json::Map<String, serde_json::Value>,
    boundary: [i32; 4],
    terminals: serde_json::Map<String, serde_json::Value>,
}

/// One shape that carries a terminal
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A terminal of the leaf's SPICE model with its shapes
#[derive(Clone, Debug)]
pub struct Terminal {
    pub name: String,
    pub shapes: Vec<Shape>,
}

/// A leaf cell read from build/leaf
#[derive(Clone, Debug)]
pub struct Leaf {
    pub name: String,
    pub pcell: String,
    pub model: String,
    pub params: Vec<(String, String)>,
    pub boundary: Rect,
    pub terminals: Vec<Terminal>,
    pub structs: Vec<GdsStruct>,
}

/// Give zero library and cell dates the date 1970-01-01
///
/// KLayout writes all-zero dates when it writes no time stamps, and gds21 panics on them.
pub fn mend_zero_dates(bytes: &mut [u8]) -> Result<(), String> {
    const BGNLIB: u8 = 0x01;
    const BGNSTR: u8 = 0x05;
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 || at + length > bytes.len() {
            return Err(format!("GDS record at byte {at} is garbled"));
        }
        let kind = bytes[at + 2];
        if (kind == BGNLIB || kind == BGNSTR) && length == 28 && bytes[at + 4..at + 28].iter().all(|&b| b == 0) {
            for stamp in [at + 4, at + 16] {
                bytes[stamp..stamp + 6].copy_from_slice(&[0x07, 0xb2, 0, 1, 0, 1]);
            }
        }
        if kind == 0x04 {
            return Ok(());
        }
        at += length;
    }
    Err("GDS file ends before ENDLIB".to_string())
}

/// Model terminals each leaf must carry
fn model_terminals(model: &str) -> Option<&'static [&'static str]> {
    match model {
        "npn13G2" => Some(&["c", "b", "e", "bn"]),
        "sg13_lv_nmos" | "sg13_lv_pmos" => Some(&["d", "g", "s", "b"]),
        "rppd" => Some(&["1", "2", "bn"]),
        "cap_cmim" => Some(&["PLUS", "MINUS"]),
        _ => None,
    }
}

impl Leaf {
    /// Read NAME.pins.json and NAME.gds from a leaf folder
    pub fn load(dir: &Path, name: &str) -> Result<Leaf, String> {
        let pins_path = dir.join(format!("{name}.pins.json"));
        let gds_path = dir.join(format!("{name}.gds"));
        if !pins_path.exists() {
            return Err(format!("leaf {name} does not exist: no {}", pins_path.display()));
        }
        let text = std::fs::read_to_string(&pins_path)
            .map_err(|e| format!("leaf {name}: cannot read {}: {e}", pins_path.display()))?;
        let mut leaf = Leaf::from_pin_table(&text).map_err(|e| format!("leaf {name}: {}: {e}", pins_path.display()))?;
        if leaf.name != name {
            return Err(format!("leaf {name}: {} names leaf {}", pins_path.display(), leaf.name));
        }
        let mut bytes =
            std::fs::read(&gds_path).map_err(|e| format!("leaf {name}: cannot read {}: {e}", gds_path.display()))?;
        mend_zero_dates(&mut bytes).map_err(|e| format!("leaf {name}: {}: {e}", gds_path.display()))?;
        let library = GdsLibrary::from_bytes(bytes)
            .map_err(|e| format!("leaf {name}: cannot read {}: {e:?}", gds_path.display()))?;
        if !library.structs.iter().any(|s| s.name == name) {
            return Err(format!("leaf {name}: {} has no cell {name}", gds_path.display()));
        }
        leaf.structs = library.structs;
        Ok(leaf)
    }

    /// Parse and check a pin table
    pub fn from_pin_table(text: &str) -> Result<Leaf, String> {
        let table: PinTable = serde_json::from_str(text).map_err(|e| format!("garbled pin table: {e}"))?;
        let expected =
            model_terminals(&table.model).ok_or_else(|| format!("unknown model {} in pin table", table.model))?;

        let mut params = Vec::new();
        for (key, value) in &table.params {
            let value = value.as_str().ok_or_else(|| format!("parameter {key} is not a string"))?;
            params.push((key.clone(), value.to_string()));
        }

        let names: Vec<&String> = table.terminals.keys().collect();
        if names.iter().map(|n| n.as_str()).ne(expected.iter().copied()) {
            return Err(format!("terminals {names:?} are not the model's {expected:?}"));
        }
        let mut terminals = Vec::new();
        for (name, value) in &table.terminals {
            let shapes: Vec<PinShape> = serde_json::from_value(value.clone())
                .map_err(|e| format!("garbled shapes of terminal {name}: {e}"))?;
            if shapes.is_empty() {
                return Err(format!("terminal {name} has no shape"));
            }
            let shapes = shapes
                .iter()
                .map(|s| Shape { layer: Layer(s.layer[0], s.layer[1]), rect: Rect::from_array(s.corners) })
                .collect();
            terminals.push(Terminal { name: name.clone(), shapes });
        }

        Ok(Leaf {
            name: table.leaf,
            pcell: table.pcell,
            model: table.model,
            params,
            boundary: Rect::from_array(table.boundary),
            terminals,
            structs: Vec::new(),
        })
    }

    pub fn terminal(&self, name: &str) -> &Terminal {
        self.terminals.iter().find(|t| t.name == name).expect("terminal checked on load")
    }

    /// The one shape of a terminal on a layer
    pub fn shape_on(&self, terminal: &str, layer: Layer) -> Result<Rect, String> {
        let found: Vec<&Shape> = self.terminal(terminal).shapes.iter().filter(|s| s.layer == layer).collect();
        match found.as_slice() {
            [one] => Ok(one.rect),
            _ => Err(format!(
                "leaf {}: terminal {terminal} has {} shapes on layer {}/{}, expected one",
                self.name,
                found.len(),
                layer.0,
                layer.1
            )),
        }
    }

    /// Names of cells that the leaf's top cell references
    pub fn child_names(&self) -> Vec<String> {
        let top = self.structs.iter().find(|s| s.name == self.name).expect("top checked on load");
        let mut names: Vec<String> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsStructRef(r) => Some(r.name.clone()),
                GdsElement::GdsArrayRef(r) => Some(r.name.clone()),
                _ => None,
            })
            .collect();
        names.sort();
        names.dedup();
        names
    }
}

#[cfg(test)]
impl Leaf {
    /// Give a leaf read from its pin table alone a top cell that draws its terminal shapes
    pub fn with_drawn_terminals(mut self) -> Leaf {
        let mut cell = crate::layout::Cell::new(&self.name);
        for shape in self.terminals.iter().flat_map(|t| &t.shapes) {
            cell.rect(shape.layer, shape.rect);
        }
        self.structs = vec![cell.finish()];
        self
    }
}

/// The npn13G2 leaf's pin table, as the leaf script writes it
#[cfg(test)]
pub const NPN_PIN_TABLE: &str = r#"{
  "leaf": "npn13G2_nx1", "pcell": "npn13G2", "model": "npn13G2",
  "params": {"Nx": "1", "le": "0.9u", "we": "0.07u"},
  "boundary": [-3350, -3330, 3350, 3780],
  "terminals": {
    "c": [{"layer": [8, 0], "box": [-925, 1010, 925, 1250]}],
    "b": [{"layer": [8, 0], "box": [-975, -1260, 975, -1020]}],
    "e": [{"layer": [8, 0], "box": [-350, -785, 350, 770]}, {"layer": [10, 0], "box": [-925, -785, 925, 770]}],
    "bn": [{"layer": [1, 0], "box": [-3150, -3130, 3150, -2630]}, {"layer": [1, 0], "box": [-3150, 3080, 3150, 3580]},
           {"layer": [1, 0], "box": [-3150, -2630, -2650, 3080]}, {"layer": [1, 0], "box": [2650, -2630, 3150, 3080]}]
  }
}"#;

/// The cmim leaf's pin table, as the leaf script writes it
#[cfg(test)]
pub const CMIM_PIN_TABLE: &str = r#"{
  "leaf": "cmim_w4u03_l4u03", "pcell": "cmim", "model": "cap_cmim",
  "params": {"w": "4.03u", "l": "4.03u"},
  "boundary": [-600, -600, 4630, 4630],
  "terminals": {
    "PLUS": [{"layer": [126, 0], "box": [125, 125, 3905, 3905]}],
    "MINUS": [{"layer": [67, 0], "box": [-600, -600, 4630, 4630]}]
  }
}"#;

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = r#"{
      "leaf": "npn13G2_nx1", "pcell": "npn13G2", "model": "npn13G2",
      "params": {"Nx": "1", "le": "0.9u", "we": "0.07u"},
      "boundary": [-3350, -3330, 3350, 3780],
      "terminals": {
        "c": [{"layer": [8, 0], "box": [-925, 1010, 925, 1250]}],
        "b": [{"layer": [8, 0], "box": [-975, -1260, 975, -1020]}],
        "e": [{"layer": [8, 0], "box": [-350, -785, 350, 770]}, {"layer": [10, 0], "box": [-925, -785, 925, 770]}],
        "bn": [{"layer": [1, 0], "box": [-3150, -3130, 3150, -2630]}]
      }
    }"#;

    #[test]
    fn clean_table_keeps_model_order() {
        let leaf = Leaf::from_pin_table(CLEAN).unwrap();
        let names: Vec<&str> = leaf.terminals.iter().map(|t| t.name.as_str()).collect();
        assert_eq!(names, ["c", "b", "e", "bn"]);
        assert_eq!(leaf.params[1], ("le".to_string(), "0.9u".to_string()));
        assert_eq!(leaf.shape_on("e", crate::geom::METAL2).unwrap(), Rect::new(-925, -785, 925, 770));
    }

    #[test]
    fn zero_dates_are_mended_and_garbled_records_fail() {
        let mut bytes = vec![0, 28, 0x01, 0x02];
        bytes.extend([0u8; 24]);
        bytes.extend([0, 4, 0x04, 0x00]);
        mend_zero_dates(&mut bytes).unwrap();
        assert_eq!(&bytes[4..10], &[0x07, 0xb2, 0, 1, 0, 1]);
        assert!(mend_zero_dates(&mut [0, 2, 0x01, 0x02]).is_err());
        assert!(mend_zero_dates(&mut [0, 4, 0x00, 0x02]).is_err());
    }

    #[test]
    fn garbled_table_fails() {
        let text = include_str!("../tests/cases/leaf/garbled.pins.json");
        let err = Leaf::from_pin_table(text).unwrap_err();
        assert!(err.contains("garbled"), "{err}");
    }

    #[test]
    fn missing_terminal_fails() {
        let text = include_str!("../tests/cases/leaf/missing_terminal.pins.json");
        let err = Leaf::from_pin_table(text).unwrap_err();
        assert!(err.contains("terminals"), "{err}");
    }

    #[test]
    fn rppd_table_keeps_its_three_terminals() {
        let text = r#"{"leaf": "rppd_w0u5_l10u", "pcell": "rppd", "model": "rppd",
          "params": {"w": "0.5u", "l": "10u", "b": "0"}, "boundary": [-200, -610, 700, 10610],
          "terminals": {"1": [{"layer": [8, 0], "box": [20, -430, 480, -130]}],
                        "2": [{"layer": [8, 0], "box": [20, 10130, 480, 10430]}],
                        "bn": [{"layer": [128, 0], "box": [0, 0, 500, 10000]}]}}"#;
        let leaf = Leaf::from_pin_table(text).unwrap();
        assert_eq!(leaf.shape_on("2", crate::geom::METAL1).unwrap(), Rect::new(20, 10130, 480, 10430));
        assert_eq!(leaf.shape_on("bn", crate::geom::POLYRES).unwrap(), Rect::new(0, 0, 500, 10000));
        let err = Leaf::from_pin_table(&text.replace(r#""2": "#, r#""3": "#)).unwrap_err();
        assert!(err.contains("are not the model's"), "{err}");
    }

    #[test]
    fn cmim_table_keeps_the_top_plate_first() {
        let leaf = Leaf::from_pin_table(CMIM_PIN_TABLE).unwrap();
        let names: Vec<&str> = leaf.terminals.iter().map(|t| t.name.as_str()).collect();
        assert_eq!(names, ["PLUS", "MINUS"]);
        assert_eq!(leaf.shape_on("PLUS", crate::geom::TOPMETAL1).unwrap(), Rect::new(125, 125, 3905, 3905));
        let swapped = CMIM_PIN_TABLE.replace(r#""PLUS": [{"layer": [126, 0], "box": [125, 125, 3905, 3905]}],
    "MINUS": [{"layer": [67, 0], "box": [-600, -600, 4630, 4630]}]"#, r#""MINUS": [{"layer": [67, 0], "box": [-600, -600, 4630, 4630]}],
    "PLUS": [{"layer": [126, 0], "box": [125, 125, 3905, 3905]}]"#);
        assert_ne!(swapped, CMIM_PIN_TABLE);
        let err = Leaf::from_pin_table(&swapped).unwrap_err();
        assert!(err.contains("not the model's"), "{err}");
    }

    #[test]
    fn empty_terminal_fails() {
        let text = CLEAN.replace(r#""bn": [{"layer": [1, 0], "box": [-3150, -3130, 3150, -2630]}]"#, r#""bn": []"#);
        let err = Leaf::from_pin_table(&text).unwrap_err();
        assert!(err.contains("terminal bn has no shape"), "{err}");
    }
}
