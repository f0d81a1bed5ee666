# Timing

At a timed corner the timing bench writes `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` for every data arc of the nine cells, 19 arcs in all, on the committed index lists. A data arc runs from an input of a cell to its output. The enable pin of a three-state cell, which is the pin its `three_state` expression names in `data/cells.toml`, has no data arc. `TIMED_CORNERS` in the Makefile names the timed corners, and today it is tt_025C_1v80 alone, which is also what CI times. A data arc's tables carry no `when`, like the kit's, and each arc is written with `timing_type : combinational` and the `timing_sense` that the function gives.

## Measurement

A table point is two transients in the worker's circuit, one for each edge of the related pin. Each transient starts from the DC operating point with the pin at its old level and drives it once to the other rail by the library's ramp, whose 0 to 100% time is the index slew divided by 0.6 (the header's 20% and 80% slew thresholds and a derate of 1). The rising input gives one output edge and the falling input the other. Delays run from the input's 50% point to the output's, and transitions from 20% to 80% of VDD, as the header states. Every other input sits at a rail.

| rule | what the bench does |
|---|---|
| side states | every state of the other inputs in which the output follows the pin, with a three-state driver enabled (a2111oi_0's B1, C1 and D1 have three A1 and A2 states each, and every other arc has one) |
| written entry | for each output edge, the delay of the slowest state, with that state's own transition |
| window | each transient lasts one window from the start of its input edge. The first point of a state is given 1.25 times the longer of its ramp and 0.5 ns, plus 20 ps. Every later point takes the settling time of the neighbour already measured (its delay, half its ramp and three transitions, scaled by the load ratio) in place of the 0.5 ns. |
| window doubling | the window is doubled, at most three times, while the output has not settled within 1% of VDD at the end of either transient. A point that never settles fails, with no value. |
| largest step | a tenth of the shorter of the input ramp and the neighbour's output transition |
| three-state load | the external load is the index less Z's written value for the table's edge |
| resets | a timing point sets its sources, load and options with `alter` alone. The worker runs its capacitance and timing points before the leakage points, whose node sets need `alterparam` and `reset`, so the circuit is reset before a timing point only after a failed analysis. The report counts resets per worker and per kind of point, and CI fails when a timing point reset. |

Each edge starts from the operating point because the internal nodes of a series stack keep drifting for microseconds after the output has settled, so an edge that follows an earlier one within a window is measured from a state that no held input has. The rising output of nor4_1 and a2111oi_0 shows it most. In the test "nor4_1 A to Y rising starts from the operating point like its hand deck", nor4_1 A to Y `cell_rise` at 10 ps and 0.5 fF is 208.63 ps on the bench and 208.62 ps in a hand deck whose A falls once from the operating point, while the same deck with A held high for only 1 ns gives 183.77 ps.

Halving the largest step and every transient tolerance must move no delay or transition by more than 0.5% or 0.05 ps, whichever is larger, at two points of each cell's first arc (the table's first corner and a point inside it). In the test "halving the step and the tolerances moves no sample point by 0.5%" the largest move in a run of the test at commit 2728cba was 0.26% (inv_1's fall transition at 0.01 ns and 0.5 fF, 8.1195 ps against 8.0982 ps).

The corner report's Timing section gives, for every arc, its sense, side states, index size and added points, the written delays at the table's four corners, the largest spread between side states and, for the arcs with several states, the slowest state at each corner. It also gives each three-state arc's written Z and first index on each edge and its first external load, the timing transients, window doublings and resets of each worker, and the median error against the kit's tables.

## Index lists

Every data arc is written on its committed index lists, which `data/index_lists.toml` holds. They are the kit's lists with the points of the grid refinement added. The kit's slews (index_1, in ns) and loads (index_2, total output net capacitance in pF) are those of the arc's combinational timing group in the kit's tt Liberty (`liberty` in `data/kits.toml`), 7 of each. The added points are those that `data/refinement.toml` records. Both files are generated, and you must not edit them by hand.

`make index-lists` writes the index lists again from the kit's Liberty and `data/refinement.toml`. The first lines of the file name the command line, the kit Liberty and the refinement with the commit and corner of its run, and each arc records its own points in `added_slews_ns` and `added_loads_pf`. The command reads the index lists of each arc's four tables and never their values. It stops with an error that names the file, the cell and the arc when an arc, a table or a list is missing, when a list is garbled or not ascending, and when the four tables of an arc disagree. It also stops, naming the file, when the refinement file is missing or garbled, when it lacks an arc of the catalogue at one of its corners or holds one that the catalogue does not, and when a point lies outside its list or on an existing point. The numbers are written with the fewest digits that read back to the kit's values bit for bit, so `0.0230506000` in the kit is `0.0230506` in the file.

### Grid refinement

The specification bounds the error between grid points at 5% or 2 ps. `make refine` checks every interval of every arc's lists against that bound and writes the points that close it. It runs at each corner of `TIMED_CORNERS`, one `ugli refine` worker per cell under `make -j`, then merges the workers' results into `data/refinement.toml` with `ugli refinement` and runs `make index-lists`. It belongs to the full build and never runs in CI, which simulates the committed lists.

```sh
make refine JOBS=3
```

A worker starts each data arc from the kit's lists, which are the committed lists without their added points, and refines it in passes. A pass simulates the grid, the slew midpoints at every load of the list, the load midpoints at every slew, and the centre of every cell of the grid (a slew midpoint with a load midpoint), through the same timing bench and cache as `make corner`, so points already measured are read from the cache. A midpoint is the arithmetic mean of two neighbouring index values. Each of the four tables is interpolated at each midpoint and centre as OpenSTA does it, bilinearly in the index values, and a point outside the table is refused rather than extrapolated. A midpoint or centre misses when it differs from the simulation by more than 5% of the simulated value or 2 ps, whichever is larger. An interval misses when any table misses at any of its midpoints, or at a centre that counts against it. A centre lies off both lists, so it counts against the slew interval or the load interval of its cell: the one whose midpoint on the cell's sides uses more of its bound, and the slew interval when the two are equal. On a table that bends as a square in each axis, the bilinear error at a centre is the mean error of its two slew sides plus that of its two load sides, so a centre can miss while every side passes. Every missing interval gains its midpoint, and the next pass starts on the longer lists. The passes stop when no interval misses or when the list that would gain a point already holds 13 points. When more intervals of a list miss than it has room for, the intervals whose error uses most of its bound take the room.

Loads are refined on the kit's index. On a three-state arc a load midpoint is therefore the midpoint of two total net capacitances, and it is simulated, at the sides and at the centres, with the index less `kit_z_pf` as its external load, as every other point of that arc is.

Each worker writes `BUILD/refine/CORNER/CELL.json`. For every arc it holds each pass with its lists, the worst midpoint of each table, the points added with the figures that made them, and whether the arc settled or still misses with a full list. `data/refinement.toml` keeps what the index lists and the reader need:

| field | content |
|---|---|
| `commit`, `local_changes`, `corners` | the run's `git rev-parse --short HEAD`, whether the tree had local changes, and the refined corners |
| `[[arc]]` | `corner`, `cell`, `pin`, `output`, the number of `passes`, `settled`, and `added_slews_ns` and `added_loads_pf` (loads on the kit's index) |
| `[[arc.point]]` | one added point: `axis`, `value`, the `pass` that added it, and the worst midpoint or cell centre that counted against the interval (`table`, `slew_ns`, `load_pf`, `interpolated_ps`, `simulated_ps`, `error_pct`) |
| `[arc.missing]` | for an arc that still misses with 13 points, its worst midpoint or centre in the same fields |

The corner report names the commit of `data/refinement.toml` below its timing table, and it stops when an arc carries an added point that the file does not hold.

The committed refinement was made at tt_025C_1v80 with `make refine JOBS=6` on six cores (`taskset -c 2-7`), in a clean copy of commit 6b95b8a. Every arc settled within two passes, and fifteen points were added, each in the first pass:

| arc | added point | table | at | interpolated (ps) | simulated (ps) | error |
|---|---|---|---|---|---|---|
| nand3_1 A to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 15.30748 fF | 374.46 | 394.60 | 5.10% |
| nor4_1 B to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 0.5 fF | 95.95 | 101.37 | 5.34% |
| nor4_1 C to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 0.5 fF | 72.70 | 77.55 | 6.25% |
| nor4_1 D to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 0.5 fF | 33.75 | 37.85 | 10.82% |
| a2111oi_0 D1 to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 0.5 fF | 65.00 | 69.39 | 6.32% |
| einvp_1 A to Z | slew 1.075371 ns | cell_fall | 1.075371 ns, 2.75429 fF | 41.01 | 45.08 | 9.04% |
| inv_1 A to Y | slew 0.466527 ns | cell_fall | 0.466527 ns, 0.917585 fF | 39.95 | 42.44 | 5.86% |
| inv_1 A to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 2.45025 fF | 53.35 | 59.43 | 10.23% |
| inv_1 A to Y | load 2.45025 fF | cell_fall | 1.5 ns, 2.45025 fF | 39.70 | 42.14 | 5.78% |
| inv_1 A to Y | load 17.47191 fF | cell_fall | 1.075371 ns, 17.47191 fF | 250.24 | 267.98 | 6.62% |
| inv_1 A to Y | load 46.65575 fF | cell_fall | 1.075371 ns, 46.65575 fF | 452.64 | 480.65 | 5.83% |
| nand2_1 A to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 0.5 fF | 37.04 | 40.30 | 8.10% |
| nand2_1 A to Y | load 16.58118 fF | cell_fall | 1.075371 ns, 16.58118 fF | 316.85 | 336.64 | 5.88% |
| nand2_1 A to Y | load 43.65985 fF | cell_fall | 1.075371 ns, 43.65985 fF | 559.74 | 591.11 | 5.31% |
| nand2_1 B to Y | slew 1.075371 ns | cell_fall | 1.075371 ns, 0.5 fF | 52.63 | 56.44 | 6.74% |

Every miss was in cell_fall, and every point lies in the kit's last slew interval, 0.650743 to 1.5 ns, or splits it, except inv_1's slew 0.466527 ns. A figure whose slew and load both lie off the lists is a centre: nand3_1 A gained its slew for the centre at 15.31 fF, and inv_1's loads 17.47 and 46.66 fF and nand2_1's loads 16.58 and 43.66 fF came from centres whose load sides used more of their bound than their slew sides.

In the same run a pass on a 7 by 7 grid cost 169 points per side state (49 grid points, 42 midpoints on each axis and 36 centres), each of two transients. The nine workers ran 10,416 timing transients and took 1,421 points from the cache, and the a2111oi_0 worker, the longest, ran for 345 s. A point is read from the cache only when its deck is the same, and a deck follows from the neighbour measured before it, so a midpoint measured in its own set is simulated again inside the grid (R24 of the design review).

## Three-state data arcs

einvp_1, ebufn_2 and ebufn_8 A to Z are timed with the enable asserted. OpenSTA adds the capacitance of a three-state pin to the net it drives, so the load index of these tables is the total net capacitance. The index file keeps the kit's Z capacitance (`kit_z_pf`) beside each three-state arc. Such an arc is simulated with the index less `kit_z_pf` as its external load. Each edge's tables are written with the index less `kit_z_pf` plus Z's written value for that edge, `rise_capacitance` on `cell_rise` and `rise_transition` and `fall_capacitance` on `cell_fall` and `fall_transition` (R16 and R34 of the design review). OpenSTA adds the driver's own Z to the net with the same value per edge, so it reads each table at the external load that the circuit has. The external load of every entry is the kit's, even where the written Z exceeds the kit's first index.

The kit's Z capacitance differs slightly from the one built into its index (0.001926 pF against 0.0019256 pF for einvp_1), so the smallest external load is 0.4996 or 0.4997 fF, where the static cells have 0.5 fF.

`signoff run` puts the whole index outside Z as external load, which times Z's capacitance twice, and its arcs items on these tables fail by that load's delay (R20 of the design review). Each such item stands on `signoff/pending` as a row of its own whose reason starts with `tool:` and gives the command's figures and the checker's figure at the same point. The checker stands in for those items. It simulates every entry of these tables at the index less Z's value for the table's edge, within 5% or 2 ps, and CI fails on a miss. [The sign-off page](signoff.md) tells how the rows are written.

## Against the kit's tables

The reference check of `signoff run` compares every written entry with the kit's table of the same arc and bounds the median error at 10% on extracted netlists. It is an accuracy gate and fails CI when missed. `make kit-median` runs the check on the corner's tables and writes the report again with the command's median and each arc's median. In the committed tt_025C_1v80 report ebufn_8 A to Z is furthest from the kit (the README gives the medians), and every other arc lies within 13.8% (ebufn_2 A to Z).

ff_n40C_1v95 is not timed. Its tables, built with `make liberty CORNER=ff_n40C_1v95 TIMED_CORNERS=ff_n40C_1v95 BUILD=build/fftiming` at commit 5d63c0b and compared by `signoff run --only reference`, gave a median of 20.49% over 3,980 entries, with nand3_1 furthest at 23.9%. The row `arc:timing/ff_n40C_1v95` on `signoff/pending` records that figure.
