# ugli-check

ugli-check is the independent checker of UGLI. It reads only what the bench wrote for a corner (the Liberty library, the corner report and the extracted netlists) together with the kit's own Liberty and `signoff/pending`, and it compares every published leakage and pin capacitance figure, and every delay and transition entry of the three-state cells' data arcs, with its own ngspice runs. It shares no code with the bench. The library is parsed with the `liberty-parser` package, and every deck is rendered by the checker and run with `ngspice -b`, one process per cell and corner, which loops over all of that cell's points in its `.control` block.

## Running it

You need Python 3.11, ngspice on `PATH`, `stdbuf` (coreutils) and the PDK under `$PDK_ROOT`. Install the two Python packages into the project's venv first.

```sh
python3 -m venv build/venv
build/venv/bin/pip install -r check/requirements.txt
```

`check/ugli-check` starts itself again with `build/venv/bin/python` when the Python that runs it lacks `liberty-parser`. A tt run reads as follows.

```sh
check/ugli-check corner \
  --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib \
  --report build/reports/tt_025C_1v80.md \
  --extracted build/extracted \
  --kit-lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  --pending signoff/pending \
  --out build/check/tt_025C_1v80.md --jobs 3
```

| option | meaning |
|---|---|
| `--lib` | the written library of the corner |
| `--report` | the corner report |
| `--extracted` | folder of `sky130_fd_sc_hd__<cell>.spice` |
| `--kit-lib` | the kit's Liberty of the same corner |
| `--pending` | the pending list, read for `leak:<class>/<corner>` rows and held to the pending-row rule |
| `--out` | the Markdown report to write |
| `--work` | folder for the decks and ngspice logs (default: `--out` without its suffix, then `run/`) |
| `--jobs` | ngspice processes at once (default 1) |
| `--only` | comma list of `leakage`, `capacitance`, `shipped` and `timing` (default all four) |
| `--cells` | comma list of cells to simulate (default every cell of the library) |

A tt run of the nine cells takes about a minute with `--jobs 3`. Each process spends about 10 s loading the model library, which is why a cell's points share one process. The costliest decks are started first. The corner report is read only when `leakage`, `capacitance` or `shipped` is selected.

## Corner and inputs

The corner is the name of the library's `operating_conditions` group (for example tt_025C_1v80). Its first two letters give the model section of `$PDK_ROOT/<kit>/libs.tech/combined/sky130.lib.spice`, the rest give the temperature and VDD. The library is refused when `nom_voltage`, `nom_temperature`, the operating conditions or the manifest in the header comment disagree with the name, when the manifest names a kit without a model library, or when the library was written from a view other than the extracted one. Each netlist's SHA-256 must equal its `cell netlists (SHA-256)` line of the manifest, and a cell whose netlist differs is not simulated.

Every failure is printed on a line of its own, which starts with `FAIL leakage`, `FAIL capacitance`, `FAIL shipped`, `FAIL timing`, `FAIL pending` or `FAIL input` (a missing or garbled input). A missing tool, file or report section, an unparsed line, or an ngspice crash is a failure, never a pass, a zero or a skipped entry. The run exits with status 1 on any failure.

## Leakage

Leakage is the power delivered by the DC sources of the testbench at the operating point. Every input is held at a rail by an ideal source, VPWR and VPB sit at VDD, and VGND and VNB at 0. An enabled output is free (loaded only by 0.5 fF, which carries no DC current). A disabled three-state output is held by a source at 0 and again at VDD, and the vector's Liberty value is the larger of the two. The operating point is solved at gmin 1e-17, the gmin at which the library's leakage is written.

Each point is solved twice. In the ground-reference solve the sources sit at their own levels, and in the supply-reference solve every source is shifted by -VDD. A branch current whose source sits at VDD has an arithmetic floor near 1e-16 A, while one at 0 V reads cleanly, so every source's current is taken from the solve that puts it at 0 V. Because every source sits at 0 or VDD, the delivered power is VDD times the current returned through the sources at 0 V in the ground-reference solve. The report's fA totals are compared as that returned current (power over VDD), and the current into a held output is the current of its holding source.

