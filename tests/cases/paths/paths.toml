# Timed paths of tests/cases/synth/map_design.v (top ugli_map)
#
# Each path is run with a rising and then a falling ramp on its start port, at the input slew in ns,
# which must be an index slew of the library. Every other primary input is held at its level, in
# OpenSTA by set_case_analysis and in ngspice by a DC source. A chain holds at least four cells, and
# every net of it drives a cell besides the chain. A port path (kind = "port") is one cell from an
# input port to an output port that no cell loads.

[[path]]
name = "chain_a"
start = "start_a"
end = "chain_a_y"
instances = ["chain_a1", "chain_a2", "chain_a3", "chain_a4"]
slew_ns = 0.0531329
levels = { a = 0, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_b = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }

[[path]]
name = "chain_b"
start = "start_b"
end = "chain_b_y"
instances = ["chain_b1", "chain_b2", "chain_b3", "chain_b4", "chain_b5"]
slew_ns = 0.0531329
levels = { a = 1, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }

# einvp_1 and ebufn_2 on their data arcs, with TE held high and TE_B held low
[[path]]
name = "chain_c"
start = "start_c"
end = "chain_c_y"
instances = ["chain_c1", "chain_c2", "chain_c3", "chain_c4", "chain_c5"]
slew_ns = 0.0531329
levels = { a = 1, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_d = 0, start_e = 0, quiet = 0 }

# ebufn_8 on its data arc, with TE_B held low
[[path]]
name = "chain_d"
start = "start_d"
end = "chain_d_y"
instances = ["chain_d1", "chain_d2", "chain_d3", "chain_d4"]
slew_ns = 0.0531329
levels = { a = 1, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_e = 0, quiet = 0 }

# einvp_1 onto a bus on which ebufn_2 and ebufn_8 sit disabled, with their data inputs low and then high
[[path]]
name = "bus_low"
start = "start_e"
end = "bus_y"
instances = ["bus_1", "bus_2", "bus_3", "bus_4"]
slew_ns = 0.0531329
levels = { a = 1, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_d = 0, quiet = 0 }

[[path]]
name = "bus_high"
start = "start_e"
end = "bus_y"
instances = ["bus_1", "bus_2", "bus_3", "bus_4"]
slew_ns = 0.0531329
levels = { a = 1, b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_d = 0, quiet = 1 }

# einvp_1 with TE held high, from a port straight to an unloaded port, so that OpenSTA reads its tables
# at the lightest load with Z's own capacitance of each edge
[[path]]
name = "port_fast"
kind = "port"
start = "a"
end = "einvp_z"
instances = ["einvp"]
slew_ns = 0.01
levels = { b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }

[[path]]
name = "port_slow"
kind = "port"
start = "a"
end = "einvp_z"
instances = ["einvp"]
slew_ns = 0.282311
levels = { b = 1, c = 0, d = 0, e = 0, enable = 1, enable_n = 0, start_a = 0, start_b = 0, start_c = 0, start_d = 0, start_e = 0, quiet = 0 }
