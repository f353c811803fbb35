# Bad input: a description without cells
kit = "ihp-sg13g2"
