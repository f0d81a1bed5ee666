# Independent checker

The independent checker (`check/`, Python) reads only what the bench wrote for a corner: the Liberty library, the corner report and the extracted netlists, whose SHA-256 it compares with the library's manifest. It also reads the kit's Liberty of the same corner and `signoff/pending`. It shares no code with the bench. It parses the Liberty with the `liberty-parser` package, renders its own decks and runs one `ngspice -b` process per cell and corner, which loops over all the cell's points in its `.control` block. [check/README.md](../check/README.md) gives its definitions, options, solver settings and tests. You run it on one corner with `make check`.

```sh
make check CORNER=tt_025C_1v80
```

At a corner that is not timed, `make check` leaves the timing check out with `--only`, and the checker says so. `make check-leakage CHECK_CELLS=nor4_1,inv_1` checks the leakage of the named cells alone. The report of `make check` goes to `build/check/<corner>.md` and the log to `build/check/<corner>.log`, and every failure is printed on a line that starts with `FAIL`.

At a timed corner `make check` also judges the unseen points and writes its worst entries as JSON to `build/check/<corner>.json`. `make paths` maps the test design with the corner's library, times the listed paths with OpenSTA (`sta/paths.tcl`) and with ngspice, and writes `build/check/paths_<corner>.md` and its JSON. `make sample` runs both and writes the corner report again with their figures in the Timing section's "Against fresh runs". The unseen points are drawn again with `tools/unseen_points.py --seed 17 --index-lists data/index_lists.toml --out tests/cases/unseen/points.toml` whenever the index lists change, and a test fails while the committed points do not follow the committed lists.

```sh
make paths CORNER=tt_025C_1v80
```

## What it simulates again

| figure | checked against a fresh run | bound |
|---|---|---|
| every written `leakage_power` and `cell_leakage_power` | leakage by the checker's definition | 5% or 10 pA times VDD, whichever is larger |
| every leakage value of the report (each point, the current into a held output, each cell's mean and the extracted-view totals of the split and the stack studies) | the same | the same |
| every pin capacitance, rise and fall, Z with its driver off included | an input's charge over swing, largest over side states, and Z's charge before the output threshold on the largest slew's ramp, the largest rise and the mean fall over disabled states | 5% |
| every entry of every data arc's `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` table, at a timed corner | the slowest sensitising state's delay and its own transition, at the index as external load (less Z's written capacitance of the table's edge on a three-state output) | 5% or 2 ps, whichever is larger |
| the unseen points of `tests/cases/unseen/points.toml`, six per data arc, and the four of nand3_1 A to Y in `tests/cases/unseen/between.toml`, at a timed corner | the same, against the tables interpolated as OpenSTA does | 5% or 2 ps, whichever is larger |
| the timed paths of `tests/cases/paths/paths.toml` through the mapped test design, at tt_025C_1v80 (`make paths`) | OpenSTA's path delay with the written Liberty against one ngspice transient of the same gate netlist | 10%, except the path edges that stand on `signoff/pending` as `miss:path/` rows |

The checker also applies the [shipped-leakage gate](leakage.md#shipped-leakage-gate) and holds every row of `signoff/pending` to the pending-row rule. The 10 pA floor lies above nearly every leakage value at 25 C and below, so a figure several times too small can still pass it. The checker therefore prints the relative error of every entry and the worst per cell and per corner.

## What it does not simulate

The bench writes no enable arcs of the three-state cells yet (`brief:three-state-arcs`). The plain-view columns of the report are figures of a netlist view from which no library is written. The split parts, the stack studies' per-device figures, the gmin change and solver columns, and the report's own cost and manifest sections describe the bench's run and are listed under "Not checked" in each checker report.

The committed checker reports, `reports/check_tt_025C_1v80.md` and `reports/check_ff_n40C_1v95.md`, give the summary line of their run at the top, and the README gives their figures.