Each point is tried on four solver settings in turn, and the first whose two solves pass every rule below gives the value. Every solve allows 5000 iterations (itl1), because at -40 C the supply-reference solve of nand3_1 with every input low needs more than 1000 to converge from a cold start. Each solve runs on ngspice's default Sparse solver and again on KLU, and a reference counts on the first of the two that converges. At ff_n40C_1v95 the ground-reference solve of ebufn_8 with A low and Z held at 0 falls into ngspice's transient operating point on Sparse at every setting, and converges on KLU from reltol 1e-4 and abstol 1e-17. The capacitance transients name Sparse, so KLU never carries over into them.

| setting | reltol | abstol | counts for a point of at least |
|---|---|---|---|
| 1 | 1e-5 | 1e-19 | 1e-17 A |
| 2 | 1e-5 | 1e-18 | 1e-16 A |
| 3 | 1e-4 | 1e-17 | 1e-15 A |
| 4 | 1e-3 | 1e-15 | 1e-13 A |

A solve counts only when all of these hold:

- ngspice did not report that its last stepping method failed, printed no iteration-limit, singular-matrix or error message, and never fell back to its transient operating point;
- the currents of all sources, each from the solve that puts it at 0 V, sum to zero within the node count times gmin times VDD plus 0.1% of the largest;
- the delivered power is positive;
- where no card sets `igcmod` or `igbmod` (every sky130 card), no input source carries more than 10 times gmin times VDD;
- the returned current is at least 100 times the setting's abstol.

Every leakage solve is preceded by `reset`, and every solve sets every source, holder and load again, so a rejected solve leaves nothing behind for the next one. A point that passes on no setting has no value, and every entry that needs it fails. ngspice's stdout and stderr are merged and unbuffered (`stdbuf -o0 -e0`), and each solve is framed by echoed markers, so a message lands with the solve that printed it. The `.spiceinit` of each run folder sets `num_threads=1`, because ngspice's OpenMP build otherwise runs two threads, and fixes `rndseed` at 1.

The checker compares these published figures:

| figure | where |
|---|---|
| every `leakage_power` value and `cell_leakage_power` (the mean over the vectors) | library, where written |
| every point of a cell's table, and the current into a held output | report, Leakage |
| each cell's "Mean leakage ... over N vectors" line, with its count of vectors | report, Leakage |
| every extracted-view total | report, Leakage split and Stack studies (extracted view) |

An entry passes when the written figure lies within 5% of the checker's value or within 10 pA times VDD (10 pA for a current), whichever is larger. A report point with no value fails. The 10 pA floor is above nearly every value at 25 C and below, so a figure several times too small can still pass it. Every entry therefore also prints its relative error, and the output gives the worst relative error of each cell and of the corner.

## Pin capacitance

Pin capacitance is charge over swing. The pin is driven by a ramp from 0 to VDD and back, each edge lasting the 0 to 100% time of the library's driver waveform at its smallest index slew (16.7 ps for the kit's 0.01 ns). The source current is integrated over the rising edge and the 1 ns that follows it, and again over the falling edge and its 1 ns, and each charge is divided by VDD. Every output is loaded with 0.5 fF. The pin is measured in every combination of the other inputs, `rise_capacitance` and `fall_capacitance` are the largest values over those side states, and `capacitance` is their mean. Z of a three-state cell is measured in every input state in which its `three_state` function is true, driven by a source on Z with no external load. An entry passes within 5%. The report's Pin capacitance table is compared in the same way (rise and fall).

The transient runs at reltol 1e-4, abstol 1e-14, gmin 1e-15 and a largest step of an eighth of the ramp. On ebufn_8 at tt, halving the step moved every value by less than 0.07%, and a 2 ns window instead of 1 ns raised Z fall with A high by 1.1% (an internal node settles slowly there) and the other values by less than 0.3%.

## Shipped leakage

