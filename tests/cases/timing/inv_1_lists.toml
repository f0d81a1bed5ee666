# inv_1 A to Y on two slews and the two largest loads of the kit's lists, for the warm timing rerun in tests/unit/test_timing_warm.cpp.
# Its first point settles neither in the planned window of 645 ps nor in 1.29 ns, so the cold run stores two unfinished entries.
# Slews are in ns and loads in pF, as in data/index_lists.toml.

kit_liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

[[arc]]
cell = "inv_1"
pin = "A"
output = "Y"
slews_ns = [0.01, 0.0531329]
loads_pf = [0.0678883, 0.181284]
added_slews_ns = []
added_loads_pf = []
