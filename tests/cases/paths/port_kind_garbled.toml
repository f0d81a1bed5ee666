# A path of a kind that the list does not know

[[path]]
name = "wire"
kind = "wire"
start = "a"
end = "einvp_z"
instances = ["einvp"]
slew_ns = 0.01
levels = { b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }
