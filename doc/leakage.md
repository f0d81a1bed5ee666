# Leakage and its split

The leakage bench solves one DC operating point per input vector of every cell and writes each vector as a `leakage_power` group with a `when` over every input and `related_pg_pin : "VPWR"`. `cell_leakage_power` is the mean over the vectors. The value is the power delivered by every DC source of the testbench (VPWR, VPB, VGND, VNB, the inputs and, for a disabled three-state output, the source that holds Z). Every input is held at a rail by an ideal source. A disabled output is solved with Z held at 0 and again with Z held at VDD, and the Liberty value is the larger of the two. The report gives both, with the current into Z.

The shipped-leakage gate below decides whether the groups reach the library. Neither CI corner passes it today, so you find the leakage of every vector in the corner report.

## gmin continuation

Each vector is solved at gmin 1e-15 and continued to 1e-16, 1e-17 and 1e-18, each step starting from the solution before it. A step renders the previous solution as node sets with `alterparam` and rebuilds the circuit with `reset` before it sets the sources with `alter`. The value at gmin 1e-17 is written. Every step is solved twice, once with the ground rail at 0 V and once with the supply rail at 0 V, and each source's current is taken from the solve that puts that source at 0 V, because a branch current at the supply level has a much higher arithmetic floor.

The written value is accepted when the step to 1e-18 moves it by less than 1% or 1 fW, whichever is larger. Where the step to 1e-18 has no accepted solve on the rung, the step from 1e-16 to 1e-17 must meet the same limit instead, and the report marks that change "from gmin 1e-16". The gmin current is proportional to gmin, so that move is about ten times the move to 1e-18 and the check is the stricter one. In the runs that made the committed samples it was 7.7 to 11.8 times the move to 1e-18 on every point where both steps were solved (82 points at tt_025C_1v80 and 75 at ff_n40C_1v95).

In the committed samples every tt_025C_1v80 point is checked against gmin 1e-18. At ff_n40C_1v95 seven points are checked from gmin 1e-16, which are nand3_1 with every input low, a2111oi_0 !A1&!A2&B1&C1&!D1 and five vectors of nor4_1.

## Solver ladder

Each point is solved on a fixed ladder of five settings, and the first setting on which the point passes every rule below is used. A setting counts only for a point that delivers at least 100 times its abstol, so a loose setting never decides a femtoampere point.

| rung | reltol | abstol | least delivered current |
|---|---|---|---|
| 1 | 1e-5 | 1e-19 | 1e-17 A |
| 2 | 1e-5 | 1e-18 | 1e-16 A |
| 3 | 1e-4 | 1e-17 | 1e-15 A |
| 4 | 1e-3 | 1e-16 | 1e-14 A |
| 5 | 1e-3 | 1e-15 | 1e-13 A |

The first rung takes points down to 1e-17 A, such as nand3_1 with every input low at ff_n40C_1v95 (6.54e-17 A). Each solve runs on ngspice's Sparse solver first and, if it does not converge, once more on KLU, with `itl1` at 2000. Neither change loosens a tolerance. At ff_n40C_1v95 ebufn_8 with A low, TE_B high and Z held at 0 finds no rung without the KLU retry, and nor4_1 with every input high finds none at an `itl1` of 1000, because its solve at gmin 1e-17 does not converge.

A solve counts only when all of these hold:

- ngspice reported no failure of its last stepping method and no iteration limit, and the solve did not end in ngspice's transient operating point.
- The currents of all sources sum to zero within the node count times gmin times VDD plus 0.1% of the largest source current.
- The delivered power is positive.
- Where no card sets `igcmod` or `igbmod`, which is every sky130 card, no input source carries more than 10 times gmin times VDD.

After a failed or rejected solve the circuit is reset and every element is set again, because a rejected solution leaves residual currents behind. A point that passes on no rung has no value. The Liberty writer then refuses its cell, unless the cell's leakage class is left out or the cell stands on `signoff/pending` as a `ugli:liberty:` row, which leaves it out of the library. The report lists every point that needed a looser rung, with the reason each earlier rung failed. Every point of the committed tt_025C_1v80 sample is solved on the first rung.

## Leakage split

