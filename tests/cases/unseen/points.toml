# Generated file, written by tools/unseen_points.py --seed 17 --index-lists data/index_lists.toml --out tests/cases/unseen/points.toml
# from the committed index lists. Do not edit it. Run the command again to regenerate it.
# slew_ns is the index slew. load_pf is the external load outside the cell, so a three-state
# table's index is load_pf plus the written capacitance of the output.

seed = 17
index_lists_sha256 = "04aaffc20afc204d9e61976873c8ca332e35f92fef62c24decedee36e16200bf"

[[arc]]
cell = "nand3_1"
pin = "A"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.101669, kind = "last-interval centre" },
  { slew_ns = 0.0331049, load_pf = 0.000555047, kind = "drawn" },
  { slew_ns = 0.0189252, load_pf = 0.00239727, kind = "drawn" },
  { slew_ns = 0.43845, load_pf = 0.0160379, kind = "drawn" },
  { slew_ns = 0.954922, load_pf = 0.0343517, kind = "drawn" },
  { slew_ns = 1.36096, load_pf = 0.0491367, kind = "drawn" },
]

[[arc]]
cell = "nand3_1"
pin = "B"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.101669, kind = "last-interval centre" },
  { slew_ns = 0.355156, load_pf = 0.0025676, kind = "drawn" },
  { slew_ns = 0.907002, load_pf = 0.00482472, kind = "drawn" },
  { slew_ns = 0.0593211, load_pf = 0.0713844, kind = "drawn" },
  { slew_ns = 0.752558, load_pf = 0.00269756, kind = "drawn" },
  { slew_ns = 0.0722955, load_pf = 0.0385163, kind = "drawn" },
]

[[arc]]
cell = "nand3_1"
pin = "C"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.101669, kind = "last-interval centre" },
  { slew_ns = 0.019076, load_pf = 0.00549267, kind = "drawn" },
  { slew_ns = 1.17332, load_pf = 0.000803493, kind = "drawn" },
  { slew_ns = 0.0731364, load_pf = 0.113442, kind = "drawn" },
  { slew_ns = 0.0871352, load_pf = 0.00789384, kind = "drawn" },
  { slew_ns = 0.474132, load_pf = 0.00158642, kind = "drawn" },
]

[[arc]]
cell = "nor4_1"
pin = "A"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.0272693, kind = "last-interval centre" },
  { slew_ns = 0.0326839, load_pf = 0.00546668, kind = "drawn" },
  { slew_ns = 0.186547, load_pf = 0.0076521, kind = "drawn" },
  { slew_ns = 0.239711, load_pf = 0.000536849, kind = "drawn" },
  { slew_ns = 0.227085, load_pf = 0.0082917, kind = "drawn" },
  { slew_ns = 0.0399042, load_pf = 0.00148842, kind = "drawn" },
]

[[arc]]
cell = "nor4_1"
pin = "B"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.0272693, kind = "last-interval centre" },
  { slew_ns = 0.0347812, load_pf = 0.0152901, kind = "drawn" },
  { slew_ns = 0.0251346, load_pf = 0.0239413, kind = "drawn" },
  { slew_ns = 0.0150767, load_pf = 0.0066032, kind = "drawn" },
  { slew_ns = 0.0148425, load_pf = 0.00251749, kind = "drawn" },
  { slew_ns = 0.0858645, load_pf = 0.00197029, kind = "drawn" },
]

[[arc]]
cell = "nor4_1"
pin = "C"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.0272693, kind = "last-interval centre" },
  { slew_ns = 0.0350022, load_pf = 0.00145566, kind = "drawn" },
  { slew_ns = 0.117767, load_pf = 0.033182, kind = "drawn" },
  { slew_ns = 1.13589, load_pf = 0.00222503, kind = "drawn" },
  { slew_ns = 0.0418919, load_pf = 0.00782228, kind = "drawn" },
  { slew_ns = 0.0797998, load_pf = 0.00145664, kind = "drawn" },
]

