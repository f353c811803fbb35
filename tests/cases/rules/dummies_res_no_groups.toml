# Dummy check case: a res_array without the groups that its dummy rule needs

kit = "ihp-sg13g2"

[[cell]]
name = "res_array_1x5"
primitive = "res_array"
leaf = "rppd_w0u5_l10u"
connection = ["series", "series"]
rows = 1
ports = ["A1", "A2", "B1", "B2", "VSS"]
rings = ["guard_ring"]