For each class (static cells, and three-state cells, which have an output with a `three_state` function) the checker takes the median over every vector of |written - shipped| / shipped. The written value is the vector's value as the report publishes it (the larger hold of a disabled output), and the shipped value is the kit's `leakage_power` of the same `when`, compared as a set of literals and scaled by the kit's `leakage_power_unit`. A vector without a written or a shipped value fails. The bound is a median of at most 50%.

A class that misses must stand on `signoff/pending` as `leak:static/<corner>` or `leak:three-state/<corner>`, and a row for a class that passes fails. The library must lack the class's `leakage_power` groups and `cell_leakage_power` exactly when its row is there. Both medians are printed and given in the Markdown report.

## Timing

The timing check re-simulates every entry of the four NLDM tables (`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`) of each three-state cell's data arcs, which are A to Z of einvp_1, ebufn_2 and ebufn_8 with the enable asserted. A data arc is a `combinational` timing group on a three-state output whose related pin appears in the output's `function`. Each table is read with its own `index_1` and `index_2`, and its template must name `input_net_transition` and `total_output_net_capacitance` as its variables (in either order), so a table of any size is read.

### Measurement

Every input other than the related pin is held at a rail by an ideal source. The related pin is driven by one rising and then one falling straight ramp. The ramp's 0 to 100% time is the index slew times `slew_derate_from_library`, divided by the span between `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (slew / 0.6 for 20% and 80%). All thresholds and the derate are read from the library's header, and the timing check fails when the header's `normalized_driver_waveform` does not follow that ramp at each of its slews within 0.1%.

The delay runs from the input's crossing of `input_threshold_pct_rise` (or `_fall`) of VDD to the output's crossing of `output_threshold_pct_rise` (or `_fall`). The transition is the time between the output's crossings of the lower and upper slew thresholds divided by the derate, so that a table value times the derate is the time between the thresholds, as for the input ramp. `cell_rise` and `rise_transition` belong to the output's rising edge and `cell_fall` and `fall_transition` to its falling edge. Which input edge gives which output edge follows from the output's function in each side state, so for a negative_unate arc the rising input gives the falling output. A written `timing_sense` that disagrees with the function fails.

The side states are every assignment of the other inputs in which the output follows the related pin and the driver is enabled (the `three_state` expression is false at both levels of the related pin). Every side state is simulated at every point. The checker's figure of an entry is that of the side state with the largest delay of that output edge, and the transition entry takes the transition of that same state, not the largest transition. A point at which any side state cannot be measured fails.

`index_2` is the total net capacitance, which holds Z's own capacitance. The external load on Z is therefore the index less Z's written `capacitance` attribute. An external load that comes out negative fails the entry and is never clamped to zero. A cell whose Z has no written `capacitance` fails its arcs.

An entry passes when the written value lies within 5% of the checker's value or within 2 ps, whichever is larger. Every entry is printed with its check, cell, arc and table, point (index slew, total and external load, and the side state picked), written and checker values, error, relative error and limit. The worst entry of each table, each cell and the corner follows, and the Markdown report holds the same figures.

### Failures

Besides an entry outside its bound, a `FAIL timing` line is printed for:

- a three-state output without any timing group, or a data input of its function without a `combinational` group;
- a missing table, a table written twice, a garbled value, a values row whose length differs from `index_2`, a row count that differs from `index_1`, or a template that is undefined or has other variables;
- no side state that enables the driver and makes the output follow the related pin;
- an ngspice message, a missing waveform, an input edge of the wrong sense, an output that never crosses a threshold, or an output that has not settled.

The timing groups of the static cells and the other groups of the three-state cells (the enable arcs) are not re-simulated by the checker yet, and each is listed under "Not checked" with that reason. The command `signoff run` samples them.

### Transient

Each point and side state is one transient, and all of a cell's transients share the cell's ngspice process. ngspice writes the input and output waveforms with `wrdata` into the run folder (`T<arc>_<transient>.txt`, about 100 kB each), and the crossings are found by linear interpolation between time points.

