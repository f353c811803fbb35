//! SPICE netlists that follow a placement plan

use crate::leaf::Leaf;
use crate::plan::{Plan, Role};

/// Write a plan as a subcircuit, one instance of the leaf's model per slot in row-major order
pub fn subckt(name: &str, ports: &[String], source: &str, plan: &Plan, leaf: &Leaf, nets: impl Fn(Role) -> Vec<String>) -> String {
    let device = Device { prefix: "XQ", model: &leaf.model, params: &leaf.params, terminals: leaf.terminals.len() };
    subckt_of(name, ports, source, plan, &device, nets)
}

/// The device that each slot of a plan holds
pub struct Device<'a> {
    pub prefix: &'a str,
    pub model: &'a str,
    pub params: &'a [(String, String)],
    pub terminals: usize,
}

/// Write a plan as a subcircuit of one device per slot
pub fn subckt_of(name: &str, ports: &[String], source: &str, plan: &Plan, device: &Device, nets: impl Fn(Role) -> Vec<String>) -> String {
    let params: Vec<String> = device.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
    let mut text = format!("* {name}, written by latisk from {source}\n");
    text.push_str(&format!(".subckt {name} {}\n", ports.join(" ")));
    for (index, (_, _, slot)) in plan.iter().enumerate() {
        let terminals = nets(slot.role);
        assert_eq!(terminals.len(), device.terminals, "one net for each terminal of {}", device.model);
        text.push_str(&format!("{}{} {} {} {}\n", device.prefix, index + 1, terminals.join(" "), device.model, params.join(" ")));
    }
    text.push_str(&format!(".ends {name}\n"));
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::plan::{Orientation, Slot};

    #[test]
    fn instances_follow_row_major_order() {
        let leaf = Leaf::from_pin_table(
            r#"{"leaf": "npn13G2_nx1", "pcell": "npn13G2", "model": "npn13G2", "params": {"Nx": "1"},
               "boundary": [0, 0, 10, 10],
               "terminals": {"c": [{"layer": [8, 0], "box": [0, 0, 1, 1]}], "b": [{"layer": [8, 0], "box": [0, 0, 1, 1]}],
                             "e": [{"layer": [8, 0], "box": [0, 0, 1, 1]}], "bn": [{"layer": [1, 0], "box": [0, 0, 1, 1]}]}}"#,
        )
        .unwrap();
        let slot = |role| Slot { role, orientation: Orientation::R0 };
        let plan = Plan::new(2, 2, vec![slot(Role::Dummy), slot(Role::Group(0)), slot(Role::Group(1)), slot(Role::Dummy)]);
        let ports = vec!["C".to_string(), "VSS".to_string()];
        let text = subckt("t", &ports, "here", &plan, &leaf, |role| {
            let net = match role {
                Role::Group(0) => "CA",
                Role::Group(_) => "CB",
                Role::Dummy => "VSS",
            };
            vec![net.to_string(), "VSS".into(), "VSS".into(), "VSS".into()]
        });
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1], ".subckt t C VSS");
        assert_eq!(lines[2], "XQ1 VSS VSS VSS VSS npn13G2 Nx=1");
        assert_eq!(lines[3], "XQ2 CA VSS VSS VSS npn13G2 Nx=1");
        assert_eq!(lines[4], "XQ3 CB VSS VSS VSS npn13G2 Nx=1");
        assert_eq!(lines[6], ".ends t");
    }
}
