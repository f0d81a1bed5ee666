# chain_a with its instance list left open

[[path]]
name = "chain_a"
start = "start_a"
end = "chain_a_y"
instances = ["chain_a1", "chain_a2", "chain_a3", "chain_a4"
slew_ns = 0.0531329
levels = { a = 0, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_b = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }
