# Sign-off

The project is judged by the machine's `signoff` command, which reads `signoff/ugli.toml` and the locked `signoff/ugli.limits.toml` that it includes. The README gives the verdict and the pending list. This page gives the planted faults and the rows that stand in for the command's own faults.

## Planted faults

`signoff run` plants three faults, each in a copy of the project, and requires each to be caught.

| fault | patch | build in the copy | caught by |
|---|---|---|---|
| leakage unit off by 1000 | `tests/faults/leakage_unit.patch`, with which the leakage bench records each point's power in mW where the results hold W | `make recharacterise report CORNER=tt_025C_1v80` | the checker on the report's values of nor4_1 and inv_1, through `make check-leakage CHECK_CELLS=nor4_1,inv_1`, which must print `FAIL leakage` |
| ff section replaced by tt | `tests/faults/ff_for_tt.patch`, with which the corner table gives ff_n40C_1v95 the tt section | `make recharacterise CORNER=ff_n40C_1v95` | `rebuilt`, on the ff_n40C_1v95 library, whose pin capacitances move past 1% |
| nand3_1's bottom NMOS at twice its length | none | `bash tests/faults/nand3_length.sh`, which doubles `l` of the NMOS at VGND in `build/extracted/sky130_fd_sc_hd__nand3_1.spice` and runs `make liberty`, so nand3_1 is characterised again | `arcs` on nand3_1, because the command extracts the layout itself |

The leakage fault changes the leakage bench's sources, so every leakage point of the corner misses the cache and is simulated again, while the capacitance and timing points are read back. Both leakage classes are left out of the CI libraries, so the fault is caught on the report's values, and two cells suffice because every value moves by 1000.

In `signoff run signoff/ugli.toml` of the CI run at commit e36b3c8, on libraries with the committed samples' values, the clean copy of nand3_1 passes every arcs item, and the damaged copy fails 12 of them, all on the output's falling edge.

| point | clean library | damaged library | command's ngspice |
|---|---|---|---|
| A to Y cell_fall, slew 650.7 ps, 8.558 fF | 246.9 ps | 267.9 ps (+8.6%, allowed 12.3 ps) | 246.6 ps |
| C to Y cell_fall, slew 202.4 ps, 101.7 fF, between grid points | 864.8 ps | 1025 ps (+18.4%) | 865.5 ps |

## Rows for the command's own faults

The command's arcs items on the three-state data arcs fail because of the command itself, and each stands on `signoff/pending` as a `ugli:arcs:` row with a `tool:` reason ([the timing bench](timing.md#three-state-data-arcs) gives the cause). `check/ugli-check tool-rows` writes those rows from the command's `build/signoff/ugli/report.json`.

```sh
check/ugli-check tool-rows --signoff-report build/signoff/ugli/report.json \
  --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib --extracted build/extracted
```

It fails when the table lies outside 5% or 2 ps of the checker as well, because then the miss is not the command's alone. In the 23 rows on `signoff/pending` today, which `tool-rows` wrote after the sample run on the sources of commit 8bc190f, the table lies within 3.1% of the checker at every point.