The report splits every vector's leakage into four parts by mechanism: channel (the subthreshold current of an OFF device, with the impact-ionisation current), junction, GIDL and gate tunnelling. At the written gmin, in the solve with the ground rail at 0 V, the bench reads each transistor's BSIM4 operating point (`@m...[id]`, `[ibd]`, `[ibs]`, `[igidl]`, `[igisl]`, the five gate currents and the terminal voltages). By Tellegen's theorem the four parts, each summed over the transistors, must add up to the power delivered by the sources within 1%. Each part is printed as an equivalent supply current, its power over VDD. ngspice gives id, isub and the gate-to-channel currents in the device's conducting frame, so a device with vds below zero counts its channel power as |vds| times id.

The gate part reads "not modelled" where no card sets `igcmod` or `igbmod`. The junction part is always a number. In the plain view it is BSIM4's default saturation current of 1e-14 A per junction, because the kit's SPICE file has no diffusion geometry, and the column's heading says so. The split is of power, so a junction that sinks much current at a small bias holds a small part. In the plain nand3_1 with every input low of the committed tt_025C_1v80 sample, about 29 of the cell's 31 fA leave through junctions, most of them at the stack's intermediate nodes a few tens of millivolts above the well, yet the junction part is 10.46 fA and the channel part 20.59 fA.

A vector whose parts miss the 1% is listed in the report with its sum, and its total is still written. It must stand on `signoff/pending` as a row such as `miss:split/extracted/ff_n40C_1v95/nand3_1/!A&!B&!C`. `ugli report` stops with an error when a miss has no row, or when a row of its view and corner names no miss.

The report gives the nand3_1 vectors of the lecture first, with the extracted and plain views side by side, and then every other vector of every cell in the extracted view. `make corner` therefore also characterises the stack cells (inv_1, nand2_1, nand3_1 and nor4_1) in the other view, into `build/results/plain/<corner>/`, and merges them into `build/results/plain/<corner>-stack.json`. The lecture (Design and Analysis of VLSI Subsystems, Lecture 70: Subthreshold leakage current and Gate leakage current, the worked values for 001, 010, 000, 011, 100 and 101) writes each vector from the top of the NMOS stack down. The report reads the stack from the netlist (A at Y, then B, then C at VGND), so the lecture's 001 is !A&!B&C.

| figure, committed samples | tt_025C_1v80 | ff_n40C_1v95 |
|---|---|---|
| largest gap between parts and total | 0.07% | 5.39% (nand3_1 with every input low) |
| vectors on `miss:split` rows | none | nand3_1 !A&!B&!C (5.39%), nand2_1 !A&!B (1.39%) |
| nand3_1 with every input low | 5.549 fA (4.879 fA channel, 0.674 fA junction) | 0.06539 fA |
| nor4_1 with every input high | 1500 fA, of which 1499 fA is PMOS GIDL from VPB into Y | 5065 fA, nearly all of it GIDL |

## Shipped-leakage gate

The checker compares the leakage with the kit's own Liberty of the same corner. For each class, the static cells and the three-state cells (einvp_1, ebufn_2 and ebufn_8), the median over all vectors of |written - shipped| / shipped must be at most 50%, where written is the vector's value as the report publishes it. A vector without a shipped or a written value fails. A class that misses must stand on `signoff/pending` as `leak:<class>/<corner>` with its measured median, and the Liberty writer then leaves that class's `leakage_power` groups and `cell_leakage_power` out of the corner's library. A miss without a row, a row whose class passes, and a library whose groups disagree with the rows each fail the check. The measured values stay in the report with their split.

The static class holds 64 vectors and the three-state class 12. Both classes miss at both CI corners (the medians of the committed samples are in the README), mostly through PMOS GIDL from VPB into the output, which the shipped values lack. nor4_1 with every input high delivers 2.700 pW at tt_025C_1v80 against 0.0382 pW shipped.

## Currents near the floor

At -40 C many vectors deliver less than 1 fA, close to the arithmetic floor of the solve. nand3_1 with every input low delivers 0.1275 fW at ff_n40C_1v95, of which about a third is gmin current at gmin 1e-17, and its split misses the 1% closure. `signoff run` simulates leakage with abstol 1e-9, far coarser than these states, and it compares no leakage group because both classes are left out of both CI libraries. The checker is what judges every published leakage value (see [the checker](checker.md)).
