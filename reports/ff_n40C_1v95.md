# Leakage, pin capacitance and timing at ff_n40C_1v95

This report was written by `ugli report --kit sky130A --corner ff_n40C_1v95 --view extracted --cells nand3_1,nor4_1,a2111oi_0,einvp_1,ebufn_2,ebufn_8,inv_1,buf_1,nand2_1 --library build/lib/ugli_sky130_fd_sc_hd__ff_n40C_1v95.lib --results build/results/ff_n40C_1v95.json --compare build/results/plain/ff_n40C_1v95-stack.json --devices build/results/devices/ff_n40C_1v95.json --pending signoff/pending --out build/reports/ff_n40C_1v95.md` from the results of `ugli merge --out build/results/ff_n40C_1v95.json build/results/ff_n40C_1v95/nand3_1.json build/results/ff_n40C_1v95/nor4_1.json build/results/ff_n40C_1v95/a2111oi_0.json build/results/ff_n40C_1v95/einvp_1.json build/results/ff_n40C_1v95/ebufn_2.json build/results/ff_n40C_1v95/ebufn_8.json build/results/ff_n40C_1v95/inv_1.json build/results/ff_n40C_1v95/buf_1.json build/results/ff_n40C_1v95/nand2_1.json`. The corner is section ff at 1.95 V and -40 C, simulated with ngspice-45 on the extracted netlists of kit sky130A. It describes the library `build/lib/ugli_sky130_fd_sc_hd__ff_n40C_1v95.lib`, written from the same results. It holds every one of the catalogue's 9 cells.

## Failed points

No point failed.

## Simulation cost

Each worker looks every point up in the cache before it simulates, and loads its one circuit, the cell's fixture, into its own session at the first point that the cache does not hold. A worker whose points were all stored loads no circuit and runs no analysis. The analyses run are the operating points and transients simulated, and the cache hits are the points read back instead. A refused entry did not parse or named another key, and its point was simulated again. CPU seconds are the worker's process time around each `bg_run`.

| cell | circuit loads | analyses run | operating points | s per operating point | transients | s per transient | cache hits | entries refused |
|---|---|---|---|---|---|---|---|---|
| nand3_1 | 1 | 80 | 68 | 0.0295 | 12 | 0.0553 | 0 | 0 |
| nor4_1 | 1 | 228 | 196 | 0.0775 | 32 | 0.0838 | 0 | 0 |
| a2111oi_0 | 1 | 436 | 356 | 0.0629 | 80 | 0.1024 | 0 | 0 |
| einvp_1 | 1 | 67 | 61 | 0.0191 | 6 | 0.0502 | 0 | 0 |
| ebufn_2 | 1 | 63 | 57 | 0.0701 | 6 | 0.0940 | 0 | 0 |
| ebufn_8 | 1 | 80 | 74 | 0.2494 | 6 | 0.2957 | 0 | 0 |
| inv_1 | 1 | 18 | 17 | 0.0026 | 1 | 0.0315 | 0 | 0 |
| buf_1 | 1 | 18 | 17 | 0.0068 | 1 | 0.0552 | 0 | 0 |
| nand2_1 | 1 | 37 | 33 | 0.0080 | 4 | 0.0450 | 0 | 0 |
| all cells | 9 | 1027 | | | | | 0 | 0 |

## Leakage

Each value is the power delivered by all DC sources at gmin 1e-17. The change is the move to gmin 1e-18, accepted below 1% or 1 fW. Where the step to 1e-18 has no accepted solve, the change is the move from gmin 1e-16 under the same limit, and the table names that step. A disabled three-state output is held at 0 and at VDD, the Liberty value is the larger, and the current into the output is given for both. Each point is solved on the first rung of the solver ladder whose point passes every rule, and the rung's reltol and abstol are given. A rung counts only for a point whose delivered current is at least 100 times its abstol. The ladder is listed under Manifest.

### nand3_1

Mean leakage 3.706 pW over 8 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A&!B&!C | Y free | 0.00012751 | 0.376 from gmin 1e-16 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&C | Y free | 0.00024504 | 0.0366 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&!C | Y free | 0.00024957 | 0.0423 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&C | Y free | 0.0061519 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&!C | Y free | 0.00031014 | 0.103 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&C | Y free | 0.0045886 | 0.0909 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&!C | Y free | 0.0044637 | 0.148 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&C | Y free | 29.629 | 0.103 | reltol 1e-05, abstol 1e-19 | ok |

### nor4_1

Mean leakage 5.028 pW over 16 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A&!B&!C&!D | Y free | 0.024608 | 0.137 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&!C&D | Y free | 9.8764 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&C&!D | Y free | 0.23797 | 0.076 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!B&C&D | Y free | 9.8763 | 0.0365 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&!C&!D | Y free | 0.16236 | 0.124 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&!C&D | Y free | 9.8763 | 0.038 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&C&!D | Y free | 0.23795 | 0.772 from gmin 1e-16 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B&C&D | Y free | 9.8763 | 0.354 from gmin 1e-16 | reltol 0.0001, abstol 1e-17 | ok |
| A&!B&!C&!D | Y free | 0.14273 | 0.169 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&!C&D | Y free | 9.8763 | 0.0392 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B&C&!D | Y free | 0.23795 | 0.0787 | reltol 1e-05, abstol 1e-18 | ok |
| A&!B&C&D | Y free | 9.8763 | 0.0366 | reltol 0.001, abstol 1e-16 | ok |
| A&B&!C&!D | Y free | 0.16234 | 1.25 from gmin 1e-16 | reltol 1e-05, abstol 1e-19 | ok |
| A&B&!C&D | Y free | 9.8763 | 0.359 from gmin 1e-16 | reltol 0.0001, abstol 1e-17 | ok |
| A&B&C&!D | Y free | 0.23795 | 0.0779 | reltol 0.001, abstol 1e-16 | ok |
| A&B&C&D | Y free | 9.8763 | 0.354 from gmin 1e-16 | reltol 0.001, abstol 1e-16 | ok |

### a2111oi_0

