# garbled.toml  a table header cut short
[hv_inv_1
outputs = { Y = "!A" }
