# Unseen points whose second point is cut off in the middle
[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
points = [
  { slew_ns = 0.03156645, load_pf = 0.004944688647, kind = "drawn" },
  { slew_ns = 0.02, load_pf =
]
