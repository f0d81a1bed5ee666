# Stack studies

The Stack studies section of every corner report repeats the stack analyses of the two reference documents on the cells. You can read its figures beside the documents' own, but none of them is a pass mark, and no library value follows from them.

## The lecture's model

The lecture on subthreshold and gate leakage current (Design and Analysis of VLSI Subsystems, Lecture 70: Subthreshold leakage current and Gate leakage current) models a stacked OFF device's subthreshold current as Ioff 10^((Vgs + eta (Vds - VDD) - k_gamma Vsb) / S), with the body at the rail. `data/stack_studies.toml` holds the lecture's parameters and the figures it prints, each with the slide it is printed on, because the transcript garbles some slides.

| parameter | value | where the lecture gives it |
|---|---|---|
| S | 0.1 V per decade | the 101 working after the slide at 25:09 |
| eta | 0.1 | the same working |
| k_gamma | 0.066 | not stated, and it follows from the 1.266 (1 + 2 eta + k_gamma) on the slide at 00:43 |
| Vt | 0.3 V | the text after the slide at 06:48 |
| VDD | 1 V | the slide at 14:31 |

The report solves the model exactly for the lecture's six 3-input NAND vectors (the worked values for 001, 010, 000, 011, 100 and 101) and prints each node voltage and factor beside the lecture's figure. Every solved factor agrees with the printed one to its printed digits, and the report lists the slides whose working is garbled. The lecture's bit order is explained in [the leakage split](leakage.md#leakage-split), and its 001 is !A&!B&C.

## sky130's own parameters

`ugli devices` sweeps the two devices of the stacks alone in one circuit, sized as the kit's netlist sizes nand3_1's NMOS stack (sky130_fd_pr__nfet_01v8, W 0.65 um, L 0.15 um) and nor4_1's PMOS stack (sky130_fd_pr__pfet_01v8_hvt, W 1 um, L 0.15 um). It fits a least-squares line to the base-10 logarithm of BSIM4's channel current (`@m...[id]`) over each range below, in the NMOS sense.

| parameter | swept | range | held at |
|---|---|---|---|
| S | vgs | -0.1 V to 0.2 V | vds = VDD, vsb = 0 |
| eta | vds | 0.1 V to VDD | vgs = 0, vsb = 0 |
| k_gamma | vsb | 0 to 0.2 V | vgs = 0, vds = VDD |

A fit stops with an error when its range holds fewer than three points, when a current is not a positive number, when the current changes by less than 0.05 decades across the range, or when it moves the wrong way. BSIM4's vth at vgs = 0, vds = VDD and vsb = 0 stands for the lecture's Vt. The report gives each fit's range, point count, change and worst residual. The results go to `build/results/devices/<corner>.json`, and the sweeps are cached like every other point.

## nand3_1 against the lecture

For nand3_1's vectors in the lecture's order, the stack current is the channel current of the OFF device nearest VGND, divided by the channel current of the one OFF device of 011, which the lecture takes as Ioff. The report prints each ratio in both views beside the lecture's factor and beside the same model solved with sky130's parameters, with the intermediate node voltages and the junction currents into those nodes. Where the two views' ratios lie more than 20% apart, a sentence gives the junction current that the plain view's default junctions take out of the nodes.

## Stack depth

The stack-depth table follows Gate Oxide Leakage and Subthreshold Current Analysis in Different CMOS Technologies (the stack analysis of section 3 and Table 3 of section 4). Its rows are NMOS depth 1 to 3 (inv_1 with A low, nand2_1 and nand3_1 with every input low) and PMOS depth 1 to 4 (inv_1 with A high, and nor4_1 with the one to four devices nearest VPWR high and the rest low). A row whose vector leaves a number of OFF devices other than its depth is refused. The subthreshold column is the channel current of the stack's OFF device nearest its own rail (VGND or VPWR), because the n-well injects current into every intermediate node of a PMOS stack. The gate, junction, GIDL and total columns are the cell's leakage split as equivalent supply currents. The sky130 cards model no gate current, so the paper's rise of gate current with depth has no counterpart here.

## Figures of the committed sample

The figures below are from the committed tt_025C_1v80 sample (`make -j6 sample CORNER=tt_025C_1v80` at commit 1658603 with an empty cache).

| figure | extracted view | plain view |
|---|---|---|
| nfet_01v8 S, eta, k_gamma | 88.6 mV per decade, 0.0519, 0.235 | the same sweeps |
| pfet_01v8_hvt S, eta, k_gamma | 77.6 mV per decade, 0.0399, 0.256 | the same sweeps |
| nand3_1 000 over 011 (the lecture's model solved again with its own parameters 0.1016, with sky130's 0.0888) | 0.0373 | 0.0155 |
| nand3_1 101 over 011 (the lecture's model solved again with its own parameters 0.5012, with sky130's 0.356) | 0.762 | 0.758 |
| NMOS subthreshold current, depth 1, 2 and 3 (fA) | 113.1, 8.743, 4.214 | 113.1, 7.348, 1.757 |
| PMOS subthreshold current in nor4_1, depth 1 to 4 (fA) | 3.133, 0.4292, 0.1823, 0.08989 | 3.095, 0.076, 0.002146, 0.0001002 |

The lecture's model carries the trend but not the figures. Its linear DIBL term fits sky130's vds sweep with a worst residual of 0.14 decades for the nfet. In 100 and 101 the ON device at Y passes 1.57 V and 1.51 V rather than VDD - Vt (1.03 V), because it carries only the stack's femtoamperes.
