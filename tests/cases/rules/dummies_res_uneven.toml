# Dummy check case: a res_array whose six units do not fill four rows

kit = "ihp-sg13g2"

[[cell]]
name = "res_array_1x5"
primitive = "res_array"
leaf = "rppd_w0u5_l10u"
groups = [1, 5]
connection = ["series", "series"]
rows = 4
ports = ["A1", "A2", "B1", "B2", "VSS"]
rings = ["guard_ring"]