[[arc]]
cell = "nor4_1"
pin = "D"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.0272693, kind = "last-interval centre" },
  { slew_ns = 0.133059, load_pf = 0.000589792, kind = "drawn" },
  { slew_ns = 0.018211, load_pf = 0.00577594, kind = "drawn" },
  { slew_ns = 0.350618, load_pf = 0.0099154, kind = "drawn" },
  { slew_ns = 0.0856484, load_pf = 0.00253342, kind = "drawn" },
  { slew_ns = 0.0162786, load_pf = 0.00752208, kind = "drawn" },
]

[[arc]]
cell = "a2111oi_0"
pin = "A1"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.0161803, kind = "last-interval centre" },
  { slew_ns = 0.0466324, load_pf = 0.0118389, kind = "drawn" },
  { slew_ns = 0.306806, load_pf = 0.0080001, kind = "drawn" },
  { slew_ns = 0.992376, load_pf = 0.00074044, kind = "drawn" },
  { slew_ns = 0.0826576, load_pf = 0.00133199, kind = "drawn" },
  { slew_ns = 0.0760902, load_pf = 0.0141393, kind = "drawn" },
]

[[arc]]
cell = "a2111oi_0"
pin = "A2"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.0161803, kind = "last-interval centre" },
  { slew_ns = 0.552507, load_pf = 0.00821918, kind = "drawn" },
  { slew_ns = 1.07546, load_pf = 0.000866804, kind = "drawn" },
  { slew_ns = 0.035877, load_pf = 0.000612518, kind = "drawn" },
  { slew_ns = 0.0429843, load_pf = 0.00341183, kind = "drawn" },
  { slew_ns = 0.211407, load_pf = 0.0020056, kind = "drawn" },
]

[[arc]]
cell = "a2111oi_0"
pin = "B1"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.0161803, kind = "last-interval centre" },
  { slew_ns = 0.0161838, load_pf = 0.00728873, kind = "drawn" },
  { slew_ns = 1.09687, load_pf = 0.00191089, kind = "drawn" },
  { slew_ns = 0.220289, load_pf = 0.0181273, kind = "drawn" },
  { slew_ns = 0.629973, load_pf = 0.00437397, kind = "drawn" },
  { slew_ns = 0.0373721, load_pf = 0.00297524, kind = "drawn" },
]

[[arc]]
cell = "a2111oi_0"
pin = "C1"
output = "Y"
points = [
  { slew_ns = 1.07537, load_pf = 0.0161803, kind = "last-interval centre" },
  { slew_ns = 0.0889334, load_pf = 0.00119359, kind = "drawn" },
  { slew_ns = 0.0479319, load_pf = 0.00140557, kind = "drawn" },
  { slew_ns = 0.034922, load_pf = 0.012416, kind = "drawn" },
  { slew_ns = 0.401833, load_pf = 0.0155441, kind = "drawn" },
  { slew_ns = 1.37739, load_pf = 0.000701713, kind = "drawn" },
]

[[arc]]
cell = "a2111oi_0"
pin = "D1"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.0161803, kind = "last-interval centre" },
  { slew_ns = 0.0134805, load_pf = 0.00162048, kind = "drawn" },
  { slew_ns = 0.0351584, load_pf = 0.000567569, kind = "drawn" },
  { slew_ns = 0.109589, load_pf = 0.00457285, kind = "drawn" },
  { slew_ns = 0.0456161, load_pf = 0.00149875, kind = "drawn" },
  { slew_ns = 0.111164, load_pf = 0.00238108, kind = "drawn" },
]

[[arc]]
cell = "einvp_1"
pin = "A"
output = "Z"
points = [
  { slew_ns = 1.28769, load_pf = 0.0550706, kind = "last-interval centre" },
  { slew_ns = 0.383546, load_pf = 0.00675189, kind = "drawn" },
  { slew_ns = 0.0753513, load_pf = 0.0291016, kind = "drawn" },
  { slew_ns = 0.41281, load_pf = 0.000885808, kind = "drawn" },
  { slew_ns = 0.012676, load_pf = 0.0112698, kind = "drawn" },
  { slew_ns = 0.0112785, load_pf = 0.000666828, kind = "drawn" },
]

