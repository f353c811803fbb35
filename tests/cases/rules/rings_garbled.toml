# Bad input: a ring list that is never closed
kit = "ihp-sg13g2"

[[cell]]
name = "clean"
rings = ["guard_ring"
primitive = "leaf"
