# Unseen points of einvp_1 A to Z, the second without its slew
[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
points = [
  { slew_ns = 0.03156645, load_pf = 0.004944688647, kind = "drawn" },
  { load_pf = 0.002, kind = "drawn" },
]
