# Two unseen points of inv_1 A to Y of lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib: the centre of the last
# interval of both index lists, and a point between the second and third slews and loads.
seed = 1

[[arc]]
cell = "inv_1"
pin = "A"
output = "Y"
# slew_ns is the index slew, load_pf the external load outside the cell
points = [
  { slew_ns = 1.28768575, load_pf = 0.12458615, kind = "last-interval centre" },
  { slew_ns = 0.0371, load_pf = 0.00211, kind = "drawn" },
]
