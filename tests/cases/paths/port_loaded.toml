# A port path whose end port also drives cells, so it is not unloaded

[[path]]
name = "loaded"
kind = "port"
start = "b"
end = "chain_a_y"
instances = ["chain_a4"]
slew_ns = 0.01
levels = { a = 1, c = 1, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }
