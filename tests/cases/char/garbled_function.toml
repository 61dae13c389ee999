# garbled_function.toml  a function with an operator and no second term
[hv_nand2_1]
outputs = { Y = "!(A&)" }
