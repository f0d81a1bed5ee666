# Unseen points of einvp_1 A to Z that lie on an index value: the slew 0.0531329 ns of index_1, and an
# external load of 0.009194688647 pF, whose index with Z's rise_capacitance is cell_rise's last index_2 value of 12.09784771 fF
[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
points = [
  { slew_ns = 0.0531329, load_pf = 0.002, kind = "drawn" },
  { slew_ns = 0.02, load_pf = 0.009194688647, kind = "drawn" },
]
