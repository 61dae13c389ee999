# unknown_key.toml  a cell with a key that read_functions does not know
[hv_inv_1]
outputs = { Y = "!A" }
drive   = 1
