# Index lists of two arcs for the unseen-point tests; the second is a three-state arc with the kit's Z in its loads

[[arc]]
cell = "inv_1"
pin = "A"
output = "Y"
slews_ns = [0.01, 0.1, 1.5]
loads_pf = [0.0005, 0.01, 0.1]

[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
slews_ns = [0.01, 0.1, 1.5]
loads_pf = [0.0025, 0.012, 0.102]
kit_z_pf = 0.002