Mean leakage 3.761 pW over 32 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A1&!A2&!B1&!C1&!D1 | Y free | 0.0077277 | 0.137 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&!B1&!C1&D1 | Y free | 7.3447 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&!B1&C1&!D1 | Y free | 0.22954 | 0.0775 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&!B1&C1&D1 | Y free | 7.3446 | 0.0361 | reltol 0.0001, abstol 1e-17 | ok |
| !A1&!A2&B1&!C1&!D1 | Y free | 0.17687 | 0.126 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&B1&!C1&D1 | Y free | 7.3446 | 0.0376 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&!A2&B1&C1&!D1 | Y free | 0.2295 | 0.781 from gmin 1e-16 | reltol 1e-05, abstol 1e-18 | ok |
| !A1&!A2&B1&C1&D1 | Y free | 7.3446 | 0.0365 | reltol 0.0001, abstol 1e-17 | ok |
| !A1&A2&!B1&!C1&!D1 | Y free | 0.010146 | 0.137 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&!C1&D1 | Y free | 7.3447 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&C1&!D1 | Y free | 0.22954 | 0.0775 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&!B1&C1&D1 | Y free | 7.3446 | 0.0361 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&!C1&!D1 | Y free | 0.17687 | 0.126 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&!C1&D1 | Y free | 7.3446 | 0.0376 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&C1&!D1 | Y free | 0.2295 | 0.0784 | reltol 1e-05, abstol 1e-19 | ok |
| !A1&A2&B1&C1&D1 | Y free | 7.3446 | 0.0365 | reltol 0.0001, abstol 1e-17 | ok |
| A1&!A2&!B1&!C1&!D1 | Y free | 0.0095098 | 0.194 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&!C1&D1 | Y free | 7.3447 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&C1&!D1 | Y free | 0.22954 | 0.0775 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&!B1&C1&D1 | Y free | 7.3446 | 0.0361 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&!C1&!D1 | Y free | 0.17687 | 0.126 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&!C1&D1 | Y free | 7.3446 | 0.0376 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&C1&!D1 | Y free | 0.22951 | 0.0787 | reltol 1e-05, abstol 1e-19 | ok |
| A1&!A2&B1&C1&D1 | Y free | 7.3446 | 0.0365 | reltol 0.0001, abstol 1e-17 | ok |
| A1&A2&!B1&!C1&!D1 | Y free | 0.28007 | 0.191 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&!C1&D1 | Y free | 7.3446 | 0.0389 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&C1&!D1 | Y free | 0.22951 | 0.0796 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&!B1&C1&D1 | Y free | 7.3446 | 0.0364 | reltol 0.0001, abstol 1e-17 | ok |
| A1&A2&B1&!C1&!D1 | Y free | 0.17684 | 0.127 | reltol 1e-05, abstol 1e-19 | ok |
| A1&A2&B1&!C1&D1 | Y free | 7.3446 | 0.0379 | reltol 0.0001, abstol 1e-17 | ok |
| A1&A2&B1&C1&!D1 | Y free | 0.2295 | 0.0787 | reltol 0.0001, abstol 1e-17 | ok |
| A1&A2&B1&C1&D1 | Y free | 7.3446 | 0.0366 | reltol 0.001, abstol 1e-16 | ok |

### einvp_1

Mean leakage 9.642 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | reltol / abstol | status |
|---|---|---|---|---|---|---|
| !A&!TE | Z at 0 | 0.2405 | 0.11 | -0.122 | reltol 1e-05, abstol 1e-19 | ok |
| !A&!TE | Z at VDD | 0.0027836 | 0.0729 | 0.0001267 | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE | Z free | 9.2895 | 0.0684 |  | reltol 1e-05, abstol 1e-19 | ok |
| A&!TE | Z at 0 | 9.8789 | 0.0707 | -5.065 | reltol 1e-05, abstol 1e-19 | ok |
| A&!TE | Z at VDD | 0.0071254 | 0.126 | 0.002353 | reltol 0.0001, abstol 1e-17 | ok |
| A&TE | Z free | 19.16 | 0.0684 |  | reltol 1e-05, abstol 1e-19 | ok |

### ebufn_2

Mean leakage 17.34 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | reltol / abstol | status |
|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 19.758 | 0.137 |  | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE_B | Z at 0 | 27.1 | 0.141 | -10.13 | reltol 1e-05, abstol 1e-19 | ok |
| !A&TE_B | Z at VDD | 7.3564 | 0.254 | 0.004707 | reltol 0.001, abstol 1e-16 | ok |
| A&!TE_B | Z free | 7.3595 | 0.137 |  | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at 0 | 15.148 | 0.222 | -0.2354 | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at VDD | 14.69 | 0.141 | 0.000246 | reltol 1e-05, abstol 1e-19 | ok |

### ebufn_8

Mean leakage 54.8 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | current into Z (pA) | reltol / abstol | status |
|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 79.03 | 0.376 |  | reltol 1e-05, abstol 1e-18 | ok |
| !A&TE_B | Z at 0 | 88.899 | 0.395 | -40.52 | reltol 0.0001, abstol 1e-17 | ok |
| !A&TE_B | Z at VDD | 9.9254 | 0.815 | 0.01882 | reltol 0.0001, abstol 1e-17 | ok |
| A&!TE_B | Z free | 19.808 | 0.376 |  | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at 0 | 31.465 | 0.728 | -0.9416 | reltol 1e-05, abstol 1e-19 | ok |
| A&TE_B | Z at VDD | 29.631 | 0.517 | 0.001005 | reltol 1e-05, abstol 1e-19 | ok |

### inv_1

Mean leakage 4.941 pW over 2 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A | Y free | 0.0061519 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| A | Y free | 9.8764 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |

### buf_1

Mean leakage 8.405 pW over 2 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A | X free | 8.4054 | 0.0684 | reltol 1e-05, abstol 1e-19 | ok |
| A | X free | 8.4054 | 0.0684 | reltol 1e-05, abstol 1e-19 | ok |

### nand2_1

Mean leakage 4.941 pW over 4 vectors.

Gate current is not modelled by any card (igcmod = igbmod = 0).

| when | point | leakage (pW) | gmin change (fW) | reltol / abstol | status |
|---|---|---|---|---|---|
| !A&!B | Y free | 0.00024372 | 0.0379 | reltol 1e-05, abstol 1e-19 | ok |
| !A&B | Y free | 0.0061519 | 0.0342 | reltol 1e-05, abstol 1e-19 | ok |
| A&!B | Y free | 0.0045884 | 0.0909 | reltol 1e-05, abstol 1e-19 | ok |
| A&B | Y free | 19.753 | 0.0684 | reltol 1e-05, abstol 1e-19 | ok |

