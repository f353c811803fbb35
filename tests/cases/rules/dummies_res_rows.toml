# Dummy check case: three groups of two units in two rows, which the test builds itself

kit = "ihp-sg13g2"

[[cell]]
name = "res_array_rows"
primitive = "res_array"
leaf = "rppd_w0u5_l10u"
groups = [2, 2, 2]
connection = ["series", "series", "parallel"]
rows = 2
ports = ["A1", "A2", "B1", "B2", "C1", "C2", "VSS"]
rings = ["guard_ring"]
