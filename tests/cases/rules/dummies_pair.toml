# Dummy check case: hbt_pair_4x4 of the primitive matrix alone

kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_4x4"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [4, 4]
rows = 2
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]
