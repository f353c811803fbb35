# Two drawn rings with unequal gaps in Activ, the 5 nm one first
kit = "ihp-sg13g2"

[[cell]]
name = "activ_5nm"
primitive = "leaf"
leaf = "npn13G2_nx1"
rings = ["guard_ring"]

[[cell]]
name = "activ_1000nm"
primitive = "leaf"
leaf = "npn13G2_nx1"
rings = ["guard_ring"]
