# Dummy check case: a description cut off inside a list
kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_4x4"
primitive = "hbt_pair"
leaf = "npn13G2_nx1"
ratio = [4,
