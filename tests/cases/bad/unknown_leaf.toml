# Bad input: a cell that names a leaf that is never built
kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_missing_leaf"
primitive = "hbt_pair"
leaf = "npn13G2_nx7"
ratio = [4, 4]
rows = 2
ports = ["CA", "BA", "CB", "BB", "E", "VSS"]
