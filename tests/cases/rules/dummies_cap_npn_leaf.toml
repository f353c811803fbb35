# Dummy check case: a cap_array that names an npn13G2 leaf

kit = "ihp-sg13g2"

[[cell]]
name = "cap_array_trim"
primitive = "cap_array"
leaf = "npn13G2_nx1"
groups = [1, 2, 4, 8]
ports = ["TOP", "B0", "B1", "B2", "B3", "VSS"]
rings = ["guard_ring"]
