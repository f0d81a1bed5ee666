# Leakage, pin capacitance and timing at tt_025C_1v80

This report was written by `ugli report --kit sky130A --corner tt_025C_1v80 --view extracted --cells nand3_1,nor4_1,a2111oi_0,einvp_1,ebufn_2,ebufn_8,inv_1,buf_1,nand2_1 --library build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib --results build/results/tt_025C_1v80.json --compare build/results/plain/tt_025C_1v80-stack.json --devices build/results/devices/tt_025C_1v80.json --signoff build/signoff/ugli --check build/check/tt_025C_1v80.json --paths build/check/paths_tt_025C_1v80.json --pending signoff/pending --out build/reports/tt_025C_1v80.md` from the results of `ugli merge --out build/results/tt_025C_1v80.json build/results/tt_025C_1v80/nand3_1.json build/results/tt_025C_1v80/nor4_1.json build/results/tt_025C_1v80/a2111oi_0.json build/results/tt_025C_1v80/einvp_1.json build/results/tt_025C_1v80/ebufn_2.json build/results/tt_025C_1v80/ebufn_8.json build/results/tt_025C_1v80/inv_1.json build/results/tt_025C_1v80/buf_1.json build/results/tt_025C_1v80/nand2_1.json`. The corner is section tt at 1.80 V and 25 C, simulated with ngspice-45 on the extracted netlists of kit sky130A. It describes the library `build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib`, written from the same results. It holds every one of the catalogue's 9 cells.

## Failed points

No point failed.

## Simulation cost

Each worker looks every point up in the cache before it simulates, and loads its one circuit, the cell's fixture, into its own session at the first point that the cache does not hold. A worker whose points were all stored loads no circuit and runs no analysis. The analyses run are the operating points and transients simulated, and the cache hits are the points read back instead. A refused entry did not parse or named another key, and its point was simulated again. CPU seconds are the worker's process time around each `bg_run`.

| cell | circuit loads | analyses run | operating points | s per operating point | transients | s per transient | cache hits | entries refused |
|---|---|---|---|---|---|---|---|---|
| nand3_1 | 1 | 385 | 65 | 0.0050 | 320 | 0.0318 | 0 | 0 |
| nor4_1 | 1 | 598 | 130 | 0.0100 | 468 | 0.0647 | 0 | 0 |
| a2111oi_0 | 1 | 1481 | 257 | 0.0049 | 1224 | 0.0744 | 0 | 0 |
| einvp_1 | 1 | 167 | 49 | 0.0021 | 118 | 0.0349 | 0 | 0 |
| ebufn_2 | 1 | 153 | 49 | 0.0035 | 104 | 0.0779 | 0 | 0 |
| ebufn_8 | 1 | 153 | 49 | 0.0046 | 104 | 0.2352 | 0 | 0 |
| inv_1 | 1 | 198 | 17 | 0.0005 | 181 | 0.0120 | 0 | 0 |
| buf_1 | 1 | 116 | 17 | 0.0020 | 99 | 0.0349 | 0 | 0 |
| nand2_1 | 1 | 293 | 33 | 0.0014 | 260 | 0.0225 | 0 | 0 |
| all cells | 9 | 3544 | | | | | 0 | 0 |

## Leakage

Each value is the power delivered by all DC sources at gmin 1e-17. The change is the move to gmin 1e-18, accepted below 1% or 1 fW. Where the step to 1e-18 has no accepted solve, the change is the move from gmin 1e-16 under the same limit, and the table names that step. A disabled three-state output is held at 0 and at VDD, the Liberty value is the larger, and the current into the output is given for both. Each point is solved on the first rung of the solver ladder whose point passes every rule, and the rung's reltol and abstol are given. A rung counts only for a point whose delivered current is at least 100 times its abstol. The ladder is listed under Manifest.

### nand3_1

Mean leakage 1.088 pW over 8 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A&!B&!C | Y free | 0.0099881 | 0.0279 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&C | Y free | 0.017743 | 0.032 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&!C | Y free | 0.018356 | 0.0334 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&C | Y free | 0.2049 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&!C | Y free | 0.018107 | 0.0835 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&C | Y free | 0.15732 | 0.078 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&!C | Y free | 0.1527 | 0.125 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&C | Y free | 8.1214 | 0.0875 | reltol 1e-05, abstol 1e-19 | ok |

### nor4_1

Mean leakage 1.45 pW over 16 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A&!B&!C&!D | Y free | 0.81692 | 0.117 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&!C&D | Y free | 2.7078 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&C&!D | Y free | 0.12558 | 0.0654 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&C&D | Y free | 2.7007 | 0.0305 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&!C&!D | Y free | 0.099961 | 0.108 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&!C&D | Y free | 2.7011 | 0.0314 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&C&!D | Y free | 0.12188 | 0.0665 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&C&D | Y free | 2.7004 | 0.0309 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&!C&!D | Y free | 0.089813 | 0.148 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&!C&D | Y free | 2.7013 | 0.0321 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&C&!D | Y free | 0.12206 | 0.0666 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&C&D | Y free | 2.7005 | 0.031 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&!C&!D | Y free | 0.096326 | 0.108 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&!C&D | Y free | 2.7008 | 0.0319 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&C&!D | Y free | 0.12167 | 0.0661 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&C&D | Y free | 2.7004 | 0.0311 | reltol 1e-05, abstol 1e-19 | ok |

### a2111oi_0

Mean leakage 1.359 pW over 32 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A1&!A2&!B1&!C1&!D1 | Y free | 0.16886 | 0.121 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&!B1&!C1&D1 | Y free | 2.5825 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&!B1&C1&!D1 | Y free | 0.13705 | 0.0663 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&!B1&C1&D1 | Y free | 2.5735 | 0.0304 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&B1&!C1&!D1 | Y free | 0.1118 | 0.108 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&B1&!C1&D1 | Y free | 2.5737 | 0.0315 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&B1&C1&!D1 | Y free | 0.13206 | 0.0666 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&B1&C1&D1 | Y free | 2.5729 | 0.031 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&!C1&!D1 | Y free | 0.21893 | 0.117 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&!C1&D1 | Y free | 2.5825 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&C1&!D1 | Y free | 0.13705 | 0.066 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&C1&D1 | Y free | 2.5735 | 0.0304 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&!C1&!D1 | Y free | 0.1118 | 0.108 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&!C1&D1 | Y free | 2.5737 | 0.0315 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&C1&!D1 | Y free | 0.13206 | 0.0667 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&C1&D1 | Y free | 2.5729 | 0.031 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&!C1&!D1 | Y free | 0.20582 | 0.163 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&!C1&D1 | Y free | 2.5825 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&C1&!D1 | Y free | 0.13705 | 0.0658 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&C1&D1 | Y free | 2.5735 | 0.0304 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&!C1&!D1 | Y free | 0.1118 | 0.108 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&!C1&D1 | Y free | 2.5737 | 0.0315 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&C1&!D1 | Y free | 0.13206 | 0.0668 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&C1&D1 | Y free | 2.5729 | 0.031 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&!C1&!D1 | Y free | 0.1741 | 0.166 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&!C1&D1 | Y free | 2.5753 | 0.0313 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&C1&!D1 | Y free | 0.13319 | 0.0666 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&C1&D1 | Y free | 2.5732 | 0.0308 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&B1&!C1&!D1 | Y free | 0.10798 | 0.108 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&B1&!C1&D1 | Y free | 2.5734 | 0.0319 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&B1&C1&!D1 | Y free | 0.1318 | 0.0672 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&B1&C1&D1 | Y free | 2.5728 | 0.0312 | reltol 1e-05, abstol 1e-19 | ok |

### einvp_1

Mean leakage 3.489 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | reltol / abstol | status |
|---|---|---|---|---|---|---|
| !A&!TE | Z at 0 | 0.18098 | 0.0947 | -0.06985 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!TE | Z at VDD | 0.073915 | 0.0572 | 0.01037 | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE | Z free | 4.2575 | 0.0583 |  | reltol 1e-05, abstol 1e-19 | ok |
| A&!TE | Z at 0 | 2.7561 | 0.0596 | -1.5 | reltol 1e-05, abstol 1e-19 | ok |
| A&!TE | Z at VDD | 0.21372 | 0.106 | 0.08804 | reltol 1e-05, abstol 1e-19 | ok |
| A&TE | Z free | 6.7603 | 0.0583 |  | reltol 1e-05, abstol 1e-19 | ok |

### ebufn_2

Mean leakage 5.506 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | reltol / abstol | status |
|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 5.5241 | 0.117 |  | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE_B | Z at 0 | 8.0388 | 0.118 | -3.001 | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE_B | Z at VDD | 2.9523 | 0.214 | 0.1748 | reltol 1e-05, abstol 1e-19 | ok |
| A&!TE_B | Z free | 3.046 | 0.117 |  | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at 0 | 5.4151 | 0.191 | -0.1391 | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at VDD | 5.2 | 0.119 | 0.01953 | reltol 1e-05, abstol 1e-19 | ok |

### ebufn_8

