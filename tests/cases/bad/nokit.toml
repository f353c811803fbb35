# Bad input: a kit that latisk does not draw for
kit = "nokit"

[[cell]]
name = "leaf_npn13G2_nx1"
primitive = "leaf"
leaf = "npn13G2_nx1"
ports = ["C", "B", "E", "VSS"]