## Leakage split

Each vector's delivered power is split over the cell's transistors by Tellegen's theorem. At gmin 1e-17, in the solve with the ground rail at 0 V, the bench reads every transistor's BSIM4 operating point and forms four parts: the channel part (the channel current across vds, which is the subthreshold current of an OFF device, with the impact-ionisation current), the junction part (both diffusion junctions, each with its gmin conductance), the GIDL part (GIDL at the drain and GISL at the source) and the gate-tunnelling part. Each part is given as an equivalent supply current, its power over VDD. The parts must sum to the delivered power within 1%. A vector whose parts do not is listed below with its sum, and its total is still written. The gate part reads "not modelled" where no card sets igcmod or igbmod. Because the split is of power, a junction that sinks much current at a small bias, such as one at a stack's intermediate node, holds a small part, and the channel current that feeds it is counted in the channel part of the device above.

| cell | when | point | parts sum (fA) | total (fA) | reason |
|---|---|---|---|---|---|
| nand3_1 | !A&!B&!C | Y free | 0.06891 | 0.06539 | parts sum to 1.34377003015e-16 W against 1.27507732217e-16 W delivered (5.38733665721%, limit 1%) |
| nand2_1 | !A&!B | Y free | 0.1267 | 0.125 | parts sum to 2.47107493916e-16 W against 2.4372484504e-16 W delivered (1.38789661588%, limit 1%) |

### nand3_1 in the lecture's order

The lecture on subthreshold and gate leakage current works the 3-input NAND gate for the vectors 001, 010, 000, 011, 100 and 101. It writes each vector's bits from the top of the NMOS stack, the device at the output, down to the device at ground. In nand3_1's netlist the NMOS stack runs from Y through the devices driven by A, B, C to VGND, so the lecture's bits are the inputs A, B, C in that order, and its 001 is !A&!B&C. The extracted and plain views are given side by side. The plain figures come from `ugli merge --out build/results/plain/ff_n40C_1v95-stack.json build/results/plain/ff_n40C_1v95/inv_1.json build/results/plain/ff_n40C_1v95/nand2_1.json build/results/plain/ff_n40C_1v95/nand3_1.json build/results/plain/ff_n40C_1v95/nor4_1.json`.