[[arc]]
cell = "ebufn_2"
pin = "A"
output = "Z"
points = [
  { slew_ns = 1.07537, load_pf = 0.0876923, kind = "last-interval centre" },
  { slew_ns = 0.252213, load_pf = 0.0023957, kind = "drawn" },
  { slew_ns = 0.148646, load_pf = 0.000976174, kind = "drawn" },
  { slew_ns = 0.529392, load_pf = 0.0314921, kind = "drawn" },
  { slew_ns = 0.0655483, load_pf = 0.0253301, kind = "drawn" },
  { slew_ns = 0.0490477, load_pf = 0.00229713, kind = "drawn" },
]

[[arc]]
cell = "ebufn_8"
pin = "A"
output = "Z"
points = [
  { slew_ns = 1.07537, load_pf = 0.253449, kind = "last-interval centre" },
  { slew_ns = 1.184, load_pf = 0.0105183, kind = "drawn" },
  { slew_ns = 0.018101, load_pf = 0.347278, kind = "drawn" },
  { slew_ns = 0.888631, load_pf = 0.121586, kind = "drawn" },
  { slew_ns = 0.336494, load_pf = 0.165061, kind = "drawn" },
  { slew_ns = 0.839113, load_pf = 0.00364477, kind = "drawn" },
]

[[arc]]
cell = "inv_1"
pin = "A"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.124586, kind = "last-interval centre" },
  { slew_ns = 0.0822527, load_pf = 0.00198845, kind = "drawn" },
  { slew_ns = 0.237056, load_pf = 0.0075685, kind = "drawn" },
  { slew_ns = 0.0606615, load_pf = 0.0201322, kind = "drawn" },
  { slew_ns = 0.228061, load_pf = 0.00114334, kind = "drawn" },
  { slew_ns = 0.342583, load_pf = 0.0301437, kind = "drawn" },
]

[[arc]]
cell = "buf_1"
pin = "A"
output = "X"
points = [
  { slew_ns = 1.07537, load_pf = 0.0907387, kind = "last-interval centre" },
  { slew_ns = 0.862492, load_pf = 0.000544259, kind = "drawn" },
  { slew_ns = 0.0876427, load_pf = 0.0935009, kind = "drawn" },
  { slew_ns = 0.0257138, load_pf = 0.096439, kind = "drawn" },
  { slew_ns = 0.397796, load_pf = 0.000825793, kind = "drawn" },
  { slew_ns = 1.3941, load_pf = 0.00427126, kind = "drawn" },
]

[[arc]]
cell = "nand2_1"
pin = "A"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.114961, kind = "last-interval centre" },
  { slew_ns = 0.130835, load_pf = 0.0278962, kind = "drawn" },
  { slew_ns = 0.0374559, load_pf = 0.00435632, kind = "drawn" },
  { slew_ns = 0.0306754, load_pf = 0.002671, kind = "drawn" },
  { slew_ns = 0.0470464, load_pf = 0.00161403, kind = "drawn" },
  { slew_ns = 0.17154, load_pf = 0.0477016, kind = "drawn" },
]

[[arc]]
cell = "nand2_1"
pin = "B"
output = "Y"
points = [
  { slew_ns = 1.28769, load_pf = 0.114961, kind = "last-interval centre" },
  { slew_ns = 0.223936, load_pf = 0.0164973, kind = "drawn" },
  { slew_ns = 1.05256, load_pf = 0.0551983, kind = "drawn" },
  { slew_ns = 0.0246991, load_pf = 0.0420103, kind = "drawn" },
  { slew_ns = 0.934759, load_pf = 0.0806259, kind = "drawn" },
  { slew_ns = 0.0398659, load_pf = 0.00579364, kind = "drawn" },
]
