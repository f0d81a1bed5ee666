# Timing

At a timed corner the timing bench writes `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` for every data arc of the nine cells, 19 arcs in all, on the committed index lists. A data arc runs from an input of a cell to its output. The enable pin of a three-state cell, which is the pin its `three_state` expression names in `data/cells.toml`, has no data arc. `TIMED_CORNERS` in the Makefile names the timed corners, and today it is tt_025C_1v80 alone, which is also what CI times. A data arc's tables carry no `when`, like the kit's, and each arc is written with `timing_type : combinational` and the `timing_sense` that the function gives.

## Measurement

A table point is one transient in the worker's circuit. The related pin is driven by the library's ramp, whose 0 to 100% time is the index slew divided by 0.6 (the header's 20% and 80% slew thresholds and a derate of 1), first rising and then falling, so one transient gives both output edges. Delays run from the input's 50% point to the output's, and transitions from 20% to 80% of VDD, as the header states. Every other input sits at a rail.

| rule | what the bench does |
|---|---|
| side states | every state of the other inputs in which the output follows the pin, with a three-state driver enabled (a2111oi_0's B1, C1 and D1 have three A1 and A2 states each, and every other arc has one) |
| written entry | for each output edge, the delay of the slowest state, with that state's own transition |
| window | each output edge gets a window from the start of its input edge. The first point of a state is given 1.25 times the longer of its ramp and 0.5 ns, plus 20 ps. Every later point takes the settling time of the neighbour already measured (its delay, half its ramp and three transitions, scaled by the load ratio) in place of the 0.5 ns. |
| window doubling | the window is doubled, at most three times, while the output has not settled within 1% of VDD before the next input edge or at the end. A point that never settles fails, with no value. |
| largest step | a tenth of the shorter of the input ramp and the neighbour's output transition |
| three-state load | the external load is the index less the written Z capacitance |
| resets | a timing point sets its sources, load and options with `alter` alone. The worker runs its capacitance and timing points before the leakage points, whose node sets need `alterparam` and `reset`, so the circuit is reset before a timing point only after a failed analysis. The report counts resets per worker and per kind of point, and CI fails when a timing point reset. |

Halving the largest step and every transient tolerance must move no delay or transition by more than 0.5% or 0.05 ps, whichever is larger, at two points of each cell's first arc (the table's first corner and a point inside it). In the test "halving the step and the tolerances moves no sample point by 0.5%" the largest move in the CI run at commit e36b3c8 was 0.26% (inv_1's fall transition at 0.01 ns and 0.5 fF).

The corner report's Timing section gives, for every arc, its sense, side states, index size and added points, the written delays at the table's four corners, the largest spread between side states and, for the arcs with several states, the slowest state at each corner. It also gives each three-state arc's written Z, first index and first external load, the timing transients, window doublings and resets of each worker, and the median error against the kit's tables.

## Index lists

Every data arc is written on the kit's index lists, which `data/index_lists.toml` holds. Each arc's slews (index_1, in ns) and loads (index_2, total output net capacitance in pF) are those of its combinational timing group in the kit's tt Liberty (`liberty` in `data/kits.toml`), 7 of each. The file is generated, and you must not edit it by hand. `make index-lists` writes it again, and its first lines name the command line and the kit Liberty. The command reads the index lists of each arc's four tables and never their values. It stops with an error that names the file, the cell and the arc when an arc, a table or a list is missing, when a list is garbled or not ascending, and when the four tables of an arc disagree. The numbers are written with the fewest digits that read back to the kit's values bit for bit, so `0.0230506000` in the kit is `0.0230506` in the file.

To refine a list, add points to `INDEX_POINTS` in the Makefile and run `make index-lists`. Each point is written as `CELL:PIN:slew:VALUE` or `CELL:PIN:load:VALUE`, and a load is given on the kit's index, that is, as a total net capacitance. A point must lie strictly inside its list and must not be on an existing point. The command line in the file then lists every point, and each arc records its own points in `added_slews_ns` and `added_loads_pf`.

```make
INDEX_POINTS := nor4_1:C:slew:1.0753715 einvp_1:A:slew:1.0753715
```

The two points in use today are the midpoint of the last slew interval of nor4_1 C to Y and of einvp_1 A to Z. On the library that `make corner` wrote at tt_025C_1v80 on the kit's lists alone, the arcs check of `signoff run` found nor4_1 C to Y cell_fall at 1075 ps and 1.557 fF 5.4% fast (93.75 ps in the table, 99.15 ps in ngspice). The checker's `timing-point` found einvp_1 A to Z cell_fall at 1075 ps and 0.4996 fF external 10.3% fast (29.64 ps interpolated, 33.05 ps simulated). The other three-state tables agreed within 3.1% at the same slew and their first load. With the points added, every arcs item of the static cells passes.

## Three-state data arcs

einvp_1, ebufn_2 and ebufn_8 A to Z are timed with the enable asserted. OpenSTA adds the capacitance of a three-state pin to the net it drives, so the load index of these tables is the total net capacitance. The index file keeps the kit's Z capacitance (`kit_z_pf`) beside each three-state arc. Such an arc is simulated with the index less `kit_z_pf` as its external load, and written with the index less `kit_z_pf` plus the written Z capacitance (R16 of the design review). The external load of every entry is then the kit's, even where the written Z exceeds the kit's first index.

| cell | written Z (fF) | first index (fF) | first external load (fF) |
|---|---|---|---|
| einvp_1 | 2.805 | 3.305 | 0.4996 |
| ebufn_2 | 5.050 | 5.55 | 0.4997 |
| ebufn_8 | 18.08 | 18.58 | 0.4996 |

The figures are those of the committed tt_025C_1v80 library. The kit's Z capacitance differs slightly from the one built into its index (0.001926 pF against 0.0019256 pF for einvp_1), so the smallest external load is 0.4996 or 0.4997 fF, where the static cells have 0.5 fF.

`signoff run` puts the whole index outside Z as external load, which times Z's capacitance twice, and its arcs items on these tables fail by that load's delay (R20 of the design review). Each such item stands on `signoff/pending` as a row of its own whose reason starts with `tool:` and gives the command's figures and the checker's figure at the same point. The checker stands in for those items. It simulates every entry of these tables at the index less Z, within 5% or 2 ps, and CI fails on a miss. [The sign-off page](signoff.md) tells how the rows are written.

## Against the kit's tables

The reference check of `signoff run` compares every written entry with the kit's table of the same arc and bounds the median error at 10% on extracted netlists. It is an accuracy gate and fails CI when missed. `make kit-median` runs the check on the corner's tables and writes the report again with the command's median and each arc's median. In the committed tt_025C_1v80 report ebufn_8 A to Z is furthest from the kit (the README gives the medians), and every other arc lies within 12.8%.

ff_n40C_1v95 is not timed. Its tables, built with `make liberty CORNER=ff_n40C_1v95 TIMED_CORNERS=ff_n40C_1v95 BUILD=build/fftiming` and compared by `signoff run --only reference,arcs`, gave a median of 19.64% over 3,780 entries, with inv_1 furthest at 24.6%. The row `arc:timing/ff_n40C_1v95` on `signoff/pending` records that figure.
