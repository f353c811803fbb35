# Bad input: a split gate on a primitive other than mos_mirror, after a cell that builds
kit = "ihp-sg13g2"

[[cell]]
name = "leaf_npn13G2_nx1"
primitive = "leaf"
leaf = "npn13G2_nx1"
ports = ["C", "B", "E", "VSS"]
rings = ["guard_ring"]

[[cell]]
name = "hbt_pair_4x4_split"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [4, 4]
rows = 2
gate = "split"
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]
