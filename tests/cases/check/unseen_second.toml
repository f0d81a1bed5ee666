# A second file of unseen points for the einvp_1 A to Z tables of three_state.lib, read after
# unseen_einvp_1.toml: one more point off both index lists, with no seed of its own.

[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
# slew_ns is the index slew, load_pf the external load outside the cell
points = [
  { slew_ns = 0.04, load_pf = 0.006, kind = "between both lists" },
]
