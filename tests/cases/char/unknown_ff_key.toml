# unknown_ff_key.toml  a flop whose ff table has a key that Flop does not know
[hv_dfrbp_1]
outputs = { Q = "IQ", Q_N = "IQN" }
ff      = { state = "IQ", inverse = "IQN", clocked_on = "CLK", next_state = "D", clear = "!RESET_B", preset = "!SET_B" }
