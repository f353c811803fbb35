# Bad input: a description cut off inside a cell
kit = "ihp-sg13g2"

[[cell]]
name = "hbt_pair_4x4
primitive = "hbt_pair"
