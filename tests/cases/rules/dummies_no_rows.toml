# Dummy check case: an hbt_pair without the rows that its dummy rule needs

kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_4x4"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [4, 4]
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]