Mean leakage 15.84 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | reltol / abstol | status |
|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 22.268 | 0.321 |  | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE_B | Z at 0 | 24.716 | 0.33 | -12 | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE_B | Z at VDD | 4.3697 | 0.7 | 0.6964 | reltol 1e-05, abstol 1e-19 | ok |
| A&!TE_B | Z free | 7.2518 | 0.321 |  | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at 0 | 9.1162 | 0.611 | -0.5527 | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at VDD | 8.2582 | 0.3 | 0.07597 | reltol 1e-05, abstol 1e-19 | ok |

### inv_1

Mean leakage 1.456 pW over 2 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A | Y free | 0.2049 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| A | Y free | 2.7078 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |

### buf_1

Mean leakage 2.75 pW over 2 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A | X free | 2.7504 | 0.0583 | reltol 1e-05, abstol 1e-19 | ok |
| A | X free | 2.7504 | 0.0583 | reltol 1e-05, abstol 1e-19 | ok |

### nand2_1

Mean leakage 1.448 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A&!B | Y free | 0.017609 | 0.0267 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B | Y free | 0.2049 | 0.0292 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B | Y free | 0.15715 | 0.0768 | reltol 1e-05, abstol 1e-19 | ok |
| A&B | Y free | 5.4136 | 0.0583 | reltol 1e-05, abstol 1e-19 | ok |

## Leakage split

Each vector's delivered power is split over the cell's transistors by Tellegen's theorem. At gmin 1e-17, in the solve with the ground rail at 0 V, the bench reads every transistor's BSIM4 operating point and forms four parts: the channel part (the channel current across vds, which is the subthreshold current of an OFF device, with the impact-ionisation current), the junction part (both diffusion junctions, each with its gmin conductance), the GIDL part (GIDL at the drain and GISL at the source) and the gate-tunnelling part. Each part is given as an equivalent supply current, its power over VDD. The parts must sum to the delivered power within 1%. A vector whose parts do not is listed below with its sum, and its total is still written. The gate part reads "not modelled" where no card sets igcmod or igbmod. Because the split is of power, a junction that sinks much current at a small bias, such as one at a stack's intermediate node, holds a small part, and the channel current that feeds it is counted in the channel part of the device above.

The parts of every vector sum to its delivered power within 1%.

### nand3_1 in the lecture's order

The lecture on subthreshold and gate leakage current works the 3-input NAND gate for the vectors 001, 010, 000, 011, 100 and 101. It writes each vector's bits from the top of the NMOS stack, the device at the output, down to the device at ground. In nand3_1's netlist the NMOS stack runs from Y through the devices driven by A, B, C to VGND, so the lecture's bits are the inputs A, B, C in that order, and its 001 is !A&!B&C. The extracted and plain views are given side by side. The plain figures come from `ugli merge --out build/results/plain/tt_025C_1v80-stack.json build/results/plain/tt_025C_1v80/inv_1.json build/results/plain/tt_025C_1v80/nand2_1.json build/results/plain/tt_025C_1v80/nand3_1.json build/results/plain/tt_025C_1v80/nor4_1.json`.

