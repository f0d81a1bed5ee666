# Unseen points of einvp_1 A to Z: a slew past the last index_1 value of 0.0531329 ns, and an external load
# of 0.0005 pF, whose cell_rise index of 3.403 fF lies below that table's first index_2 value of 3.598 fF
[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
points = [
  { slew_ns = 0.06, load_pf = 0.002, kind = "drawn" },
  { slew_ns = 0.02, load_pf = 0.0005, kind = "drawn" },
]
