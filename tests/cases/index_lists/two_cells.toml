# Generated file, written by write_index_lists in test_index_lists.cpp from two_cells.lib with einvp_1:A:slew:0.0301 and nand2_1:B:load:0.002
# from the kit's Liberty tests/cases/index_lists/two_cells.lib.
# Do not edit it. Run the command again to regenerate it.
# Slews are in ns and loads in pF. The loads are the kit's total output net capacitance,
# which on a three-state arc includes the output's own kit_z_pf.

kit_liberty = "tests/cases/index_lists/two_cells.lib"

[[arc]]
cell = "nand2_1"
pin = "A"
output = "Y"
slews_ns = [0.01, 0.0230506, 0.0531329]
loads_pf = [0.0005, 0.00131655, 0.00346659]
added_slews_ns = []
added_loads_pf = []

[[arc]]
cell = "nand2_1"
pin = "B"
output = "Y"
slews_ns = [0.01, 0.0230506, 0.0531329]
loads_pf = [0.0005, 0.00131655, 0.002, 0.00346659]
added_slews_ns = []
added_loads_pf = [0.002]

[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
slews_ns = [0.01, 0.0230506, 0.0301, 0.0531329]
loads_pf = [0.0024256, 0.00308298, 0.00460466]
kit_z_pf = 0.001926
added_slews_ns = [0.0301]
added_loads_pf = []