| lecture | when | total, extracted (fA) | total, plain (fA) | channel, extracted (fA) | channel, plain (fA) | junction, extracted (fA) | junction, plain (fA, BSIM4's default of 1e-14 A per junction) | GIDL, extracted (fA) | GIDL, plain (fA) | gate, extracted (fA) | gate, plain (fA) | parts against total, extracted | parts against total, plain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 001 | !A&!B&C | 9.857 | 32.62 | 9.193 | 22.2 | 0.6656 | 10.42 | 0 | 0 | not modelled | not modelled | +0.0097% | -0.0107% |
| 010 | !A&B&!C | 10.2 | 43.11 | 9.518 | 32.55 | 0.681 | 10.56 | 0 | 0 | not modelled | not modelled | +0.0132% | -0.0008% |
| 000 | !A&!B&!C | 5.549 | 31.05 | 4.879 | 20.59 | 0.6738 | 10.46 | 0 | 0 | not modelled | not modelled | +0.0661% | +0.0057% |
| 011 | !A&B&C | 113.8 | 123.2 | 113.2 | 113.2 | 0.6461 | 10.02 | 0 | 0 | not modelled | not modelled | 0.0000% | 0.0000% |
| 100 | A&!B&!C | 10.06 | 51.22 | 8.91 | 23.86 | 1.15 | 27.36 | 0 | 0 | not modelled | not modelled | +0.0058% | +0.0005% |
| 101 | A&!B&C | 87.4 | 115.8 | 86.29 | 89.04 | 1.116 | 26.74 | 0 | 0 | not modelled | not modelled | -0.0003% | +0.0010% |

### Every other vector

These vectors are given in the extracted view.

#### nand3_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| A&B&!C | Y free | 84.84 | 83.34 | 1.495 | 0 | not modelled | +0.0017% |
| A&B&C | Y free | 4512 | 13.71 | 0.9528 | 4497 | not modelled | 0.0000% |

#### nor4_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!B&!C&!D | Y free | 453.8 | 452.8 | 1.093 | 0 | not modelled | 0.0000% |
| !A&!B&!C&D | Y free | 1504 | 4.571 | 0.6797 | 1499 | not modelled | 0.0000% |
| !A&!B&C&!D | Y free | 69.77 | 17.23 | 0.8818 | 51.65 | not modelled | +0.0003% |
| !A&!B&C&D | Y free | 1500 | 0.6342 | 0.6848 | 1499 | not modelled | -0.0001% |
| !A&B&!C&!D | Y free | 55.53 | 14.84 | 1.163 | 39.53 | not modelled | -0.0002% |
| !A&B&!C&D | Y free | 1501 | 0.8399 | 0.6898 | 1499 | not modelled | 0.0000% |
| !A&B&C&!D | Y free | 67.71 | 14.73 | 0.8874 | 52.09 | not modelled | -0.0007% |
| !A&B&C&D | Y free | 1500 | 0.4695 | 0.6866 | 1499 | not modelled | 0.0000% |
| A&!B&!C&!D | Y free | 49.9 | 13.83 | 1.367 | 34.7 | not modelled | +0.0001% |
| A&!B&!C&D | Y free | 1501 | 0.9718 | 0.6922 | 1499 | not modelled | 0.0000% |
| A&!B&C&!D | Y free | 67.81 | 14.85 | 0.8898 | 52.07 | not modelled | -0.0011% |
| A&!B&C&D | Y free | 1500 | 0.4902 | 0.6866 | 1499 | not modelled | -0.0001% |
| A&B&!C&!D | Y free | 53.51 | 12.37 | 1.167 | 39.98 | not modelled | +0.0003% |
| A&B&!C&D | Y free | 1500 | 0.683 | 0.692 | 1499 | not modelled | 0.0000% |
| A&B&C&!D | Y free | 67.59 | 14.59 | 0.8892 | 52.12 | not modelled | +0.0009% |
| A&B&C&D | Y free | 1500 | 0.4349 | 0.6873 | 1499 | not modelled | -0.0001% |

#### a2111oi_0

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A1&!A2&!B1&!C1&!D1 | Y free | 93.81 | 93.02 | 0.7912 | 0 | not modelled | -0.0002% |
| !A1&!A2&!B1&!C1&D1 | Y free | 1435 | 5.926 | 0.5532 | 1428 | not modelled | 0.0000% |
| !A1&!A2&!B1&C1&!D1 | Y free | 76.14 | 19.01 | 0.7218 | 56.41 | not modelled | -0.0001% |
| !A1&!A2&!B1&C1&D1 | Y free | 1430 | 0.9518 | 0.5569 | 1428 | not modelled | 0.0000% |
| !A1&!A2&B1&!C1&!D1 | Y free | 62.11 | 16.76 | 0.8881 | 44.46 | not modelled | 0.0000% |
| !A1&!A2&B1&!C1&D1 | Y free | 1430 | 1.063 | 0.56 | 1428 | not modelled | 0.0000% |
| !A1&!A2&B1&C1&!D1 | Y free | 73.36 | 15.64 | 0.7249 | 57 | not modelled | +0.0004% |
| !A1&!A2&B1&C1&D1 | Y free | 1429 | 0.6101 | 0.5588 | 1428 | not modelled | 0.0000% |
| !A1&A2&!B1&!C1&!D1 | Y free | 121.6 | 120.8 | 0.7819 | 0 | not modelled | 0.0000% |
| !A1&A2&!B1&!C1&D1 | Y free | 1435 | 5.926 | 0.5532 | 1428 | not modelled | 0.0000% |
| !A1&A2&!B1&C1&!D1 | Y free | 76.14 | 19.01 | 0.7218 | 56.41 | not modelled | 0.0000% |
| !A1&A2&!B1&C1&D1 | Y free | 1430 | 0.9518 | 0.5569 | 1428 | not modelled | 0.0000% |
| !A1&A2&B1&!C1&!D1 | Y free | 62.11 | 16.76 | 0.8881 | 44.46 | not modelled | 0.0000% |
| !A1&A2&B1&!C1&D1 | Y free | 1430 | 1.063 | 0.56 | 1428 | not modelled | 0.0000% |
| !A1&A2&B1&C1&!D1 | Y free | 73.36 | 15.63 | 0.7249 | 57 | not modelled | -0.0005% |
| !A1&A2&B1&C1&D1 | Y free | 1429 | 0.6094 | 0.5588 | 1428 | not modelled | 0.0000% |
| A1&!A2&!B1&!C1&!D1 | Y free | 114.3 | 113.3 | 1.029 | 0 | not modelled | +0.0006% |
| A1&!A2&!B1&!C1&D1 | Y free | 1435 | 5.926 | 0.5532 | 1428 | not modelled | 0.0000% |
| A1&!A2&!B1&C1&!D1 | Y free | 76.14 | 19.01 | 0.7218 | 56.41 | not modelled | +0.0002% |
| A1&!A2&!B1&C1&D1 | Y free | 1430 | 0.9523 | 0.5569 | 1428 | not modelled | +0.0001% |
| A1&!A2&B1&!C1&!D1 | Y free | 62.11 | 16.76 | 0.8881 | 44.46 | not modelled | 0.0000% |
| A1&!A2&B1&!C1&D1 | Y free | 1430 | 1.063 | 0.56 | 1428 | not modelled | 0.0000% |
| A1&!A2&B1&C1&!D1 | Y free | 73.36 | 15.64 | 0.7249 | 57 | not modelled | +0.0001% |
| A1&!A2&B1&C1&D1 | Y free | 1429 | 0.6094 | 0.5588 | 1428 | not modelled | 0.0000% |
| A1&A2&!B1&!C1&!D1 | Y free | 96.72 | 28.77 | 1.522 | 66.43 | not modelled | +0.0001% |
| A1&A2&!B1&!C1&D1 | Y free | 1431 | 1.954 | 0.5641 | 1428 | not modelled | 0.0000% |
| A1&A2&!B1&C1&!D1 | Y free | 73.99 | 16.4 | 0.729 | 56.87 | not modelled | -0.0002% |
| A1&A2&!B1&C1&D1 | Y free | 1430 | 0.7606 | 0.5584 | 1428 | not modelled | 0.0000% |
| A1&A2&B1&!C1&!D1 | Y free | 59.99 | 14.16 | 0.8944 | 44.93 | not modelled | -0.0005% |
| A1&A2&B1&!C1&D1 | Y free | 1430 | 0.8748 | 0.5618 | 1428 | not modelled | +0.0001% |
| A1&A2&B1&C1&!D1 | Y free | 73.22 | 15.46 | 0.7262 | 57.04 | not modelled | -0.0004% |
| A1&A2&B1&C1&D1 | Y free | 1429 | 0.5561 | 0.5595 | 1428 | not modelled | 0.0000% |

#### einvp_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!TE | Z at 0 | 100.5 | 47.46 | 1.446 | 51.63 | not modelled | 0.0000% |
| !A&!TE | Z at VDD | 41.06 | 39.88 | 1.187 | 0 | not modelled | +0.0034% |
| !A&TE | Z free | 2365 | 115.5 | 1.089 | 2249 | not modelled | 0.0000% |
| A&!TE | Z at 0 | 1531 | 30.91 | 1.178 | 1499 | not modelled | 0.0000% |
| A&!TE | Z at VDD | 118.7 | 116.6 | 2.147 | 0 | not modelled | +0.0005% |
| A&TE | Z free | 3756 | 6.931 | 1.115 | 3748 | not modelled | 0.0000% |

#### ebufn_2

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 3069 | 69.57 | 1.24 | 2998 | not modelled | 0.0000% |
| !A&TE_B | Z at 0 | 4466 | 38.33 | 1.306 | 4426 | not modelled | 0.0000% |
| !A&TE_B | Z at VDD | 1640 | 208.8 | 3.098 | 1428 | not modelled | -0.0001% |
| A&!TE_B | Z free | 1692 | 262.5 | 1.476 | 1428 | not modelled | 0.0000% |
| A&TE_B | Z at 0 | 3008 | 46.73 | 2.92 | 2959 | not modelled | 0.0000% |
| A&TE_B | Z at VDD | 2889 | 30.84 | 1.583 | 2856 | not modelled | +0.0001% |

#### ebufn_8

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 1.237e+04 | 376.1 | 2.209 | 1.199e+04 | not modelled | 0.0000% |
| !A&TE_B | Z at 0 | 1.373e+04 | 237.3 | 2.307 | 1.349e+04 | not modelled | +0.0001% |
| !A&TE_B | Z at VDD | 2428 | 921.3 | 7.209 | 1499 | not modelled | -0.0002% |
| A&!TE_B | Z free | 4029 | 1028 | 2.8 | 2998 | not modelled | 0.0000% |
| A&TE_B | Z at 0 | 5065 | 152.4 | 4.932 | 4907 | not modelled | 0.0000% |
| A&TE_B | Z at VDD | 4588 | 87.63 | 3.008 | 4497 | not modelled | 0.0000% |

#### inv_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A | Y free | 113.8 | 113.2 | 0.6461 | 0 | not modelled | 0.0000% |
| A | Y free | 1504 | 4.571 | 0.6797 | 1499 | not modelled | 0.0000% |

#### buf_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A | X free | 1528 | 70.68 | 1.142 | 1456 | not modelled | 0.0000% |
| A | X free | 1528 | 70.68 | 1.142 | 1456 | not modelled | 0.0000% |

#### nand2_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!B | Y free | 9.783 | 9.12 | 0.6622 | 0 | not modelled | -0.0005% |
| !A&B | Y free | 113.8 | 113.2 | 0.6461 | 0 | not modelled | 0.0000% |
| A&!B | Y free | 87.31 | 86.27 | 1.035 | 0 | not modelled | +0.0003% |
| A&B | Y free | 3008 | 9.142 | 0.2731 | 2998 | not modelled | 0.0000% |

## Stack studies

These studies repeat the stack analyses of the two reference documents on the cells. They are reports, and no figure here is a pass mark. The extracted figures come from `ugli merge --out build/results/tt_025C_1v80.json build/results/tt_025C_1v80/nand3_1.json build/results/tt_025C_1v80/nor4_1.json build/results/tt_025C_1v80/a2111oi_0.json build/results/tt_025C_1v80/einvp_1.json build/results/tt_025C_1v80/ebufn_2.json build/results/tt_025C_1v80/ebufn_8.json build/results/tt_025C_1v80/inv_1.json build/results/tt_025C_1v80/buf_1.json build/results/tt_025C_1v80/nand2_1.json`, the plain figures from `ugli merge --out build/results/plain/tt_025C_1v80-stack.json build/results/plain/tt_025C_1v80/inv_1.json build/results/plain/tt_025C_1v80/nand2_1.json build/results/plain/tt_025C_1v80/nand3_1.json build/results/plain/tt_025C_1v80/nor4_1.json`. All are at tt_025C_1v80 with ngspice-45.

### The lecture's model with its own parameters

The lecture on subthreshold and gate leakage current models a stacked OFF device's subthreshold current as Ioff 10^((Vgs + eta (Vds - VDD) - k_gamma Vsb) / S), with the body at the rail. The parameters below are the lecture's, as `data/stack_studies.toml` reads them and says where they are printed.

| parameter | value | where the lecture gives it |
|---|---|---|
| S (V per decade) | 0.1 | the 101 working after the slide at 25:09 ("The S is 0.1 and eta is 0.1") |
| eta | 0.1 | the same working |
| k_gamma | 0.066 | not stated; the slide at 00:43 writes 1.266 Vx = 0.07 V, and its 1.266 is 1 + 2 eta + k_gamma |
| Vt (V) | 0.3 | the text after the slide at 06:48 ("0.3 volts or the Vt value"), and the 101 working's 10^-0.3, which is 10^(-eta Vt / S) |
| VDD (V) | 1 | the slide at 14:31, whose static power is the current times 1, and its text ("configured to the V_{dd} value of 1 volts") |

Each stack is reduced as the lecture reduces it. ON devices at the output's end pass VDD - Vt, ON devices at the rail pass 0 V, and an ON device between two OFF devices joins their nodes. Every OFF device then carries the same current, which fixes the node voltages. Every exponent is linear in the node voltages, so the solve is exact. Nodes are given from the output's end down, in volts above the rail.

| lecture | OFF devices | upper node (V) | lower node (V) | node the lecture prints (V) | factor (I / Ioff) | factor the lecture prints | solved against printed |
|---|---|---|---|---|---|---|---|
| 001 | 2 | 0.07899 | 0 | none | 0.1199 | 0.1199 (the slide at 14:31) | agrees to the printed digits |
| 010 | 2 | 0.07899 | 0.07899 | none | 0.1199 | 0.1199 (the slide at 20:05) | agrees to the printed digits |
| 000 | 3 | 0.08519 | 0.006729 | none | 0.1016 | 0.101 (the slide at 23:07) | agrees to the printed digits |
| 011 | 1 | 0 | 0 | none | 1 | 1 (the slide at 23:59, as Isub = Ioff) | agrees to the printed digits |
| 100 | 2 | 0.7 | 0.05529 | 0.05529 (lower node, the slide at 00:43, agrees to the printed digits) | 0.1136 | 0.1135 (the slide at 25:09) | agrees to the printed digits |
| 101 | 1 | 0.7 | 0 | none | 0.5012 | 0.5011 (the slide at 27:40) | agrees to the printed digits |

- 000: The slide at 23:07 gives 0.543 nA for 0.101 Ioff and the transcript 0.568 nA, while 0.101 times the lecture's Ioff of 5.63 nA is 0.569 nA.
- 100: The slide at 00:43 works this case but ends with 0.1199 Ioff, although its own exponent, 10^-0.9447, is 0.1136 Ioff. The transcript gives 0.1135 Ioff for it and 0.1199 Ioff for the 2-stack. The slide also writes 10^(-eta (Vx - 1) / S) for the lower device, where the working needs 10^(eta (Vx - 1) / S).
- 101: The slide at 27:40 writes gamma (-Vt) where the working has eta (-Vt).

### sky130's own parameters

Each device was swept alone by `ugli devices --kit sky130A --corner tt_025C_1v80 --run-dir build/run/devices/tt_025C_1v80 --cache build/cache --out build/results/devices/tt_025C_1v80.json` (1 circuit loads, 6 DC sweeps run, 0 from the cache, 0 cache entries refused) at the size of the stacks' devices, and the base-10 logarithm of BSIM4's channel current (`@m...[id]`) was fitted with a least-squares line over each range below. S is the inverse slope against vgs, eta is S times the slope against vds, and k_gamma is minus S times the slope against vsb, all in the NMOS sense. Ioff and BSIM4's vth are read at vgs = 0, vds = VDD and vsb = 0, and vth stands for the lecture's Vt.

| device | W / L (um) | stands for | Ioff (fA) | vth (V) | S (mV per decade) | eta | k_gamma |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | nand3_1's NMOS stack | 113.1 | 0.7657 | 88.62 | 0.05185 | 0.2352 |
| sky130_fd_pr__pfet_01v8_hvt | 1 / 0.15 | nor4_1's PMOS stack | 4.571 | 0.8354 | 77.6 | 0.03992 | 0.2559 |

| device | parameter | swept | range (V) | held at | points | change across the range (decades) | worst residual (decades) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | swing | vgs | -0.1 to 0.2 | vds = 1.8 V, vsb = 0 | 16 | 3.39 | 0.00035 |
| sky130_fd_pr__nfet_01v8 | eta | vds | 0.1 to 1.8 | vgs = 0, vsb = 0 | 86 | 0.995 | 0.14 |
| sky130_fd_pr__nfet_01v8 | k_gamma | vsb | 0 to 0.2 | vgs = 0, vds = 1.8 V | 11 | -0.531 | 0.0093 |
| sky130_fd_pr__pfet_01v8_hvt | swing | vgs | -0.1 to 0.2 | vds = 1.8 V, vsb = 0 | 16 | 3.87 | 0.0018 |
| sky130_fd_pr__pfet_01v8_hvt | eta | vds | 0.1 to 1.8 | vgs = 0, vsb = 0 | 86 | 0.875 | 0.091 |
| sky130_fd_pr__pfet_01v8_hvt | k_gamma | vsb | 0 to 0.2 | vgs = 0, vds = 1.8 V | 11 | -0.66 | 0.0071 |

### nand3_1 against the lecture

The stack current of each vector is the channel current of its OFF device nearest VGND, read from BSIM4 at gmin 1e-17, and the ratio divides it by the channel current of the one OFF device of 011, which the lecture takes as Ioff (113.1 fA extracted, 113.1 fA plain). The lecture's factor uses its own parameters, and the sky130 column solves the same model with the parameters of sky130_fd_pr__nfet_01v8 above and VDD = 1.8 V.

| lecture | when | gate of the OFF device nearest VGND | ratio, extracted | ratio, plain | lecture's factor | lecture's model with sky130's parameters |
|---|---|---|---|---|---|---|
| 001 | !A&!B&C | B | 0.07721 | 0.06497 | 0.1199 | 0.09719 |
| 010 | !A&B&!C | C | 0.0768 | 0.05691 | 0.1199 | 0.09719 |
| 000 | !A&!B&!C | C | 0.03726 | 0.01554 | 0.1016 | 0.08881 |
| 011 | !A&B&C | A | 1 | 1 | 1 | 1 |
| 100 | A&!B&!C | C | 0.07489 | 0.06092 | 0.1136 | 0.09338 |
| 101 | A&!B&C | B | 0.762 | 0.7579 | 0.5012 | 0.3564 |

The nodes are the stack's intermediate nodes from Y down, in millivolts above VGND, and each junction current is what the diffusions at that node carry into it from the well (negative: out of the node).

| lecture | view | channel current (fA) | upper node (mV) | lower node (mV) | junctions into the upper node (fA) | junctions into the lower node (fA) |
|---|---|---|---|---|---|---|
| 001 | extracted | 8.732 | 74.2 | 1.114e-08 | -0.4753 | -1.602e-10 |
| 001 | plain | 7.348 | 47.69 | 9.376e-09 | -15.24 | -6.185e-09 |
| 001 | lecture's model, sky130's parameters | 10.99 | 69.71 | 0 | | |
| 010 | extracted | 8.687 | 73.12 | 73.12 | -0.4734 | -0.3876 |
| 010 | plain | 6.437 | 36.41 | 36.41 | -13.32 | -13.32 |
| 010 | lecture's model, sky130's parameters | 10.99 | 69.71 | 69.71 | | |
| 000 | extracted | 4.214 | 92.78 | 19.11 | -0.5001 | -0.1903 |
| 000 | plain | 1.757 | 49.81 | 6.847 | -15.54 | -3.726 |
| 000 | lecture's model, sky130's parameters | 10.05 | 72.4 | 2.804 | | |
| 011 | extracted | 113.1 | 3.028e-07 | 1.443e-07 | -5.07e-09 | -2.075e-09 |
| 011 | plain | 113.1 | 3.028e-07 | 1.443e-07 | -1.908e-07 | -9.542e-08 |
| 011 | lecture's model, sky130's parameters | 113.1 | 0 | 0 | | |
| 100 | extracted | 8.471 | 1569 | 68.2 | -0.5621 | -0.3799 |
| 100 | plain | 6.89 | 1529 | 41.55 | -20.03 | -14.28 |
| 100 | lecture's model, sky130's parameters | 10.56 | 1034 | 40.05 | | |
| 101 | extracted | 86.18 | 1508 | 1.1e-07 | -0.5609 | -1.581e-09 |
| 101 | plain | 85.72 | 1503 | 1.094e-07 | -20.03 | -7.23e-08 |
| 101 | lecture's model, sky130's parameters | 40.32 | 1034 | 0 | | |

With A ON, the node below it sits at 1569 mV in 100 and 1508 mV in 101 in the extracted view, against VDD - Vt = 1034 mV in the model. The ON device has only the stack's current to pass, which it carries at a vgs of 231 mV and 292 mV, under its vth of 765.7 mV, so the lecture's VDD - Vt understates the node.

For 010 (!A&B&!C) the plain view's ratio is 0.05691 against 0.0768 in the extracted view, 26% apart. The junctions take 26.64 fA out of the intermediate nodes in the plain view against 0.8611 fA in the extracted view (the plain view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A), and the nodes sit at 36.41 and 36.41 mV against 73.12 and 73.12 mV.

For 000 (!A&!B&!C) the plain view's ratio is 0.01554 against 0.03726 in the extracted view, 58% apart. The junctions take 19.26 fA out of the intermediate nodes in the plain view against 0.6904 fA in the extracted view (the plain view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A), and the nodes sit at 49.81 and 6.847 mV against 92.78 and 19.11 mV.

### The paper's stack-depth table

The paper on gate oxide leakage and subthreshold current analysis (section 4, Table 3) counts gate and subthreshold current against the number of stacked OFF devices. The table repeats it up to the deepest stack of these cells: NMOS depth 1 to 3 (inv_1 with A low, nand2_1 and nand3_1 with every input low) and PMOS depth 1 to 4 (inv_1 with A high, and nor4_1 with the devices nearest VPWR high and the rest low). The subthreshold current is the channel current of the stack's OFF device nearest its own rail (VGND for NMOS, VPWR for PMOS), read from BSIM4, because the n-well injects current into every intermediate node of a PMOS stack. Gate, junction, GIDL and total are the cell's leakage split and delivered power at that vector, each as an equivalent supply current (power over VDD), as in the leakage split above. The document's own figures are for other processes and are not compared number by number.

In the document's Table 3 the NMOS stack's subthreshold current falls with each added OFF device, by 17.7, 1.38, 1.14 and 1.08 times in its first process and 31.9, 1.53, 1.18 and 1.09 times in its second process, while its gate current grows with every device. In the extracted view the NMOS stack's current falls by 12.9 and 2.07 times from depth 1 to 3, and nor4_1's PMOS stack's falls by 7.3, 2.35 and 2.03 times from depth 1 to 4. The NMOS trend is the document's, falling at every added device and most at the first. The PMOS current falls at every added device too, in a stack the document's table does not hold. In the plain view the NMOS stack's current falls by 15.4 and 4.18 times from depth 1 to 3, and nor4_1's PMOS stack's falls by 40.7, 35.4 and 21.4 times from depth 1 to 4. The NMOS trend is the document's, falling at every added device and most at the first. The PMOS current falls at every added device too, in a stack the document's table does not hold.

#### extracted view

| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |
|---|---|---|---|---|---|---|---|
| NMOS | 1 | inv_1 !A | 113.1 | not modelled | 0.6461 | 0 | 113.8 |
| NMOS | 2 | nand2_1 !A&!B | 8.743 | not modelled | 0.6622 | 0 | 9.783 |
| NMOS | 3 | nand3_1 !A&!B&!C | 4.214 | not modelled | 0.6738 | 0 | 5.549 |
| PMOS | 1 | inv_1 A | 4.571 | not modelled | 0.6797 | 1499 | 1504 |
| PMOS | 1 | nor4_1 A&!B&!C&!D | 3.133 | not modelled | 1.367 | 34.7 | 49.9 |
| PMOS | 2 | nor4_1 A&B&!C&!D | 0.4292 | not modelled | 1.167 | 39.98 | 53.51 |
| PMOS | 3 | nor4_1 A&B&C&!D | 0.1823 | not modelled | 0.8892 | 52.12 | 67.59 |
| PMOS | 4 | nor4_1 A&B&C&D | 0.08989 | not modelled | 0.6873 | 1499 | 1500 |

#### plain view

| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |
|---|---|---|---|---|---|---|---|
| NMOS | 1 | inv_1 !A | 113.1 | not modelled | 10.02 | 0 | 123.2 |
| NMOS | 2 | nand2_1 !A&!B | 7.348 | not modelled | 10.42 | 0 | 32.62 |
| NMOS | 3 | nand3_1 !A&!B&!C | 1.757 | not modelled | 10.46 | 0 | 31.05 |
| PMOS | 1 | inv_1 A | 4.571 | not modelled | 10.02 | 1499 | 1514 |
| PMOS | 1 | nor4_1 A&!B&!C&!D | 3.095 | not modelled | 56.26 | 29.95 | 112.6 |
| PMOS | 2 | nor4_1 A&B&!C&!D | 0.076 | not modelled | 41.13 | 35.78 | 99.24 |
| PMOS | 3 | nor4_1 A&B&C&!D | 0.002146 | not modelled | 25.74 | 48.72 | 94.85 |
| PMOS | 4 | nor4_1 A&B&C&D | 0.0001002 | not modelled | 10.03 | 1499 | 1513 |

No card of these cells models gate current (igcmod = igbmod = 0), so the document's rise of gate current with depth cannot be repeated here.

## Points past the first rung

Every point was solved on the first rung.

## Timing

Each data arc is simulated on its committed index lists (index lists 04aaffc20afc204d), in every side state in which the output follows the pin with the driver enabled. The pin is driven by the library's ramp, whose 0 to 100% time is the index slew over 0.6, and each edge of the pin is a transient of its own from the operating point. Delays run from the input's 50% point to the output's, and transitions from 20% to 80%. Each entry is the slowest state's delay with that state's own transition. A three-state output is loaded with the kit's index less the kit's Z capacitance, and the tables of each output edge are indexed at that load plus Z's written capacitance for the same edge. The corners below are the first and last slew by the first and last load, in that order.

| cell | arc | sense | side states | index | added points | cell_rise at the corners (ps) | cell_fall at the corners (ps) | largest spread between states | status |
|---|---|---|---|---|---|---|---|---|---|
| nand3_1 | A to Y | negative_unate | 1 | 8 by 7 | slew 1.07537 ns | 36.00, 1112.61, 343.31, 1809.17 | 35.96, 1143.61, 81.96, 1644.66 | one state | ok |
| nand3_1 | B to Y | negative_unate | 1 | 7 by 7 | none | 46.85, 1123.19, 398.03, 1819.96 | 45.59, 1153.10, 103.84, 1603.13 | one state | ok |
| nand3_1 | C to Y | negative_unate | 1 | 7 by 7 | none | 52.53, 1131.20, 437.66, 1828.75 | 48.60, 1156.00, 100.42, 1501.34 | one state | ok |
| nor4_1 | A to Y | negative_unate | 1 | 7 by 7 | none | 208.63, 1341.97, 569.61, 1779.39 | 19.96, 145.87, 111.21, 517.67 | one state | ok |
| nor4_1 | B to Y | negative_unate | 1 | 8 by 7 | slew 1.07537 ns | 196.33, 1329.96, 563.34, 1811.10 | 21.09, 144.05, 92.14, 509.50 | one state | ok |
| nor4_1 | C to Y | negative_unate | 1 | 8 by 7 | slew 1.07537 ns | 165.04, 1299.72, 540.07, 1836.03 | 22.08, 140.29, 61.57, 498.98 | one state | ok |
| nor4_1 | D to Y | negative_unate | 1 | 8 by 7 | slew 1.07537 ns | 108.25, 1243.90, 506.73, 1803.22 | 18.27, 134.81, 12.74, 485.46 | one state | ok |
| a2111oi_0 | A1 to Y | negative_unate | 1 | 7 by 7 | none | 256.11, 1267.05, 625.88, 1698.53 | 42.34, 237.79, 207.80, 651.96 | one state | ok |
| a2111oi_0 | A2 to Y | negative_unate | 1 | 7 by 7 | none | 291.53, 1299.71, 681.56, 1740.44 | 46.08, 241.09, 205.60, 594.90 | one state | ok |
| a2111oi_0 | B1 to Y | negative_unate | 3 | 7 by 7 | none | 270.44, 1281.68, 647.39, 1737.88 | 25.69, 137.26, 123.08, 493.48 | 210.72 ps (16.4%), rise at 0.01 ns and 0.02107 pF | ok |
| a2111oi_0 | C1 to Y | negative_unate | 3 | 7 by 7 | none | 246.47, 1259.14, 652.61, 1771.12 | 26.92, 134.37, 96.58, 483.56 | 201.74 ps (16.0%), rise at 0.01 ns and 0.02107 pF | ok |
| a2111oi_0 | D1 to Y | negative_unate | 3 | 8 by 7 | slew 1.07537 ns | 187.34, 1200.49, 635.54, 1751.92 | 22.40, 128.49, 52.85, 468.99 | 190.15 ps (15.8%), rise at 0.01 ns and 0.02107 pF | ok |
| einvp_1 | A to Z | negative_unate | 1 | 8 by 7 | slew 1.07537 ns | 51.36, 1214.22, 353.94, 1843.41 | 22.41, 432.57, 8.23, 932.98 | one state | ok |
| ebufn_2 | A to Z | positive_unate | 1 | 7 by 7 | none | 84.00, 1075.03, 257.00, 1254.11 | 115.89, 474.18, 567.80, 967.67 | one state | ok |
| ebufn_8 | A to Z | positive_unate | 1 | 7 by 7 | none | 80.32, 838.79, 253.89, 1019.85 | 118.03, 399.12, 592.06, 915.35 | one state | ok |
| inv_1 | A to Y | negative_unate | 1 | 9 by 10 | slew 0.466527 ns, slew 1.07537 ns, load 0.00245025 pF, load 0.0174719 pF, load 0.0466557 pF | 24.90, 1358.00, 293.58, 2054.49 | 13.71, 594.96, -22.43, 1165.87 | one state | ok |
| buf_1 | A to X | positive_unate | 1 | 7 by 7 | none | 53.67, 1256.70, 133.63, 1349.63 | 68.36, 614.45, 419.23, 1003.46 | one state | ok |
| nand2_1 | A to Y | negative_unate | 1 | 8 by 9 | slew 1.07537 ns, load 0.0165812 pF, load 0.0436599 pF | 28.79, 1254.28, 307.84, 1950.35 | 22.36, 912.18, 18.71, 1444.75 | one state | ok |
| nand2_1 | B to Y | negative_unate | 1 | 8 by 7 | slew 1.07537 ns | 37.76, 1262.33, 366.50, 1959.80 | 26.50, 916.00, 36.80, 1365.42 | one state | ok |

The added points are those of `data/refinement.toml`, which `make refine` made at commit 6b95b8a, at tt_025C_1v80.

The slowest side state at each corner of the arcs with more than one state:

| cell | arc | slew (ns) | external load (pF) | slowest for the output's rise | slowest for its fall |
|---|---|---|---|---|---|
| a2111oi_0 | B1 to Y | 0.01 | 0.0005 | A1=1 A2=0 C1=0 D1=0 | A1=1 A2=0 C1=0 D1=0 |
| a2111oi_0 | B1 to Y | 0.01 | 0.02107 | A1=1 A2=0 C1=0 D1=0 | A1=1 A2=0 C1=0 D1=0 |
| a2111oi_0 | B1 to Y | 1.5 | 0.0005 | A1=1 A2=0 C1=0 D1=0 | A1=1 A2=0 C1=0 D1=0 |
| a2111oi_0 | B1 to Y | 1.5 | 0.02107 | A1=1 A2=0 C1=0 D1=0 | A1=1 A2=0 C1=0 D1=0 |
| a2111oi_0 | C1 to Y | 0.01 | 0.0005 | A1=1 A2=0 B1=0 D1=0 | A1=1 A2=0 B1=0 D1=0 |
| a2111oi_0 | C1 to Y | 0.01 | 0.02107 | A1=1 A2=0 B1=0 D1=0 | A1=1 A2=0 B1=0 D1=0 |
| a2111oi_0 | C1 to Y | 1.5 | 0.0005 | A1=1 A2=0 B1=0 D1=0 | A1=1 A2=0 B1=0 D1=0 |
| a2111oi_0 | C1 to Y | 1.5 | 0.02107 | A1=1 A2=0 B1=0 D1=0 | A1=1 A2=0 B1=0 D1=0 |
| a2111oi_0 | D1 to Y | 0.01 | 0.0005 | A1=1 A2=0 B1=0 C1=0 | A1=1 A2=0 B1=0 C1=0 |
| a2111oi_0 | D1 to Y | 0.01 | 0.02107 | A1=1 A2=0 B1=0 C1=0 | A1=1 A2=0 B1=0 C1=0 |
| a2111oi_0 | D1 to Y | 1.5 | 0.0005 | A1=1 A2=0 B1=0 C1=0 | A1=1 A2=0 B1=0 C1=0 |
| a2111oi_0 | D1 to Y | 1.5 | 0.02107 | A1=1 A2=0 B1=0 C1=0 | A1=1 A2=0 B1=0 C1=0 |

Each edge's tables of a three-state output carry the kit's grid less the kit's Z capacitance plus Z's own capacitance for that edge (rise_capacitance for cell_rise and rise_transition, fall_capacitance for the fall tables), so the external load is the kit's and OpenSTA, which adds the driver's own Z edge by edge, reads each table at the load the circuit has:

| cell | arc | Z rise (fF) | Z fall (fF) | first rise index (fF) | first fall index (fF) | first external load (fF) |
|---|---|---|---|---|---|---|
| einvp_1 | A to Z | 3.416 | 2.712 | 3.915 | 3.212 | 0.4996 |
| ebufn_2 | A to Z | 5.804 | 4.719 | 6.304 | 5.219 | 0.4997 |
| ebufn_8 | A to Z | 21.37 | 17.15 | 21.87 | 17.65 | 0.4996 |

### Against the kit's tables

`signoff run` compares the delay and transition entries with the kit's tables of the same arcs, and its reference check bounds the median error at 10% on extracted netlists. Its report in `build/signoff/ugli` gives 8.625% over 4104 entries (pass: 8.6252 % (at most 10), the median of 4104 entries; sky130_fd_sc_hd__ebufn_8 is furthest, at 32.1%). The medians per arc below are the bench's, taken from the same entries as |own - kit| / kit, and over all entries they give 8.625%.

| cell | arc | entries | median error | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2111oi_0 | A1-Y | 196 | 3.1% | 8.6% | 1.0% | 11.7% | 2.6% |
| sky130_fd_sc_hd__a2111oi_0 | A2-Y | 196 | 6.9% | 9.1% | 2.0% | 10.9% | 2.5% |
| sky130_fd_sc_hd__a2111oi_0 | B1-Y | 196 | 2.9% | 8.5% | 0.7% | 10.7% | 0.6% |
| sky130_fd_sc_hd__a2111oi_0 | C1-Y | 196 | 3.5% | 9.3% | 0.9% | 10.7% | 0.7% |
| sky130_fd_sc_hd__a2111oi_0 | D1-Y | 224 | 6.9% | 10.6% | 2.9% | 10.7% | 1.3% |
| sky130_fd_sc_hd__buf_1 | A-X | 196 | 10.1% | 11.7% | 9.6% | 15.9% | 1.6% |
| sky130_fd_sc_hd__ebufn_2 | A-Z | 168 | 13.1% | 17.3% | 4.0% | 28.3% | 10.8% |
| sky130_fd_sc_hd__ebufn_8 | A-Z | 168 | 32.1% | 27.9% | 9.4% | 51.1% | 33.1% |
| sky130_fd_sc_hd__einvp_1 | A-Z | 208 | 5.7% | 6.9% | 4.2% | 7.6% | 3.5% |
| sky130_fd_sc_hd__inv_1 | A-Y | 360 | 9.1% | 26.3% | 3.7% | 21.1% | 3.5% |
| sky130_fd_sc_hd__nand2_1 | A-Y | 288 | 8.6% | 18.0% | 5.9% | 19.0% | 6.9% |
| sky130_fd_sc_hd__nand2_1 | B-Y | 224 | 8.3% | 17.7% | 3.9% | 20.2% | 6.3% |
| sky130_fd_sc_hd__nand3_1 | A-Y | 224 | 10.1% | 11.6% | 9.0% | 11.5% | 10.3% |
| sky130_fd_sc_hd__nand3_1 | B-Y | 196 | 7.3% | 5.4% | 9.7% | 6.4% | 10.6% |
| sky130_fd_sc_hd__nand3_1 | C-Y | 196 | 10.4% | 14.2% | 7.0% | 17.2% | 10.4% |
| sky130_fd_sc_hd__nor4_1 | A-Y | 196 | 6.6% | 12.6% | 3.0% | 15.0% | 2.7% |
| sky130_fd_sc_hd__nor4_1 | B-Y | 224 | 7.5% | 11.5% | 2.5% | 14.7% | 0.9% |
| sky130_fd_sc_hd__nor4_1 | C-Y | 224 | 8.0% | 12.1% | 2.4% | 14.6% | 0.6% |
| sky130_fd_sc_hd__nor4_1 | D-Y | 224 | 8.2% | 15.0% | 1.4% | 14.7% | 1.5% |

### Against fresh runs

The checker re-simulated every delay and transition entry of every table in every side state that sensitises the arc, and the unseen points of `tests/cases/unseen/points.toml`, interpolated as OpenSTA does. Each must lie within 5% or 2 ps, whichever is larger. The worst entry of a cell is the one with the largest error over its limit. The run was `check/ugli-check corner --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib --report build/reports/tt_025C_1v80.md --extracted build/extracted --kit-lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --pending signoff/pending --jobs 6 --only leakage,capacitance,shipped,timing --unseen tests/cases/unseen/points.toml tests/cases/unseen/between.toml --json build/check/tt_025C_1v80.json --out build/check/tt_025C_1v80.md`, and it passed.

| cell | entries | failed | worst entry | unseen entries | failed | worst unseen entry |
|---|---|---|---|---|---|---|
| a2111oi_0 | 1008 | 0 | fall_transition A2-Y at 650.7 ps and 0.9327 fF: 124.3 ps written, 123.8 ps simulated (+0.42%, 0.08 of the limit) | 120 | 0 | cell_fall B1-Y at 1097 ps and 1.911 fF: 155.2 ps written, 161.6 ps simulated (-3.94%, 0.79 of the limit) |
| buf_1 | 196 | 0 | rise_transition A-X at 1500 ps and 1.263 fF: 57.75 ps written, 57.58 ps simulated (+0.28%, 0.06 of the limit) | 24 | 0 | cell_rise A-X at 862.5 ps and 0.5443 fF: 134 ps written, 138.3 ps simulated (-3.15%, 0.63 of the limit) |
| ebufn_2 | 196 | 0 | rise_transition A-Z at 1500 ps and 7.06 fF: 71.82 ps written, 71.54 ps simulated (+0.39%, 0.08 of the limit) | 24 | 0 | fall_transition A-Z at 252.2 ps and 7.115 fF: 34.89 ps written, 34.3 ps simulated (+1.70%, 0.29 of the limit) |
| ebufn_8 | 196 | 0 | rise_transition A-Z at 1500 ps and 22.88 fF: 65.13 ps written, 64.8 ps simulated (+0.51%, 0.10 of the limit) | 24 | 0 | cell_rise A-Z at 1184 ps and 31.89 fF: 267.7 ps written, 275.1 ps simulated (-2.71%, 0.54 of the limit) |
| einvp_1 | 224 | 0 | fall_transition A-Z at 122.5 ps and 3.869 fF: 37.47 ps written, 37.36 ps simulated (+0.30%, 0.06 of the limit) | 24 | 0 | cell_fall A-Z at 412.8 ps and 3.598 fF: 61.34 ps written, 64 ps simulated (-4.16%, 0.83 of the limit) |
| inv_1 | 360 | 0 | fall_transition A-Y at 466.5 ps and 25.42 fF: 189.5 ps written, 188.9 ps simulated (+0.31%, 0.06 of the limit) | 24 | 0 | cell_fall A-Y at 237.1 ps and 7.569 fF: 96.01 ps written, 99.58 ps simulated (-3.58%, 0.72 of the limit) |
| nand2_1 | 512 | 0 | fall_transition A-Y at 1500 ps and 63.29 fF: 688.4 ps written, 686.2 ps simulated (+0.33%, 0.07 of the limit) | 48 | 0 | fall_transition A-Y at 1288 ps and 115 fF: 941.5 ps written, 918.6 ps simulated (+2.49%, 0.50 of the limit) |
| nand3_1 | 616 | 0 | fall_transition B-Y at 282.3 ps and 1.289 fF: 74.03 ps written, 73.77 ps simulated (+0.35%, 0.07 of the limit) | 88 | 0 | cell_fall B-Y at 907 ps and 4.825 fF: 203.8 ps written, 213.6 ps simulated (-4.60%, 0.92 of the limit) |
| nor4_1 | 868 | 0 | fall_transition B-Y at 122.5 ps and 1.023 fF: 39.14 ps written, 38.98 ps simulated (+0.42%, 0.08 of the limit) | 96 | 0 | cell_fall A-Y at 1075 ps and 27.27 fF: 376.6 ps written, 392.9 ps simulated (-4.15%, 0.83 of the limit) |

The worst grid entry of tt_025C_1v80 is ebufn_8 rise_transition A-Z at 1500 ps and 22.88 fF: 65.13 ps written, 64.8 ps simulated (+0.51%, 0.10 of the limit).

The worst unseen point of tt_025C_1v80 is nand3_1 cell_fall B-Y at 907 ps and 4.825 fF: 203.8 ps written, 213.6 ps simulated (-4.60%, 0.92 of the limit).

Each timed path of `tests/cases/paths/paths.toml` runs through the mapped test design `build/paths/ugli_sky130_fd_sc_hd__tt_025C_1v80.v`. OpenSTA times it with the written Liberty, and one ngspice transient of the same gate netlist built from the extracted cell netlists gives input 50% to output 50%. Each must agree within 10%, and an edge that misses while a miss:path row of signoff/pending names it is a listed miss. The run was `check/ugli-check paths --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib --netlist build/paths/ugli_sky130_fd_sc_hd__tt_025C_1v80.v --extracted build/extracted --paths tests/cases/paths/paths.toml --pending signoff/pending --out build/check/paths_tt_025C_1v80.md --json build/check/paths_tt_025C_1v80.json --jobs 6`, and it passed.

| path | cells | input | output | input slew (ps) | OpenSTA (ps) | ngspice (ps) | error | status |
|---|---|---|---|---|---|---|---|---|
| chain_a | inv_1, nand2_1, nor4_1, a2111oi_0 | start_a rise | chain_a_y rise | 53.13 | 461.1 | 454.4 | +1.47% | pass |
| chain_a | inv_1, nand2_1, nor4_1, a2111oi_0 | start_a fall | chain_a_y fall | 53.13 | 487.9 | 473.1 | +3.13% | pass |
| chain_b | nand3_1, buf_1, nor4_1, inv_1, nand2_1 | start_b rise | chain_b_y rise | 53.13 | 744 | 730.7 | +1.82% | pass |
| chain_b | nand3_1, buf_1, nor4_1, inv_1, nand2_1 | start_b fall | chain_b_y fall | 53.13 | 418.1 | 418.1 | +0.00% | pass |
| chain_c | inv_1, einvp_1, nand2_1, ebufn_2, inv_1 | start_c rise | chain_c_y rise | 53.13 | 471.5 | 462.9 | +1.87% | pass |
| chain_c | inv_1, einvp_1, nand2_1, ebufn_2, inv_1 | start_c fall | chain_c_y fall | 53.13 | 410 | 396.9 | +3.30% | pass |
| chain_d | buf_1, ebufn_8, nand3_1, a2111oi_0 | start_d rise | chain_d_y rise | 53.13 | 850.5 | 818.5 | +3.92% | pass |
| chain_d | buf_1, ebufn_8, nand3_1, a2111oi_0 | start_d fall | chain_d_y fall | 53.13 | 469.5 | 450.9 | +4.12% | pass |
| bus_low | inv_1, buf_1, einvp_1, inv_1 | start_e rise | bus_y fall | 53.13 | 758.6 | 741.3 | +2.34% | pass |
| bus_low | inv_1, buf_1, einvp_1, inv_1 | start_e fall | bus_y rise | 53.13 | 499.7 | 468.3 | +6.72% | pass |
| bus_high | inv_1, buf_1, einvp_1, inv_1 | start_e rise | bus_y fall | 53.13 | 758.6 | 498.8 | +52.11% | listed miss |
| bus_high | inv_1, buf_1, einvp_1, inv_1 | start_e fall | bus_y rise | 53.13 | 499.7 | 515.2 | -3.01% | pass |
| port_fast | einvp_1 | a rise | einvp_z fall | 10 | 19.5 | 19.36 | +0.70% | pass |
| port_fast | einvp_1 | a fall | einvp_z rise | 10 | 42.69 | 42.2 | +1.14% | pass |
| port_slow | einvp_1 | a rise | einvp_z fall | 282.3 | 45.65 | 44.33 | +2.98% | pass |
| port_slow | einvp_1 | a fall | einvp_z rise | 282.3 | 127.6 | 125.7 | +1.55% | pass |

A timing point sets its elements with `alter` alone. Only a point that changes a parameter (the leakage node sets) or follows a failed analysis resets the circuit. A window doubling is a transient run again with twice the window, because the output had not settled within 1% of VDD.

| cell | timing transients | s per timing transient | window doublings | resets before timing points | before capacitance points | before leakage points |
|---|---|---|---|---|---|---|
| nand3_1 | 308 | 0.0310 | 0 | 0 | 0 | 65 |
| nor4_1 | 436 | 0.0648 | 1 | 0 | 0 | 130 |
| a2111oi_0 | 1144 | 0.0733 | 12 | 0 | 0 | 257 |
| einvp_1 | 112 | 0.0349 | 0 | 0 | 0 | 49 |
| ebufn_2 | 98 | 0.0769 | 0 | 0 | 0 | 49 |
| ebufn_8 | 98 | 0.2341 | 0 | 0 | 0 | 49 |
| inv_1 | 180 | 0.0119 | 0 | 0 | 0 | 17 |
| buf_1 | 98 | 0.0348 | 0 | 0 | 0 | 17 |
| nand2_1 | 256 | 0.0223 | 0 | 0 | 0 | 33 |

## Pin capacitance

An input's value is its charge over the whole swing on the library's ramp at the smallest index slew, and the largest over its side states is written. A three-state output's value is its charge with the driver off until the ramp at the largest index slew crosses the output threshold, over that share of the swing, and the largest rising and the mean falling value over its disabled states are written. The spread is the largest state less the least.

| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) | status |
|---|---|---|---|---|---|---|---|
| nand3_1 | A | 4 | 2.495 | 2.495 | 0.7242 | 0.6656 | ok |
| nand3_1 | B | 4 | 2.59 | 2.556 | 0.7324 | 0.6826 | ok |
| nand3_1 | C | 4 | 2.471 | 2.435 | 0.2762 | 0.2743 | ok |
| nor4_1 | A | 8 | 2.454 | 2.454 | 0.2488 | 0.2487 | ok |
| nor4_1 | B | 8 | 2.605 | 2.605 | 0.7799 | 0.7798 | ok |
| nor4_1 | C | 8 | 2.693 | 2.692 | 0.8735 | 0.8732 | ok |
| nor4_1 | D | 8 | 2.546 | 2.546 | 0.871 | 0.8708 | ok |
| a2111oi_0 | A1 | 16 | 2.06 | 2.059 | 0.4345 | 0.3993 | ok |
| a2111oi_0 | A2 | 16 | 1.955 | 1.932 | 0.1373 | 0.1202 | ok |
| a2111oi_0 | B1 | 16 | 1.902 | 1.902 | 0.5348 | 0.5347 | ok |
| a2111oi_0 | C1 | 16 | 2.127 | 2.127 | 0.6574 | 0.6573 | ok |
| a2111oi_0 | D1 | 16 | 2.036 | 2.036 | 0.6349 | 0.635 | ok |
| einvp_1 | A | 2 | 2.649 | 2.649 | 1.271 | 1.292 | ok |
| einvp_1 | TE | 2 | 2.822 | 2.774 | 0.04086 | 0.0183 | ok |
| einvp_1 | Z | 2 | 3.416 | 2.712 | 1.778 | 1.808 | ok |
| ebufn_2 | A | 2 | 2.005 | 2.005 | 3.372e-06 | 9.91e-06 | ok |
| ebufn_2 | TE_B | 2 | 4.175 | 4.175 | 0.01999 | 0.02001 | ok |
| ebufn_2 | Z | 2 | 5.804 | 4.719 | 3.508 | 4.36 | ok |
| ebufn_8 | A | 2 | 4.821 | 4.822 | 2.834e-05 | 9.44e-06 | ok |
| ebufn_8 | TE_B | 2 | 11.65 | 11.65 | 0.1296 | 0.1299 | ok |
| ebufn_8 | Z | 2 | 21.37 | 17.15 | 12.83 | 15.3 | ok |
| inv_1 | A | 1 | 2.423 | 2.423 | 0 | 0 | ok |
| buf_1 | A | 1 | 2.235 | 2.235 | 0 | 0 | ok |
| nand2_1 | A | 2 | 2.484 | 2.484 | 0.719 | 0.6625 | ok |
| nand2_1 | B | 2 | 2.435 | 2.402 | 0.2503 | 0.2557 | ok |

