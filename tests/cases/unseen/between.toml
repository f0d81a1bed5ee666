# Unseen points of nand3_1 A to Y off both of its index lists, in the format of
# tests/cases/unseen/points.toml. make check judges them besides the generated points. They lie in the
# kit's last slew interval, 0.650743 to 1.5 ns, where the falling delay bends, and each load lies
# between two listed loads. slew_ns is the index slew, load_pf the external load outside the cell.

[[arc]]
cell = "nand3_1"
pin = "A"
output = "Y"
points = [
  { slew_ns = 0.990, load_pf = 0.01261, kind = "between both lists" },
  { slew_ns = 1.075, load_pf = 0.01261, kind = "between both lists" },
  { slew_ns = 0.990, load_pf = 0.00489, kind = "between both lists" },
  { slew_ns = 1.075, load_pf = 0.00594, kind = "between both lists" },
]
