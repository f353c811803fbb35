# Bad input: a ratio below zero
kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_negative"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [-1, 2]
rows = 1
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]
