# One cell whose leaf is built and one whose leaf is not
kit = "ihp-sg13g2"

[[cell]]
name = "leaf_npn13G2_nx1"
primitive = "leaf"
leaf = "npn13G2_nx1"
ports = ["C", "B", "E", "VSS"]
rings = ["guard_ring"]

[[cell]]
name = "mos_mirror_unbuilt"
primitive = "mos_mirror"
leaf = "nmos_w30u_l7u_ng10"
ratio = [2, 2]
ports = ["IN", "OUT", "VSS"]
rings = ["guard_ring"]