| lecture | when | total, extracted (fA) | total, plain (fA) | channel, extracted (fA) | channel, plain (fA) | junction, extracted (fA) | junction, plain (fA, BSIM4's default of 1e-14 A per junction) | GIDL, extracted (fA) | GIDL, plain (fA) | gate, extracted (fA) | gate, plain (fA) | parts against total, extracted | parts against total, plain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 001 | !A&!B&C | 0.1257 | 12.71 | 0.1072 | 2.683 | 0.01959 | 10.02 | 0 | 0 | not modelled | not modelled | +0.8652% | -0.0004% |
| 010 | !A&B&!C | 0.128 | 12.91 | 0.1086 | 2.891 | 0.01966 | 10.02 | 0 | 0 | not modelled | not modelled | +0.2207% | +0.0004% |
| 000 | !A&!B&!C | 0.06539 | 12.71 | 0.04928 | 2.683 | 0.01963 | 10.02 | 0 | 0 | not modelled | not modelled | miss, +5.387% | -0.0011% |
| 011 | !A&B&C | 3.155 | 13.15 | 3.135 | 3.135 | 0.01952 | 10.02 | 0 | 0 | not modelled | not modelled | 0.0000% | 0.0000% |
| 100 | A&!B&!C | 0.159 | 32 | 0.1074 | 5.42 | 0.05013 | 26.58 | 0 | 0 | not modelled | not modelled | -0.9393% | -0.0014% |
| 101 | A&!B&C | 2.353 | 32.22 | 2.306 | 5.652 | 0.04788 | 26.57 | 0 | 0 | not modelled | not modelled | +0.0266% | +0.0017% |

### Every other vector

These vectors are given in the extracted view.

#### nand3_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| A&B&!C | Y free | 2.289 | 2.216 | 0.07498 | 0 | not modelled | +0.0675% |
| A&B&C | Y free | 1.519e+04 | 0.1321 | 0.05852 | 1.519e+04 | not modelled | 0.0000% |

#### nor4_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!B&!C&!D | Y free | 12.62 | 12.54 | 0.07803 | 0 | not modelled | 0.0000% |
| !A&!B&!C&D | Y free | 5065 | 0.04397 | 0.01952 | 5065 | not modelled | 0.0000% |
| !A&!B&C&!D | Y free | 122 | 31.27 | 0.0411 | 90.72 | not modelled | +0.0001% |
| !A&!B&C&D | Y free | 5065 | 0.002216 | 0.01955 | 5065 | not modelled | 0.0000% |
| !A&B&!C&!D | Y free | 83.26 | 22.97 | 0.06179 | 60.23 | not modelled | -0.0001% |
| !A&B&!C&D | Y free | 5065 | 0.001729 | 0.0196 | 5065 | not modelled | 0.0000% |
| !A&B&C&!D | Y free | 122 | 31.26 | 0.04112 | 90.72 | not modelled | +0.0002% |
| !A&B&C&D | Y free | 5065 | 0.002693 | 0.01955 | 5065 | not modelled | 0.0000% |
| A&!B&!C&!D | Y free | 73.19 | 20.66 | 0.08204 | 52.45 | not modelled | -0.0002% |
| A&!B&!C&D | Y free | 5065 | 0.000496 | 0.01977 | 5065 | not modelled | -0.0001% |
| A&!B&C&!D | Y free | 122 | 31.26 | 0.04114 | 90.72 | not modelled | -0.0003% |
| A&!B&C&D | Y free | 5065 | 0.001323 | 0.01958 | 5065 | not modelled | 0.0000% |
| A&B&!C&!D | Y free | 83.25 | 22.96 | 0.06181 | 60.23 | not modelled | -0.0003% |
| A&B&!C&D | Y free | 5065 | 0.001751 | 0.0196 | 5065 | not modelled | 0.0000% |
| A&B&C&!D | Y free | 122 | 31.26 | 0.04111 | 90.72 | not modelled | +0.0006% |
| A&B&C&D | Y free | 5065 | 0.001673 | 0.01956 | 5065 | not modelled | 0.0000% |

#### a2111oi_0

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A1&!A2&!B1&!C1&!D1 | Y free | 3.963 | 3.886 | 0.07809 | 0 | not modelled | +0.0225% |
| !A1&!A2&!B1&!C1&D1 | Y free | 3767 | 0.04318 | 0.01951 | 3766 | not modelled | 0.0000% |
| !A1&!A2&!B1&C1&!D1 | Y free | 117.7 | 28.53 | 0.04191 | 89.14 | not modelled | 0.0000% |
| !A1&!A2&!B1&C1&D1 | Y free | 3766 | 0.002481 | 0.01955 | 3766 | not modelled | 0.0000% |
| !A1&!A2&B1&!C1&!D1 | Y free | 90.7 | 23.25 | 0.06365 | 67.39 | not modelled | 0.0000% |
| !A1&!A2&B1&!C1&D1 | Y free | 3766 | 0.005287 | 0.01955 | 3766 | not modelled | +0.0001% |
| !A1&!A2&B1&C1&!D1 | Y free | 117.7 | 28.51 | 0.04193 | 89.14 | not modelled | +0.0001% |
| !A1&!A2&B1&C1&D1 | Y free | 3766 | 0.002347 | 0.01955 | 3766 | not modelled | 0.0000% |
| !A1&A2&!B1&!C1&!D1 | Y free | 5.203 | 5.125 | 0.07802 | 0 | not modelled | 0.0000% |
| !A1&A2&!B1&!C1&D1 | Y free | 3767 | 0.04318 | 0.01951 | 3766 | not modelled | 0.0000% |
| !A1&A2&!B1&C1&!D1 | Y free | 117.7 | 28.53 | 0.04191 | 89.14 | not modelled | 0.0000% |
| !A1&A2&!B1&C1&D1 | Y free | 3766 | 0.002593 | 0.01955 | 3766 | not modelled | 0.0000% |
| !A1&A2&B1&!C1&!D1 | Y free | 90.7 | 23.25 | 0.06365 | 67.39 | not modelled | +0.0001% |
| !A1&A2&B1&!C1&D1 | Y free | 3766 | 0.003582 | 0.01957 | 3766 | not modelled | 0.0000% |
| !A1&A2&B1&C1&!D1 | Y free | 117.7 | 28.51 | 0.04192 | 89.14 | not modelled | +0.0005% |
| !A1&A2&B1&C1&D1 | Y free | 3766 | 0.001778 | 0.01956 | 3766 | not modelled | 0.0000% |
| A1&!A2&!B1&!C1&!D1 | Y free | 4.877 | 4.771 | 0.1061 | 0 | not modelled | +0.0010% |
| A1&!A2&!B1&!C1&D1 | Y free | 3767 | 0.04318 | 0.01951 | 3766 | not modelled | 0.0000% |
| A1&!A2&!B1&C1&!D1 | Y free | 117.7 | 28.53 | 0.04191 | 89.14 | not modelled | 0.0000% |
| A1&!A2&!B1&C1&D1 | Y free | 3766 | 0.002723 | 0.01955 | 3766 | not modelled | 0.0000% |
| A1&!A2&B1&!C1&!D1 | Y free | 90.7 | 23.25 | 0.06365 | 67.39 | not modelled | 0.0000% |
| A1&!A2&B1&!C1&D1 | Y free | 3766 | 0.004511 | 0.01956 | 3766 | not modelled | 0.0000% |
| A1&!A2&B1&C1&!D1 | Y free | 117.7 | 28.51 | 0.04193 | 89.14 | not modelled | 0.0000% |
| A1&!A2&B1&C1&D1 | Y free | 3766 | 0.002027 | 0.01955 | 3766 | not modelled | 0.0000% |
| A1&A2&!B1&!C1&!D1 | Y free | 143.6 | 38.57 | 0.09438 | 105 | not modelled | +0.0003% |
| A1&A2&!B1&!C1&D1 | Y free | 3766 | 0.006668 | 0.01957 | 3766 | not modelled | 0.0000% |
| A1&A2&!B1&C1&!D1 | Y free | 117.7 | 28.52 | 0.04193 | 89.14 | not modelled | +0.0003% |
| A1&A2&!B1&C1&D1 | Y free | 3766 | 0.002897 | 0.01954 | 3766 | not modelled | 0.0000% |
| A1&A2&B1&!C1&!D1 | Y free | 90.69 | 23.24 | 0.06367 | 67.39 | not modelled | +0.0009% |
| A1&A2&B1&!C1&D1 | Y free | 3766 | 0.0029 | 0.01958 | 3766 | not modelled | 0.0000% |
| A1&A2&B1&C1&!D1 | Y free | 117.7 | 28.51 | 0.04193 | 89.14 | not modelled | +0.0002% |
| A1&A2&B1&C1&D1 | Y free | 3766 | 0.001838 | 0.01956 | 3766 | not modelled | 0.0000% |

#### einvp_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!TE | Z at 0 | 123.3 | 32.55 | 0.06061 | 90.72 | not modelled | 0.0000% |
| !A&!TE | Z at VDD | 1.427 | 1.388 | 0.03911 | 0 | not modelled | 0.0000% |
| !A&TE | Z free | 4764 | 3.17 | 0.03903 | 4761 | not modelled | 0.0000% |
| A&!TE | Z at 0 | 5066 | 1.283 | 0.03907 | 5065 | not modelled | 0.0000% |
| A&!TE | Z at VDD | 3.654 | 3.587 | 0.06741 | 0 | not modelled | +0.0127% |
| A&TE | Z free | 9826 | 0.07885 | 0.03903 | 9825 | not modelled | 0.0000% |

#### ebufn_2

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 1.013e+04 | 2.65 | 0.07804 | 1.013e+04 | not modelled | 0.0000% |
| !A&TE_B | Z at 0 | 1.39e+04 | 1.331 | 0.07809 | 1.39e+04 | not modelled | 0.0000% |
| !A&TE_B | Z at VDD | 3773 | 5.936 | 0.1348 | 3766 | not modelled | 0.0000% |
| A&!TE_B | Z free | 3774 | 7.595 | 0.07804 | 3766 | not modelled | 0.0000% |
| A&TE_B | Z at 0 | 7768 | 60.32 | 0.1213 | 7708 | not modelled | 0.0000% |
| A&TE_B | Z at VDD | 7533 | 0.3006 | 0.07818 | 7533 | not modelled | +0.0001% |

#### ebufn_8

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!TE_B | Z free | 4.053e+04 | 9.758 | 0.2146 | 4.052e+04 | not modelled | 0.0000% |
| !A&TE_B | Z at 0 | 4.559e+04 | 6.351 | 0.2147 | 4.558e+04 | not modelled | +0.0001% |
| !A&TE_B | Z at VDD | 5090 | 24.75 | 0.4417 | 5065 | not modelled | 0.0000% |
| A&!TE_B | Z free | 1.016e+04 | 28.31 | 0.2146 | 1.013e+04 | not modelled | 0.0000% |
| A&TE_B | Z at 0 | 1.614e+04 | 241.1 | 0.3874 | 1.589e+04 | not modelled | -0.0001% |
| A&TE_B | Z at VDD | 1.52e+04 | 0.9918 | 0.2151 | 1.519e+04 | not modelled | +0.0001% |

#### inv_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A | Y free | 3.155 | 3.135 | 0.01952 | 0 | not modelled | 0.0000% |
| A | Y free | 5065 | 0.04397 | 0.01952 | 5065 | not modelled | 0.0000% |

#### buf_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A | X free | 4310 | 0.6813 | 0.03903 | 4310 | not modelled | 0.0000% |
| A | X free | 4310 | 0.6813 | 0.03903 | 4310 | not modelled | 0.0000% |

#### nand2_1

| when | point | total (fA) | channel (fA) | junction (fA) | GIDL (fA) | gate (fA) | parts against total |
|---|---|---|---|---|---|---|---|
| !A&!B | Y free | 0.125 | 0.1071 | 0.01959 | 0 | not modelled | miss, +1.388% |
| !A&B | Y free | 3.155 | 3.135 | 0.01952 | 0 | not modelled | 0.0000% |
| A&!B | Y free | 2.353 | 2.306 | 0.04787 | 0 | not modelled | +0.0303% |
| A&B | Y free | 1.013e+04 | 0.08798 | 0.03901 | 1.013e+04 | not modelled | 0.0000% |

## Stack studies

These studies repeat the stack analyses of the two reference documents on the cells. They are reports, and no figure here is a pass mark. The extracted figures come from `ugli merge --out build/results/ff_n40C_1v95.json build/results/ff_n40C_1v95/nand3_1.json build/results/ff_n40C_1v95/nor4_1.json build/results/ff_n40C_1v95/a2111oi_0.json build/results/ff_n40C_1v95/einvp_1.json build/results/ff_n40C_1v95/ebufn_2.json build/results/ff_n40C_1v95/ebufn_8.json build/results/ff_n40C_1v95/inv_1.json build/results/ff_n40C_1v95/buf_1.json build/results/ff_n40C_1v95/nand2_1.json`, the plain figures from `ugli merge --out build/results/plain/ff_n40C_1v95-stack.json build/results/plain/ff_n40C_1v95/inv_1.json build/results/plain/ff_n40C_1v95/nand2_1.json build/results/plain/ff_n40C_1v95/nand3_1.json build/results/plain/ff_n40C_1v95/nor4_1.json`. All are at ff_n40C_1v95 with ngspice-45.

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

Each device was swept alone by `ugli devices --kit sky130A --corner ff_n40C_1v95 --run-dir build/run/devices/ff_n40C_1v95 --cache build/cache --out build/results/devices/ff_n40C_1v95.json` (1 circuit loads, 6 DC sweeps run, 0 from the cache, 0 cache entries refused) at the size of the stacks' devices, and the base-10 logarithm of BSIM4's channel current (`@m...[id]`) was fitted with a least-squares line over each range below. S is the inverse slope against vgs, eta is S times the slope against vds, and k_gamma is minus S times the slope against vsb, all in the NMOS sense. Ioff and BSIM4's vth are read at vgs = 0, vds = VDD and vsb = 0, and vth stands for the lecture's Vt.

| device | W / L (um) | stands for | Ioff (fA) | vth (V) | S (mV per decade) | eta | k_gamma |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | nand3_1's NMOS stack | 3.135 | 0.7927 | 72.76 | 0.05083 | 0.2406 |
| sky130_fd_pr__pfet_01v8_hvt | 1 / 0.15 | nor4_1's PMOS stack | 0.04396 | 0.8402 | 61.2 | 0.07091 | 0.2209 |

| device | parameter | swept | range (V) | held at | points | change across the range (decades) | worst residual (decades) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | swing | vgs | -0.1 to 0.2 | vds = 1.95 V, vsb = 0 | 16 | 4.12 | 0.00012 |
| sky130_fd_pr__nfet_01v8 | eta | vds | 0.1 to 1.95 | vgs = 0, vsb = 0 | 93 | 1.29 | 0.22 |
| sky130_fd_pr__nfet_01v8 | k_gamma | vsb | 0 to 0.2 | vgs = 0, vds = 1.95 V | 11 | -0.661 | 0.012 |
| sky130_fd_pr__pfet_01v8_hvt | swing | vgs | -0.1 to 0.2 | vds = 1.95 V, vsb = 0 | 16 | 4.9 | 0.001 |
| sky130_fd_pr__pfet_01v8_hvt | eta | vds | 0.1 to 1.95 | vgs = 0, vsb = 0 | 93 | 2.13 | 0.15 |
| sky130_fd_pr__pfet_01v8_hvt | k_gamma | vsb | 0 to 0.2 | vgs = 0, vds = 1.95 V | 11 | -0.722 | 0.0085 |

### nand3_1 against the lecture

The stack current of each vector is the channel current of its OFF device nearest VGND, read from BSIM4 at gmin 1e-17, and the ratio divides it by the channel current of the one OFF device of 011, which the lecture takes as Ioff (3.135 fA extracted, 3.135 fA plain). The lecture's factor uses its own parameters, and the sky130 column solves the same model with the parameters of sky130_fd_pr__nfet_01v8 above and VDD = 1.95 V.

| lecture | when | gate of the OFF device nearest VGND | ratio, extracted | ratio, plain | lecture's factor | lecture's model with sky130's parameters |
|---|---|---|---|---|---|---|
| 001 | !A&!B&C | B | 0.03366 | 0.003756 | 0.1199 | 0.04891 |
| 010 | !A&B&!C | C | 0.0336 | 0.002009 | 0.1199 | 0.04891 |
| 000 | !A&!B&!C | C | 0.01497 | 1.608e-05 | 0.1016 | 0.04363 |
| 011 | !A&B&C | A | 1 | 1 | 1 | 1 |
| 100 | A&!B&!C | C | 0.03251 | 0.002702 | 0.1136 | 0.0466 |
| 101 | A&!B&C | B | 0.7338 | 0.6925 | 0.5012 | 0.2794 |

The nodes are the stack's intermediate nodes from Y down, in millivolts above VGND, and each junction current is what the diffusions at that node carry into it from the well (negative: out of the node).

| lecture | view | channel current (fA) | upper node (mV) | lower node (mV) | junctions into the upper node (fA) | junctions into the lower node (fA) |
|---|---|---|---|---|---|---|
| 001 | extracted | 0.1055 | 81.68 | 8.425e-11 | -0.00165 | -2e-15 |
| 001 | plain | 0.01178 | 3.731 | 9.466e-12 | -2.676 | -5.139e-12 |
| 001 | lecture's model, sky130's parameters | 0.1533 | 73.84 | 0 | | |
| 010 | extracted | 0.1053 | 81.34 | 81.34 | -0.001643 | -0.00164 |
| 010 | plain | 0.006298 | 1.946 | 1.946 | -1.444 | -1.444 |
| 010 | lecture's model, sky130's parameters | 0.1533 | 73.84 | 73.84 | | |
| 000 | extracted | 0.04694 | 100.4 | 18.43 | -0.002024 | -0.0003757 |
| 000 | plain | 5.042e-05 | 3.731 | 0.01516 | -2.676 | -0.01167 |
| 000 | lecture's model, sky130's parameters | 0.1368 | 76.63 | 2.902 | | |
| 011 | extracted | 3.135 | 5.397e-09 | 2.503e-09 | -1.195e-13 | -5.943e-14 |
| 011 | plain | 3.135 | 5.397e-09 | 2.503e-09 | -4.434e-09 | -2.229e-09 |
| 011 | lecture's model, sky130's parameters | 3.135 | 0 | 0 | | |
| 100 | extracted | 0.1019 | 1725 | 75.9 | -0.03452 | -0.001531 |
| 100 | plain | 0.008473 | 1611 | 2.644 | -20.03 | -1.936 |
| 100 | lecture's model, sky130's parameters | 0.1461 | 1157 | 43.82 | | |
| 101 | extracted | 2.301 | 1662 | 1.836e-09 | -0.03326 | -4.361e-14 |
| 101 | plain | 2.171 | 1611 | 1.733e-09 | -20.03 | -1.519e-09 |
| 101 | lecture's model, sky130's parameters | 0.876 | 1157 | 0 | | |

With A ON, the node below it sits at 1725 mV in 100 and 1662 mV in 101 in the extracted view, against VDD - Vt = 1157 mV in the model. The ON device has only the stack's current to pass, which it carries at a vgs of 224.6 mV and 287.7 mV, under its vth of 792.7 mV, so the lecture's VDD - Vt understates the node.

For 001 (!A&!B&C) the plain view's ratio is 0.003756 against 0.03366 in the extracted view, 89% apart. The junctions take 2.676 fA out of the intermediate nodes in the plain view against 0.00165 fA in the extracted view (the plain view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A), and the nodes sit at 3.731 and 9.466e-12 mV against 81.68 and 8.425e-11 mV.

For 010 (!A&B&!C) the plain view's ratio is 0.002009 against 0.0336 in the extracted view, 94% apart. The junctions take 2.887 fA out of the intermediate nodes in the plain view against 0.003283 fA in the extracted view (the plain view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A), and the nodes sit at 1.946 and 1.946 mV against 81.34 and 81.34 mV.

For 000 (!A&!B&!C) the plain view's ratio is 1.608e-05 against 0.01497 in the extracted view, 100% apart. The junctions take 2.688 fA out of the intermediate nodes in the plain view against 0.0024 fA in the extracted view (the plain view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A), and the nodes sit at 3.731 and 0.01516 mV against 100.4 and 18.43 mV.

For 100 (A&!B&!C) the plain view's ratio is 0.002702 against 0.03251 in the extracted view, 92% apart. The junctions take 21.97 fA out of the intermediate nodes in the plain view against 0.03606 fA in the extracted view (the plain view's transistors have no diffusion geometry, so BSIM4 gives each junction 1e-14 A), and the nodes sit at 1611 and 2.644 mV against 1725 and 75.9 mV.

