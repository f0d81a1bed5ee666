# Unseen points of the einvp_1 A to Z tables of three_state.lib, in the format of tests/cases/unseen/points.toml.
# The first is the centre of the tables' one interval (external load 4.944688647 fF, midway between 0.694688647
# and 9.194688647 fF), and the second lies off both index lists.
seed = 1

[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
# slew_ns is the index slew, load_pf the external load outside the cell
points = [
  { slew_ns = 0.03156645, load_pf = 0.004944688647, kind = "last-interval centre" },
  { slew_ns = 0.02, load_pf = 0.002, kind = "drawn" },
]
