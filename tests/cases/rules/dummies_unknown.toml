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
name = "diode_array_4"
primitive = "diode_array"
leaf = "dantenna_w1u_l1u"
ports = ["A", "B", "VSS"]
rings = ["guard_ring"]
