# Unseen points of three_state.lib's einvp_1 A to Z, of einvp_1 TE to Z, which has no combinational group,
# and of nand2_1, which the library does not hold; inv_1 A to Y has none
[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
points = [
  { slew_ns = 0.02, load_pf = 0.002, kind = "drawn" },
]

[[arc]]
cell = "einvp_1"
pin = "TE"
output = "Z"
points = [
  { slew_ns = 0.02, load_pf = 0.002, kind = "drawn" },
]

[[arc]]
cell = "nand2_1"
pin = "A"
output = "Y"
points = [
  { slew_ns = 0.02, load_pf = 0.002, kind = "drawn" },
]
