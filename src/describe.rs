//! Cell descriptions

use serde::Deserialize;
use std::path::Path;

/// The only kit latisk draws for
pub const KIT: &str = "ihp-sg13g2";

/// A file of cell descriptions
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub kit: String,
    #[serde(rename = "cell", default)]
    pub cells: Vec<CellDescription>,
}

/// How the groups of a matched primitive meet the ports
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Mode {
    /// Each group has its own ports
    #[default]
    Pair,
    /// The groups are joined at the ports
    Parallel,
}

/// One cell to build
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDescription {
    pub name: String,
    pub primitive: String,
    pub leaf: String,
    pub ports: Vec<String>,
    pub ratio: Option<[u32; 2]>,
    pub rows: Option<u32>,
    #[serde(default)]
    pub mode: Mode,
    /// Rings drawn around the cell, which the ring check looks for
    #[serde(default)]
    pub rings: Vec<String>,
}

impl Description {
    pub fn parse(text: &str) -> Result<Description, String> {
        let description: Description = toml::from_str(text).map_err(|e| {
            let first = e.to_string().lines().next().unwrap_or("").to_string();
            format!("garbled description: {first}")
        })?;
        if description.kit != KIT {
            return Err(format!("unknown kit {}: latisk draws only for {KIT}", description.kit));
        }
        let mut names: Vec<&str> = description.cells.iter().map(|c| c.name.as_str()).collect();
        names.sort();
        if let Some(pair) = names.windows(2).find(|w| w[0] == w[1]) {
            return Err(format!("cell {} is described twice", pair[0]));
        }
        Ok(description)
    }

    pub fn load(path: &Path) -> Result<Description, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Description::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn matrix_parses() {
        let text = include_str!("../tests/cases/primitives.toml");
        let description = Description::parse(text).unwrap();
        assert!(description.cells.iter().any(|c| c.name == "hbt_pair_q1" && c.mode == Mode::Parallel));
    }

    #[test]
    fn wrong_kit_fails() {
        let err = Description::parse("kit = \"nokit\"\n").unwrap_err();
        assert_eq!(err, "unknown kit nokit: latisk draws only for ihp-sg13g2");
    }

    #[test]
    fn unknown_key_fails() {
        let err = Description::parse("kit = \"ihp-sg13g2\"\n[[cell]]\nname = \"a\"\ncolour = 1\n").unwrap_err();
        assert!(err.starts_with("garbled description"), "{err}");
    }

    #[test]
    fn twice_described_cell_fails() {
        let cell = "[[cell]]\nname = \"a\"\nprimitive = \"leaf\"\nleaf = \"x\"\nports = []\n";
        let err = Description::parse(&format!("kit = \"ihp-sg13g2\"\n{cell}{cell}")).unwrap_err();
        assert_eq!(err, "cell a is described twice");
    }
}