### The paper's stack-depth table

The paper on gate oxide leakage and subthreshold current analysis (section 4, Table 3) counts gate and subthreshold current against the number of stacked OFF devices. The table repeats it up to the deepest stack of these cells: NMOS depth 1 to 3 (inv_1 with A low, nand2_1 and nand3_1 with every input low) and PMOS depth 1 to 4 (inv_1 with A high, and nor4_1 with the devices nearest VPWR high and the rest low). The subthreshold current is the channel current of the stack's OFF device nearest its own rail (VGND for NMOS, VPWR for PMOS), read from BSIM4, because the n-well injects current into every intermediate node of a PMOS stack. Gate, junction, GIDL and total are the cell's leakage split and delivered power at that vector, each as an equivalent supply current (power over VDD), as in the leakage split above. The document's own figures are for other processes and are not compared number by number.

In the document's Table 3 the NMOS stack's subthreshold current falls with each added OFF device, by 17.7, 1.38, 1.14 and 1.08 times in its first process and 31.9, 1.53, 1.18 and 1.09 times in its second process, while its gate current grows with every device. In the extracted view the NMOS stack's current falls by 29.7 and 2.25 times from depth 1 to 3, and nor4_1's PMOS stack's changes by the factors 65.8, 3.02 and 0.516 (under 1 is a rise) from depth 1 to 4. The NMOS trend is the document's, falling at every added device and most at the first. The PMOS current does not fall at every added device. In the plain view the NMOS stack's current falls by 266 and 234 times from depth 1 to 3, and nor4_1's PMOS stack's falls by 1e+05, 42.7 and 26 times from depth 1 to 4. The NMOS trend is the document's, falling at every added device and most at the first. The PMOS current falls at every added device too, in a stack the document's table does not hold.

