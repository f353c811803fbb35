# Bad input: a pair whose views cannot stay under 50 KB
kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_2000x2000"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [2000, 2000]
rows = 40
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
rings = ["guard_ring"]
