# Generated file, written by write_refinement in test_refinement.cpp
# from the refinement runs at commit f98c2f8 with local changes, at tt_025C_1v80.
# Do not edit it. Run make refine to regenerate it and the index lists.
# Slews are in ns and loads in pF on the kit's index, the total output net capacitance. Each point
# is the midpoint of an interval in which the table missed a simulation by more than 5% or 2 ps,
# whichever is larger, and its figures are those of the worst midpoint or cell centre that counted
# against the interval in the pass that added it.

commit = "f98c2f8"
local_changes = true
corners = ["tt_025C_1v80"]

[[arc]]
corner = "tt_025C_1v80"
cell = "nand2_1"
pin = "A"
output = "Y"
passes = 1
settled = false
added_slews_ns = []
added_loads_pf = []

[arc.missing]
table = "cell_fall"
slew_ns = 0.01
load_pf = 0.00238
interpolated_ps = 31.25
simulated_ps = 35.5
error_pct = 11.97

[[arc]]
corner = "tt_025C_1v80"
cell = "nand2_1"
pin = "B"
output = "Y"
passes = 2
settled = true
added_slews_ns = []
added_loads_pf = [0.00239157]

[[arc.point]]
axis = "load"
value = 0.00239157
pass = 1
table = "rise_transition"
slew_ns = 0.0531329
load_pf = 0.00239157
interpolated_ps = 40.0
simulated_ps = 44.5
error_pct = 10.11

[[arc]]
corner = "tt_025C_1v80"
cell = "einvp_1"
pin = "A"
output = "Z"
passes = 3
settled = true
added_slews_ns = [0.03809175]
added_loads_pf = [0.00275429]

[[arc.point]]
axis = "slew"
value = 0.03809175
pass = 1
table = "cell_fall"
slew_ns = 0.03809175
load_pf = 0.0024256
interpolated_ps = 29.6412
simulated_ps = 33.0518
error_pct = 10.32

[[arc.point]]
axis = "load"
value = 0.00275429
pass = 2
table = "cell_rise"
slew_ns = 0.01
load_pf = 0.00275429
interpolated_ps = 20.0
simulated_ps = 22.5
error_pct = 11.11