#### extracted view

| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |
|---|---|---|---|---|---|---|---|
| NMOS | 1 | inv_1 !A | 3.135 | not modelled | 0.01952 | 0 | 3.155 |
| NMOS | 2 | nand2_1 !A&!B | 0.1055 | not modelled | 0.01959 | 0 | 0.125 |
| NMOS | 3 | nand3_1 !A&!B&!C | 0.04694 | not modelled | 0.01963 | 0 | 0.06539 |
| PMOS | 1 | inv_1 A | 0.04396 | not modelled | 0.01952 | 5065 | 5065 |
| PMOS | 1 | nor4_1 A&!B&!C&!D | 0.01245 | not modelled | 0.08204 | 52.45 | 73.19 |
| PMOS | 2 | nor4_1 A&B&!C&!D | 0.0001892 | not modelled | 0.06181 | 60.23 | 83.25 |
| PMOS | 3 | nor4_1 A&B&C&!D | 6.275e-05 | not modelled | 0.04111 | 90.72 | 122 |
| PMOS | 4 | nor4_1 A&B&C&D | 0.0001217 | not modelled | 0.01956 | 5065 | 5065 |

#### plain view

| stack | depth | cell and vector | subthreshold (fA) | gate (fA) | junction (fA) | GIDL (fA) | total (fA) |
|---|---|---|---|---|---|---|---|
| NMOS | 1 | inv_1 !A | 3.135 | not modelled | 10.02 | 0 | 13.15 |
| NMOS | 2 | nand2_1 !A&!B | 0.01178 | not modelled | 10.02 | 0 | 12.71 |
| NMOS | 3 | nand3_1 !A&!B&!C | 5.042e-05 | not modelled | 10.02 | 0 | 12.71 |
| PMOS | 1 | inv_1 A | 0.04396 | not modelled | 10.02 | 5065 | 5075 |
| PMOS | 1 | nor4_1 A&!B&!C&!D | 0.01225 | not modelled | 53.65 | 48.53 | 138.1 |
| PMOS | 2 | nor4_1 A&B&!C&!D | 1.225e-07 | not modelled | 39.38 | 57.25 | 129.4 |
| PMOS | 3 | nor4_1 A&B&C&!D | 2.87e-09 | not modelled | 24.89 | 88.24 | 148.9 |
| PMOS | 4 | nor4_1 A&B&C&D | 1.102e-10 | not modelled | 10.02 | 5065 | 5075 |

