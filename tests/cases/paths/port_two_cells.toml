# A port path of two cells, where a port path holds one

[[path]]
name = "two"
kind = "port"
start = "start_c"
end = "chain_c2_z"
instances = ["chain_c1", "chain_c2"]
slew_ns = 0.01
levels = { a = 1, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_d = 0, start_e = 0, quiet = 0 }
