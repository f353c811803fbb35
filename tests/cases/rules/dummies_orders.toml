# Dummy check case: two cells of the primitive matrix, hbt_pair_4x4 first

kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_4x4"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [4, 4]
rows = 2
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]

[[cell]]
name = "hbt_pair_1x8"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [1, 8]
rows = 3
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]
