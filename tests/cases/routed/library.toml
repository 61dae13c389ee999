# library.toml  cell list of the routed-cell check tests
[library]
cells = ["cell_inv", "cell_nand", "cell_nor", "cell_tap", "cell_fill"]