## Manifest

| input | value |
|---|---|
| netlist view | extracted |
| ngspice | ngspice-45 |
| operating point options (solver ladder) | rungs 1e-05/1e-19, 1e-05/1e-18, 0.0001/1e-17, 0.001/1e-16, 0.001/1e-15 (reltol/abstol), gmin steps 1e-15 1e-16 1e-17 1e-18, written at 1e-17, itl1=2000 vntol=1e-6 chgtol=1e-14, linear solver sparse then klu |
| transient options | gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-7 chgtol=1e-18 itl1=100 sparse |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_hvt.model.spice | 450b49b213811b23 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_var_lvt.model.spice | ef07259bd556443e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield.model.spice | 5ada599ddd709e0b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.model.spice | cb18395a9663de9c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x06p1_m1m2m3m4_shieldl1_fingercap.model.spice | 1d1e7826d37b70c0 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x11p1_m1m2m3m4_shieldl1_fingercap.model.spice | 574e2bbfa7cd17a8 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x21p1_m1m2m3m4_shieldl1_fingercap.model.spice | a33318e0ef6424e3 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p7x41p1_m1m2m3m4_shieldl1_fingercap.model.spice | d5bbcea2c2037ebc |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_02p9x06p1_m1m2m3m4_shieldl1_fingercap2.model.spice | 426e06d06ae9f962 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3.model.spice | 89d37d413cfd05eb |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield.model.spice | ef5f762609aaf8d8 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_noshield_o1.model.spice | 75805b32c6eda8e4 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_l1m1m2_shieldpo_floatm3.model.spice | ec9dd0a278397420 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield.model.spice | 6933291234a614ec |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1nhv.model.spice | 6f58199124ce1837 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o1phv.model.spice | 35e9d616992a0daa |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield_o2.model.spice | 077635061076a742 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_shieldl1.model.spice | a304e161002b025b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1.model.spice | 843c72841b193f53 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1m5_floatm4.model.spice | cf72fe1a83b78d6e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_05p9x05p9_m1m2m3m4_shieldl1_wafflecap.model.spice | 3ba9ebf584a8d918 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_l1m1m2m3_shieldpom4.model.spice | 1ddbf337f0181395 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_06p8x06p1_m1m2m3_shieldl1m4.model.spice | bac04f2476f5f59c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield.model.spice | 75c89ac6b8173299 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_noshield_o1.model.spice | 7f0bf5a9d06a65f5 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_l1m1m2_shieldpo_floatm3.model.spice | e9e21bc894b057ea |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_noshield.model.spice | 58dbfb2f99a6c018 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2_shieldl1.model.spice | e82ab695db790c21 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1.model.spice | af59c5d1cdbee04d |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_08p6x07p8_m1m2m3_shieldl1m5_floatm4.model.spice | da793ff90e4a0f4c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p3_m1m2m3m4_shieldl1_wafflecap.model.spice | 3f097889845cac35 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv.model.spice | 2bb6db3a27902e6e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p3x11p8_l1m1m2m3m4_shieldm5_nhv__base.model.spice | 70941ff54f00d092 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield.model.spice | a692e84e822e06a1 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_shieldpom3.model.spice | 1756a8075100188a |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldm4.model.spice | d061413a098abd32 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3_shieldpom4.model.spice | f89f5926560580da |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5.model.spice | 4298c99e69fc2d20 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5.model.spice | 709267ddbf511a08 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldpom5_x.model.spice | 2c1c793a7a735a73 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield.model.spice | dcb7be8ab25bdbd7 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_shieldl1.model.spice | 745d07ac45743c84 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1.model.spice | 470feafc452b3cc8 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3_shieldl1m5_floatm4.model.spice | 3f66908aeba3f762 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldl1m5.model.spice | 70921b5bac4f58b9 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m2m3m4_shieldm5.model.spice | b8e5ab03db75a9f7 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_11p5x11p7_m1m4_noshield.model.spice | 0535b752338e25aa |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_vpp_44p7x23p1_pol1m1m2m3m4m5_noshield.model.spice | 9c51ae7a30dc108b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0.model.spice | 3134e9ffc310d89e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pd2nw_11v0_no_rs.model.spice | 768e5990e071efeb |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0.model.spice | 47c33e82bd01f8a5 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__diode_pw2nd_11v0_no_rs.model.spice | 994abbe3a243c6b0 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8.pm3.spice | b00978da58146887 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__tt.corner.spice | 2fe2461e85a325fc |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_100.model.spice | 81949e8a38325773 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_200.model.spice | ac2d2c6c781eb31b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pd2nw_11v0_300.model.spice | 16674f438a0df89c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_100.model.spice | 5f622b163456209f |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_200.model.spice | 5e06256cf70877d8 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_rf_diode_pw2nd_11v0_300.model.spice | a69c18728274760f |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_mvt.pm3.spice | 0ce88958b752e431 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8.pm3.spice | dd1d04c190d31692 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8__mismatch.corner.spice | ca52edda038b4cf5 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b.pm3.spice | b3eca56bef28f347 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__tt.corner.spice | 0cdef6b84f4779b9 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice | 0bb1e7a3df76f120 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt__mismatch.corner.spice | f199d4f4e906ba39 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b.pm3.spice | 188171b49208b7c6 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b__tt.corner.spice | d48d5b1be4fe96b9 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5.pm3.spice | cc1cd3b324345059 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5__mismatch.corner.spice | 29cf2ce6e1910f3c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b.pm3.spice | 31414444562c296e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b__tt.corner.spice | 120c2c096ff87029 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8.pm3.spice | 089d6c9a4cc5fc7a |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8__mismatch.corner.spice | 329b992466fa736b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b.pm3.spice | e5ed14af71ad7196 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b__tt.corner.spice | 06457396b67c95ff |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt.pm3.spice | c199498330766566 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__mismatch.corner.spice | 4be07e841b5c0e65 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__tt_discrete.corner.spice | cf21900fade43a2e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice | ebda8ffaa57a68df |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice | 011048865bed73bc |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice | 634af21934ab8f08 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice | 2fa340dc33350ac2 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass.pm3.spice | 065c3a36cd891edc |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass__mismatch.corner.spice | 6211325195acde11 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash.pm3.spice | 484f90f58677ce58 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash__mismatch.corner.spice | 3e1ac9dc32bad9a2 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt.pm3.spice | a19185ab805a9bb5 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt__tt.corner.spice | 9f736cd439c64f0a |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice | bd03b8f948e853b9 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__tt.pm3.spice | 9b3044a9ac8e0c39 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice | a71d8e707ff90f4e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice | 8538ce99191b69de |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice | dddf98199f127049 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice | c31dc25abbb8948f |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice | afdcf7595bee5867 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice | 18be82d04a5a3004 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice | ac9df6f40a23e46d |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice | d406fec360a7a35e |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice | 74a1f0933e322006 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice | 1079c5af023f5962 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice | bc2401ac75547b56 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/all.spice | 21ee7816c26f8ad0 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice | a1855dbd79d8a8aa |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/legacy.spice | 2caca3b0a86b42d6 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/nonfet.spice | c2a2e6dd1e718f3e |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/rf.spice | 9bba9a4521426fb2 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice | 658f71e2e534f489 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice | 824e6e0c321f3c8b |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice | 8857d79fd6ff7638 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp.model.spice | 818e82fe6cd34020 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_mos.model.spice | 7daca9f9743d93a4 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_p.model.spice | 80cf9e98c6d05ff2 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_pq.model.spice | ec9f9f3796d17696 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice | 6fdcd3241206ee56 |
| $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt | c1c0e4950016db2c |
| $PDK_ROOT/sky130A/libs.tech/combined/sonos_e/begin_of_life/mm.spice | 8a4c2d8b90947a09 |
| $PDK_ROOT/sky130A/libs.tech/combined/sonos_p/begin_of_life/mm.spice | 051c18598854776f |
| all model files | 9e56f1b5d0be54d1 |
| build/extracted/sky130_fd_sc_hd__a2111oi_0.spice | 3fd918d7fcf85f33 |
| build/extracted/sky130_fd_sc_hd__buf_1.spice | a675fd64d444d656 |
| build/extracted/sky130_fd_sc_hd__ebufn_2.spice | e74836c4bab31d54 |
| build/extracted/sky130_fd_sc_hd__ebufn_8.spice | fc67019bab3f3774 |
| build/extracted/sky130_fd_sc_hd__einvp_1.spice | 97aaa61e89c9efdb |
| build/extracted/sky130_fd_sc_hd__inv_1.spice | 8e4de3bcf5975b51 |
| build/extracted/sky130_fd_sc_hd__nand2_1.spice | b87aeff8003200ec |
| build/extracted/sky130_fd_sc_hd__nand3_1.spice | 3c17359db8a5b7ca |
| build/extracted/sky130_fd_sc_hd__nor4_1.spice | 9dee9f845c053df2 |
| kit Liberty header | e6dae2330073550c |
| index lists | 04aaffc20afc204d |
| bench sources | e52abda34167baef |
| plain view of the stack cells | `ugli merge --out build/results/plain/tt_025C_1v80-stack.json build/results/plain/tt_025C_1v80/inv_1.json build/results/plain/tt_025C_1v80/nand2_1.json build/results/plain/tt_025C_1v80/nand3_1.json build/results/plain/tt_025C_1v80/nor4_1.json` |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| measurement sources | 62e9d2ff29effbb4 |