| setting | value |
|---|---|
| each edge's window | the ramp, then 2 ns plus 100 ps per fF of external load and Z capacitance |
| stop time | 0.1 ns, then the rising edge's window, then the falling edge's window |
| largest step | the longer window over 25, about a fiftieth of the stop time |
| reltol, abstol, vntol | 1e-6, 1e-12 A, 1e-6 V |
| gmin, chgtol, itl4 | 1e-15, 1e-18, 50 |
| linear solver | Sparse |

The output must stand within 10% of VDD of its starting rail when its edge begins and within 1% of VDD of its final rail when the window ends, otherwise the entry fails. The windows are long, but the step grows freely once the output has settled, so a long window costs only a few dozen time points.

These settings were chosen at tt_025C_1v80. On 7 by 7 grids of einvp_1, ebufn_2 and ebufn_8 (slews 10 ps to 1.5 ns, external loads 0.5 fF to 77, 125 and 380 fF), halving the largest step moved every delay and transition by at most 0.023% (0.16 ps). On 3 by 3 grids of einvp_1 and ebufn_8 over the same ranges, doubling both windows moved them by at most 0.018%, and reltol 1e-7 by at most 0.09% (0.007 ps of an 8 ps delay). With abstol 1e-14, reltol 1e-7 stopped on "timestep too small" on ebufn_8, which is why abstol stays at ngspice's default. A test repeats the halved step on the test library's four points.

On two cores, `--only timing` on the three cells with 7 by 7 tables and `--jobs 2` takes about 55 s. The ebufn_8 process takes about 55 s, ebufn_2's 23 s and einvp_1's 14 s, of which about 10 s each is model loading.

## Single points

`timing-point` simulates one point of an arc in every sensitising side state, picks the slowest, and prints its delay and transition in ps. You can use it for the figures of a pending row.

```sh
check/ugli-check timing-point --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib \
  --extracted build/extracted --cell einvp_1 --pin A --edge fall --slew-ps 23.05 --load-ff 4.605 --index-is-total
```

| option | meaning |
|---|---|
| `--lib` | the written library, read for the corner, the thresholds and the output's capacitance |
| `--extracted` | folder of `sky130_fd_sc_hd__<cell>.spice`, whose digest must match the manifest |
| `--cell`, `--pin` | the cell without the kit prefix, and the related input |
| `--edge` | the output's edge, `rise` (cell_rise, rise_transition) or `fall` |
| `--slew-ps` | the index slew in ps |
| `--load-ff` | the external load in fF, or with `--index-is-total` the total net capacitance, of which the output's written `capacitance` is taken off |
| `--work` | folder for the deck and log (default: a new temporary folder) |

`tool-rows` reads the JSON report of the signoff command and writes a pending row for every failing item of its `arcs` check on a three-state cell's data arc (for example `sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/fall` or `.../slew/A-Z/rise/between`). The slew and load are parsed from the item's text, the table's figure from `table_ps` (or the text) and the command's ngspice figure from the text (or the end of `ngspice_ps` furthest from the table). The checker then simulates the same slew with the load taken as the total net capacitance, so the external load is the load less Z's written capacitance. Items that pass, and items of static cells or other arcs, give no row.

```sh
check/ugli-check tool-rows --signoff-report build/signoff/ugli/report.json \
  --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib --extracted build/extracted
```

Give `--lib` once per corner that the failing items name. Each row reads as follows, with the table's relative error against the checker at the end.

```
ugli:arcs:<item name>  tool: the command puts the whole index outside Z as external load, so it times Z's own capacitance twice (R20); at slew S ps and index L fF the table gives T ps and the command's ngspice N ps; the checker at the index less Z (E fF external) gives K ps (+x.x% from the table)
```

`tool-rows` fails (exit status 1) when the report has no `arcs` check, an item's slew, load or figures cannot be parsed, an item's corner has no `--lib`, the index is below Z's capacitance, a simulation fails, or the table lies outside 5% or 2 ps of the checker too, because then the miss is not the command's alone.

## Pending-row rule