No card of these cells models gate current (igcmod = igbmod = 0), so the document's rise of gate current with depth cannot be repeated here.

## Points past the first rung

| cell | when | point | rung not used |
|---|---|---|---|
| nor4_1 | !A&B&C&D | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | !A&B&C&D | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&!B&C&!D | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&!B&C&D | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&!B&C&D | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&!B&C&D | Y free | reltol 0.0001, abstol 1e-17: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&!C&D | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&!C&D | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&C&!D | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&C&!D | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&C&!D | Y free | reltol 0.0001, abstol 1e-17: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&C&D | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&C&D | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| nor4_1 | A&B&C&D | Y free | reltol 0.0001, abstol 1e-17: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&!A2&!B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference -1.95 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&!A2&!B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference -1.95 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&!A2&B1&C1&!D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference -1.95 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&!A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&!A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference -1.95 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference -1.95 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | !A1&A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&!A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&!A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&!B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&!B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&!C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&!C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&C1&!D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&C1&!D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-19: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&C1&D1 | Y free | reltol 1e-05, abstol 1e-18: gmin 1e-16: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| a2111oi_0 | A1&A2&B1&C1&D1 | Y free | reltol 0.0001, abstol 1e-17: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| einvp_1 | A&!TE | Z at VDD | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| einvp_1 | A&!TE | Z at VDD | reltol 1e-05, abstol 1e-18: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_2 | !A&TE_B | Z at VDD | reltol 1e-05, abstol 1e-19: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_2 | !A&TE_B | Z at VDD | reltol 1e-05, abstol 1e-18: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_2 | !A&TE_B | Z at VDD | reltol 0.0001, abstol 1e-17: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_8 | !A&!TE_B | Z free | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_8 | !A&TE_B | Z at 0 | reltol 1e-05, abstol 1e-19: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_8 | !A&TE_B | Z at 0 | reltol 1e-05, abstol 1e-18: gmin 1e-17: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_8 | !A&TE_B | Z at VDD | reltol 1e-05, abstol 1e-19: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |
| ebufn_8 | !A&TE_B | Z at VDD | reltol 1e-05, abstol 1e-18: gmin 1e-15: reference 0 V: sparse: not converged: stderr Warning: source stepping failed; klu: not converged: stderr Warning: source stepping failed |

## Timing

No data arc was timed at this corner.

## Pin capacitance

An input's value is its charge over the whole swing on the library's ramp at the smallest index slew, and the largest over its side states is written. A three-state output's value is its charge with the driver off until the ramp at the largest index slew crosses the output threshold, over that share of the swing, and the largest rising and the mean falling value over its disabled states are written. The spread is the largest state less the least.

