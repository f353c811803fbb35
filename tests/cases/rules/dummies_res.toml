# Dummy check case: the res_array_1x5 cell of the matrix

kit = "ihp-sg13g2"

[[cell]]
name = "res_array_1x5"
primitive = "res_array"
leaf = "rppd_w0u5_l10u"
groups = [1, 5]
connection = ["series", "series"]
rows = 1
ports = ["A1", "A2", "B1", "B2", "VSS"]
rings = ["guard_ring"]