`check/ugli-check pending --pending signoff/pending` holds every row of the pending list to this rule, and `corner` applies it as well. A row is a key and a reason, and comment lines (#) and blank lines are skipped.

- A row without a reason fails.
- Rows whose key starts with `brief:`, `leak:`, `miss:`, `arc:` or `ugli:liberty:` are of other kinds and pass.
- An accuracy item (a key that starts with `ugli:arcs:`, `ugli:reference`, `unseen:` or `path:`) needs a reason that starts with `tool:`.
- A `tool:` reason must give the command's figure and its stand-in's figure, which means the word "command" and the word "checker" each followed, before the next semicolon, by a number with a unit (such as ps, fF or %).

## Output

Each entry is printed with its check, cell, pin or `when`, point, written value, checker value, error, relative error, limit and source, beginning with `pass` or `FAIL`. The worst entry of each cell and of the corner (and for timing of each table) follows, both against its limit and by relative error, then every vector of the shipped gate and both medians, then what was not checked, and the run ends with one summary line. The Markdown report at `--out` holds the same figures and names the command that generated it, and the run folder keeps each cell's deck and ngspice log.

## Not checked

| figure | reason |
|---|---|
| plain-view columns of the Leakage split and Stack studies | figures of the plain netlist view, from which no library is written |
| the split parts (channel, junction, GIDL, gate) and parts against total | the checker re-simulates source totals only, and no library value follows from the parts |
| the Stack studies' lecture model, device fits, nand3_1 ratios, node voltages, junction currents and subthreshold column | per-device quantities, not source totals |
| the Leakage table's gmin change and reltol / abstol columns | the checker solves at gmin 1e-17 alone, on its own settings |
| Failed points, Simulation cost, Points past the first rung, Manifest, and the capacitance spread | they describe the bench's own run |
| timing groups of the static cells and the three-state cells' enable arcs | not re-simulated by the checker yet, and the command `signoff run` samples them |
| the ring | not written by the bench yet |

## Tests

The tests use the inputs in `tests/cases/check/` (a one-cell inv_1 library and report cut down from the tt files, broken variants of them, a small kit library and pending lists). `three_state.lib` holds einvp_1 with a 2 by 2 A to Z timing group and inv_1 with a 1 by 1 group, whose values are the checker's own figures (the commands are in its header). `einvp_1_hand.sp` is a plain ngspice deck of one of its entries, and `signoff_report.json` is a small report of the signoff command. The tests in `test_simulation.py` and `test_timing_simulation.py` run ngspice and take about 35 s each, and the rest take a few seconds.

```sh
build/venv/bin/python -m pytest check/tests
```

| file | covers |
|---|---|
| `test_bounds.py` | an entry just past and just inside 5%, and just past and inside the 10 pA floor, for leakage and capacitance; failed checker points and report points without value |
| `test_inputs.py` | a missing `when`, a garbled value, a missing library or report, a netlist digest that differs from the manifest, a missing report section, a voltage that disagrees with the corner, the kit nokit |
| `test_worst.py` | the worst-entry picks with unequal errors in both orders |
| `test_shipped.py` | a class just past and just under 50%, unequal classes in both orders, a vector without shipped or written value, a row for a passing class, a missing class without row, the groups against the row, `when` compared as literals |
| `test_rules.py` | the operating-point rules on fixed currents |
| `test_logic.py` | `when` literal sets and the Liberty expression forms |
| `test_simulation.py` | inv_1 A capacitance against gate area times oxide capacitance, inv_1 !A leakage against a one-transistor deck, messages kept with their solve, and a whole run on inv_1 |
| `test_timing.py` | timing entries just past and inside 5% and 2 ps, the slower of two side states in both orders with its own transition, a negative external load, a missing Z capacitance, garbled and short values rows, a missing table, a flipped sense, no timing group, the header's thresholds, crossings on hand-made waveforms, and the signoff report's items |
| `test_pending.py` | every kind of row of the pending-row rule, the figure pattern, and the `pending` command on the case and on `signoff/pending` |
| `test_timing_simulation.py` | the test library's timing run, one entry against the hand deck within 1% (and far from a swapped edge or Z counted twice), the halved step, `tool-rows` on the small report, and `timing-point` against the table |
