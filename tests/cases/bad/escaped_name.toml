# Bad input: a cell name that would write outside the output folder
kit = "ihp-sg13g2"

[[cell]]
name = "../../escaped"
primitive = "leaf"
leaf = "npn13G2_nx1"
ports = ["C", "B", "E", "VSS"]
rings = ["guard_ring"]
