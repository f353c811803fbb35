# Dummy check case: hbt_pair_4x4 beside a primitive that the check has no dummy rule for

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
name = "mos_mirror_n2"
primitive = "mos_mirror"
leaf = "nmos_w2u_l0u5_ng2"
ratio = [1, 2]
ports = ["IN", "OUT", "VSS"]
rings = ["guard_ring"]