| cell | pin | side states | rise (fF) | fall (fF) | rise spread (fF) | fall spread (fF) | status |
|---|---|---|---|---|---|---|---|
| nand3_1 | A | 4 | 2.533 | 2.533 | 0.7554 | 0.694 | ok |
| nand3_1 | B | 4 | 2.628 | 2.596 | 0.7674 | 0.7112 | ok |
| nand3_1 | C | 4 | 2.508 | 2.475 | 0.2846 | 0.2826 | ok |
| nor4_1 | A | 8 | 2.492 | 2.492 | 0.2538 | 0.2538 | ok |
| nor4_1 | B | 8 | 2.643 | 2.643 | 0.7985 | 0.7986 | ok |
| nor4_1 | C | 8 | 2.731 | 2.731 | 0.8926 | 0.8928 | ok |
| nor4_1 | D | 8 | 2.584 | 2.584 | 0.889 | 0.8889 | ok |
| a2111oi_0 | A1 | 16 | 2.097 | 2.097 | 0.4608 | 0.4233 | ok |
| a2111oi_0 | A2 | 16 | 1.991 | 1.971 | 0.1427 | 0.1283 | ok |
| a2111oi_0 | B1 | 16 | 1.937 | 1.937 | 0.5531 | 0.5532 | ok |
| a2111oi_0 | C1 | 16 | 2.162 | 2.162 | 0.676 | 0.6762 | ok |
| a2111oi_0 | D1 | 16 | 2.07 | 2.07 | 0.6529 | 0.6529 | ok |
| einvp_1 | A | 2 | 2.687 | 2.687 | 1.169 | 1.257 | ok |
| einvp_1 | TE | 2 | 2.914 | 2.838 | 0.06762 | 0.01767 | ok |
| einvp_1 | Z | 2 | 3.19 | 2.683 | 1.653 | 1.6 | ok |
| ebufn_2 | A | 2 | 2.039 | 2.039 | 1.868e-05 | 1.566e-05 | ok |
| ebufn_2 | TE_B | 2 | 4.221 | 4.221 | 0.01762 | 0.01755 | ok |
| ebufn_2 | Z | 2 | 5.513 | 4.735 | 3.346 | 3.891 | ok |
| ebufn_8 | A | 2 | 4.897 | 4.897 | 2.376e-06 | 8.481e-05 | ok |
| ebufn_8 | TE_B | 2 | 11.73 | 11.73 | 0.1045 | 0.105 | ok |
| ebufn_8 | Z | 2 | 20.35 | 17.19 | 12.31 | 13.78 | ok |
| inv_1 | A | 1 | 2.461 | 2.461 | 0 | 0 | ok |
| buf_1 | A | 1 | 2.27 | 2.27 | 0 | 0 | ok |
| nand2_1 | A | 2 | 2.521 | 2.521 | 0.7503 | 0.6911 | ok |
| nand2_1 | B | 2 | 2.473 | 2.441 | 0.2594 | 0.264 | ok |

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
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__esd_nfet_01v8__ff.corner.spice | 0206cc43047aaa9f |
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
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_b__ff.corner.spice | b0d63e167d520cf2 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt.pm3.spice | 0bb1e7a3df76f120 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt__mismatch.corner.spice | f199d4f4e906ba39 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b.pm3.spice | 188171b49208b7c6 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_01v8_lvt_b__ff.corner.spice | 57a43c568eb7a35c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5.pm3.spice | cc1cd3b324345059 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5__mismatch.corner.spice | 29cf2ce6e1910f3c |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b.pm3.spice | 31414444562c296e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_nfet_g5v0d10v5_b__ff.corner.spice | 57f151000b60dc65 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8.pm3.spice | 089d6c9a4cc5fc7a |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8__mismatch.corner.spice | 329b992466fa736b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b.pm3.spice | e5ed14af71ad7196 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_b__ff.corner.spice | 41c9837317193554 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt.pm3.spice | c199498330766566 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__ff_discrete.corner.spice | 98813f397c0c0a4b |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__rf_pfet_01v8_mvt__mismatch.corner.spice | 4be07e841b5c0e65 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__ff.pm3.spice | db1157e340dc4995 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice | ebda8ffaa57a68df |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch.pm3.spice | 634af21934ab8f08 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_latch__mismatch.corner.spice | 2fa340dc33350ac2 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass.pm3.spice | 065c3a36cd891edc |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass__mismatch.corner.spice | 6211325195acde11 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash.pm3.spice | 484f90f58677ce58 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_flash__mismatch.corner.spice | 3e1ac9dc32bad9a2 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt.pm3.spice | a19185ab805a9bb5 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_pass_lvt__ff.corner.spice | c4e3d962522f9e96 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__ff.pm3.spice | 98e520ba81735b17 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice | bd03b8f948e853b9 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch.pm3.spice | a71d8e707ff90f4e |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_pfet_latch__mismatch.corner.spice | 8538ce99191b69de |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice | dddf98199f127049 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice | c31dc25abbb8948f |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice | afdcf7595bee5867 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice | 18be82d04a5a3004 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice | ac9df6f40a23e46d |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice | d406fec360a7a35e |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice | 74a1f0933e322006 |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice | b02aa2816444bc5f |
| $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice | bc2401ac75547b56 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/all.spice | 21ee7816c26f8ad0 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice | 3f83bee66d423b53 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/legacy.spice | 7bdaa5db3c74ffde |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/nonfet.spice | 7148e3899bf333f3 |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/rf.spice | 393419a64b47329d |
| $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice | 3f6580d1d5c7997a |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice | 824e6e0c321f3c8b |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice | 8857d79fd6ff7638 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp.model.spice | 818e82fe6cd34020 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_mos.model.spice | 7daca9f9743d93a4 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_p.model.spice | 80cf9e98c6d05ff2 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__cap_vpp_only_pq.model.spice | ec9f9f3796d17696 |
| $PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice | 6fdcd3241206ee56 |
| $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff | c1c0e4950016db2c |
| $PDK_ROOT/sky130A/libs.tech/combined/sonos_e/begin_of_life/mm.spice | 8a4c2d8b90947a09 |
| $PDK_ROOT/sky130A/libs.tech/combined/sonos_p/begin_of_life/mm.spice | 051c18598854776f |
| all model files | dc53f29a70cedb78 |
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
| bench sources | e52abda34167baef |
| plain view of the stack cells | `ugli merge --out build/results/plain/ff_n40C_1v95-stack.json build/results/plain/ff_n40C_1v95/inv_1.json build/results/plain/ff_n40C_1v95/nand2_1.json build/results/plain/ff_n40C_1v95/nand3_1.json build/results/plain/ff_n40C_1v95/nor4_1.json` |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain) | 304da97254920891 |
| measurement sources | 62e9d2ff29effbb4 |
