# Dummy check case: hbt_mirror_1x1 of the primitive matrix alone, a single row

kit = "ihp-sg13g2"

[[cell]]
name = "hbt_mirror_1x1"
primitive = "hbt_mirror"
leaf = "npn13G2_nx1"
ratio = [2, 2]
rows = 1
ports = ["IN", "OUT", "E", "VSS"]
rings = ["guard_ring"]
