# Dummy check case: a cap_array without the groups that its dummy rule needs

kit = "ihp-sg13g2"

[[cell]]
name = "cap_array_trim"
primitive = "cap_array"
leaf = "cmim_w4u03_l4u03"
ports = ["TOP", "B0", "B1", "B2", "B3", "VSS"]
rings = ["guard_ring"]
