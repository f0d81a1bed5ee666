# ugli-check

ugli-check is the independent checker of UGLI. It reads only what the bench wrote for a corner (the Liberty library, the corner report and the extracted netlists) together with the kit's own Liberty and `signoff/pending`, and it compares every published leakage and pin capacitance figure and every delay and transition entry of every cell's combinational timing tables with its own ngspice runs. It also simulates a fixed list of unseen points between the table entries and compares them with the tables as OpenSTA interpolates them. It shares no code with the bench. The library is parsed with the `liberty-parser` package, and every deck is rendered by the checker and run with `ngspice -b`, one process per cell and corner, which loops over all of that cell's points in its `.control` block.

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
  --unseen tests/cases/unseen/points.toml tests/cases/unseen/between.toml \
  --out build/check/tt_025C_1v80.md --json build/check/tt_025C_1v80.json --jobs 3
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
| `--unseen` | one or more files of unseen points (TOML), required when `timing` is selected |
| `--json` | a JSON summary of the timing tables, which the bench's corner report reads |

Run on two cores under `taskset -c 0,1` with `--jobs 2`, on the committed `lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib` and `reports/tt_025C_1v80.md` and otherwise with the arguments above, this command took 168 s and passed all 4554 entries. Its longest process was a2111oi_0's, at 110 s. Each process spends about 10 s loading the model library, which is why a cell's points share one process. The costliest decks are started first. The corner report is read only when `leakage`, `capacitance` or `shipped` is selected.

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

An input's capacitance is charge over swing. The pin is driven by a ramp from 0 to VDD and back, each edge lasting the 0 to 100% time of the library's driver waveform at its smallest index slew (16.7 ps for the kit's 0.01 ns). The source current is integrated over the rising edge and the 1 ns that follows it, and again over the falling edge and its 1 ns, and each charge is divided by VDD. Every output is loaded with 0.5 fF. The pin is measured in every combination of the other inputs, `rise_capacitance` and `fall_capacitance` are the largest values over those side states, and `capacitance` is their mean.

Z of a three-state cell is measured in every input state in which its `three_state` function is true, driven by a source on Z with no external load. Its ramp is the driver waveform at the largest index slew (2.5 ns for the kit's 1.5 ns), and each edge's charge is integrated from the start of the edge until the ramp crosses the header's output threshold, then divided by that share of VDD (half of it at the kit's 50%). Z's `rise_capacitance` is the largest value over the disabled states and its `fall_capacitance` the mean over them. An entry passes within 5%. The report's Pin capacitance table is compared in the same way (rise and fall).

The transient runs at reltol 1e-4, abstol 1e-14, gmin 1e-15 and a largest step of an eighth of the ramp. On ebufn_8 at tt, with every charge over the whole swing at the smallest index slew, halving the step moved every value by less than 0.07%, and a 2 ns window instead of 1 ns raised Z fall with A high by 1.1% (an internal node settles slowly there) and the other values by less than 0.3%. These studies were not run again for Z's charge before the threshold on the 2.5 ns ramp.

## Shipped leakage

For each class (static cells, and three-state cells, which have an output with a `three_state` function) the checker takes the median over every vector of |written - shipped| / shipped. The written value is the vector's value as the report publishes it (the larger hold of a disabled output), and the shipped value is the kit's `leakage_power` of the same `when`, compared as a set of literals and scaled by the kit's `leakage_power_unit`. A vector without a written or a shipped value fails. The bound is a median of at most 50%.

A class that misses must stand on `signoff/pending` as `leak:static/<corner>` or `leak:three-state/<corner>`, and a row for a class that passes fails. The library must lack the class's `leakage_power` groups and `cell_leakage_power` exactly when its row is there. Both medians are printed and given in the Markdown report.

## Timing

The timing check re-simulates every entry of the four NLDM tables (`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`) of every `combinational` timing group of every cell. The group's related pin must be an input of its output's `function`, and the three-state outputs (Z of einvp_1, ebufn_2 and ebufn_8) are timed with the enable asserted. Each table is read with its own `index_1` and `index_2`, and its template must name `input_net_transition` and `total_output_net_capacitance` as its variables (in either order), so a table of any size is read.

### Measurement

Every input other than the related pin is held at a rail by an ideal source. The related pin is driven by a straight ramp from its old level to its new one. The ramp's 0 to 100% time is the index slew times `slew_derate_from_library`, divided by the span between `slew_lower_threshold_pct_*` and `slew_upper_threshold_pct_*` (slew / 0.6 for 20% and 80%). All thresholds and the derate are read from the library's header, and the timing check fails when the header's `normalized_driver_waveform` does not follow that ramp at each of its slews within 0.1%.

The delay runs from the input's crossing of `input_threshold_pct_rise` (or `_fall`) of VDD to the output's crossing of `output_threshold_pct_rise` (or `_fall`). The transition is the time between the output's crossings of the lower and upper slew thresholds divided by the derate, so that a table value times the derate is the time between the thresholds, as for the input ramp. `cell_rise` and `rise_transition` belong to the output's rising edge and `cell_fall` and `fall_transition` to its falling edge. Which input edge gives which output edge follows from the output's function in each side state, so for a negative_unate arc the rising input gives the falling output. A written `timing_sense` that disagrees with the function fails.

The side states are every assignment of the other inputs in which the output follows the related pin and, on a three-state output, the driver is enabled (the `three_state` expression is false at both levels of the related pin). Every side state is simulated at every point. The checker's figure of an entry is that of the side state with the largest delay of that output edge, and the transition entry takes the transition of that same state, not the largest transition. A point at which any side state cannot be measured fails.

`index_2` is the total net capacitance, which OpenSTA sums over the loads on the net. An ordinary output is no load on its own net, so its external load is the index itself, and its written `capacitance` is neither needed nor used. A three-state output is also a load, and OpenSTA adds Z's own capacitance edge by edge. The external load on Z is therefore the index of `cell_rise` and `rise_transition` less Z's written `rise_capacitance`, and the index of `cell_fall` and `fall_transition` less its `fall_capacitance`. Entries of both edges at one slew and external load share one simulated point, and two external loads within 1e-6 of the index count as one, because each index is written to ten digits. An external load that comes out negative fails the entry and is never clamped to zero. A three-state output without a written `rise_capacitance`, `fall_capacitance` or `capacitance` fails its arcs.

An entry passes when the written value lies within 5% of the checker's value or within 2 ps, whichever is larger. Every entry is printed with its check, cell, arc and table, point (index slew, total and external load, and the side state picked), written and checker values, error, relative error and limit. The worst entry of each table, each cell and the corner follows, and the Markdown report holds the same figures.

### Failures

Besides an entry outside its bound, a `FAIL timing` line is printed for:

- an output without any timing group, a `combinational` group whose related pin is not an input of the output's function, or an input of the function without a `combinational` group;
- a missing table, a table written twice, a garbled value, a values row whose length differs from `index_2`, a row count that differs from `index_1`, or a template that is undefined or has other variables;
- no side state that enables the driver and makes the output follow the related pin;
- an ngspice message, a missing waveform, an input edge of the wrong sense, an output that never crosses a threshold, or an output that has not settled.

Timing groups of other types, such as the three-state enable and disable arcs that the bench does not write yet, are not re-simulated by the checker, and each is listed under "Not checked" with that reason. The command `signoff run` samples them.

### Transient

Each input edge of each point and side state is its own transient, which starts from the DC operating point with the related pin at its old level (0 V before a rising edge, VDD before a falling one). All of a cell's transients share the cell's ngspice process. ngspice writes the input and output waveforms with `wrdata` into the run folder (`T<job>_<trial>_rise.txt` and `T<job>_<trial>_fall.txt`, about 30 kB each), and the crossings are found by linear interpolation between time points.

| setting | value |
|---|---|
| each edge's window | the ramp, then 2 ns plus 300 ps per fF of external load and Z's written `capacitance` |
| stop time | 0.1 ns, then the edge's window |
| largest step | the longer ramp plus 2 ns plus 100 ps per fF of the same load, over 25 |
| reltol, abstol, vntol | 1e-6, 1e-12 A, 1e-6 V |
| gmin, chgtol, itl4 | 1e-15, 1e-18, 50 |
| linear solver | Sparse |

The output must stand within 10% of VDD of its starting rail when its edge begins and within 1% of VDD of its final rail when the window ends, otherwise the entry fails. The windows are long, but the step grows freely once the output has settled, so a long window costs only a few dozen time points.

These settings were chosen at tt_025C_1v80. On 7 by 7 grids of einvp_1, ebufn_2 and ebufn_8 (slews 10 ps to 1.5 ns, external loads 0.5 fF to 77, 125 and 380 fF), halving the largest step moved every delay and transition by at most 0.023% (0.16 ps). On 3 by 3 grids of einvp_1 and ebufn_8 over the same ranges, doubling both windows moved them by at most 0.018%, and reltol 1e-7 by at most 0.09% (0.007 ps of an 8 ps delay). With abstol 1e-14, reltol 1e-7 stopped on "timestep too small" on ebufn_8, which is why abstol stays at ngspice's default. A test repeats the halved step on the test library's four points.

The window grows by 300 ps per fF, and the step by only 100 ps per fF, because a2111oi_0 drives its rising Y slowly (a rise transition of 1.55 ns at 21.07 fF). With 100 ps per fF its Y stood at 1.777 to 1.782 V when the window ended, and those entries failed. Between timing runs at 100 and 300 ps per fF on the committed tt library, every three-state figure moved by at most 0.04% and every figure of inv_1, buf_1, nand2_1 and nand3_1 by at most 0.08%.

Each edge starts from the operating point because the internal nodes of a series PMOS stack (nor4_1, a2111oi_0) keep drifting for microseconds after the output has settled. An edge that followed another one in the same transient would therefore depend on how long the earlier window lasted.

On two cores, the following command took 137 s (with its report, summary and run folder written to another folder) for its 3,980 table entries and 456 unseen entries, with 266 s of ngspice, on the tt library of the `make -j6 sample` run of commit ad3e9ae, whose tables are the committed ones. The a2111oi_0 process took 90 s, ebufn_8's 55 s, nor4_1's 33 s and the other six 10 to 22 s each, of which about 10 s each is model loading.

```sh
taskset -c 0,1 check/ugli-check corner --only timing --lib lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib \
  --report reports/tt_025C_1v80.md --extracted build/extracted \
  --kit-lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --pending signoff/pending \
  --unseen tests/cases/unseen/points.toml --out build/check/tt_025C_1v80.md --json build/check/tt_025C_1v80.json --jobs 2
```

On the committed tt library, whose lists carry the fifteen refined points, `make check` in the `make -j6 sample` run on the sources of commit 8bc190f judged 4,176 table entries and 472 unseen entries, 16 of them the four points of `tests/cases/unseen/between.toml` in four tables, and every one passed. The largest relative error of a table entry was einvp_1 A to Z `cell_fall` at 1.5 ns and 3.212 fF, 0.0455 ps under the checker (-0.55%, 0.02 of its limit), and the entry that used most of its limit was ebufn_8 A to Z `rise_transition` at 1.5 ns and 22.88 fF (+0.51%, 0.10 of its limit). The worst unseen entry was nand3_1 B to Y `cell_fall` at 907 ps and 4.825 fF, interpolated 9.82 ps under the checker's simulation (-4.60%, 0.92 of its limit). In `cell_fall` the four points between both lists of nand3_1 A to Y came to -3.00%, -2.48%, -2.47% and -1.86%.

### Unseen points

The timing check also judges a fixed list of points between the table entries, read from the files given by `--unseen`. An arc's points are those of every file, in the order of the files. `make check` gives two files. `tests/cases/unseen/points.toml` is drawn by `tools/unseen_points.py` with a fixed seed from the committed index lists. `tests/cases/unseen/between.toml` is a fixed list, not drawn, and holds four points of nand3_1 A to Y off both of its lists in the kit's last slew interval, where the falling delay bends. Each `[[arc]]` table names a `cell`, its related `pin` and its `output`, and each of its `points` gives the index slew in ns (`slew_ns`), the external load outside the cell in pF (`load_pf`) and the point's `kind` (such as `last-interval centre` or `drawn`).

On a three-state output the load index of a point is `load_pf` plus Z's written `rise_capacitance` for `cell_rise` and `rise_transition`, and plus its `fall_capacitance` for `cell_fall` and `fall_transition`. On any other output it is `load_pf` itself. Each of the arc's four tables is looked up at the slew and its own index as OpenSTA does it, bilinearly between the four surrounding entries, and the lookup is the point's written value. The point is simulated at the slew and the external load in every sensitising side state, with the same decks and in the same ngspice process as the cell's table entries. The checker's figure is the delay of the slowest side state and that state's own transition, and the written value passes within 5% of it or 2 ps, whichever is larger.

Every unseen entry is printed as a `pass unseen` or `FAIL unseen` line, and the worst entry of each table, each cell and the corner follows. The Markdown report gives them under their own heading. A `FAIL unseen` line, or `FAIL input` for the file as a whole, is printed for:

- a missing file, a file that does not parse as TOML or holds no `[[arc]]` table, and an arc or point that is garbled or lacks one of its keys, in any of the files;
- a point outside a table of its arc, because the checker never extrapolates;
- a point within 0.01% of an index value of either axis, which is not unseen;
- an arc of a simulated cell that has no point in any of the files;
- a point of an arc that the library lacks (an unknown cell, or no `combinational` group from that pin to that output).

Points of a cell left out by `--cells` are listed under "Not checked". Selecting `timing` without `--unseen` is an input failure, so the gate cannot be skipped by leaving the files out.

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
| `--load-ff` | the external load in fF, or with `--index-is-total` the total net capacitance, of which the output's written `rise_capacitance` or `fall_capacitance` (by `--edge`) is taken off |
| `--work` | folder for the deck and log (default: a new temporary folder) |

`tool-rows` reads the JSON report of the signoff command and writes a pending row for every failing item of its `arcs` check on a three-state cell's data arc (for example `sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/fall` or `.../slew/A-Z/rise/between`). The slew and load are parsed from the item's text, the table's figure from `table_ps` (or the text) and the command's ngspice figure from the text (or the end of `ngspice_ps` furthest from the table). The checker then simulates the same slew with the load taken as the total net capacitance, so the external load is the load less Z's written capacitance of the item's edge (`fall_capacitance` for `delay/A-Z/fall`). Items that pass, and items of static cells or other arcs, give no row.

```sh
check/ugli-check tool-rows --signoff-report build/signoff/ugli/report.json \
  --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib --extracted build/extracted
```

Give `--lib` once per corner that the failing items name. Each row reads as follows, with the table's relative error against the checker at the end. A rise item names `rise_capacitance` instead.

```
ugli:arcs:<item name>  tool: the command puts the whole index outside Z as external load, so it times Z's own capacitance twice (R20); at slew S ps and index L fF the table gives T ps and the command's ngspice N ps; the checker at the index less Z's fall_capacitance (E fF external) gives K ps (+x.x% from the table)
```

`tool-rows` fails (exit status 1) when the report has no `arcs` check, an item's slew, load or figures cannot be parsed, an item's corner has no `--lib`, the index is below Z's capacitance of the item's edge, a simulation fails, or the table lies outside 5% or 2 ps of the checker too, because then the miss is not the command's alone.

## Timed paths

A timed path is a chain of at least four cells of the mapped test design, each stage loaded by its real fanout and the first one driven by the library's ramp. A port path is one cell from an input port straight to an output port that no cell loads, so that its tables are timed at the lightest load the design gives. OpenSTA times the path with the written library, ngspice simulates the same gate netlist built from the extracted cell netlists, and the two delays, from the start port's 50% crossing to the end port's 50% crossing, must agree within 10% of the ngspice figure. The check runs at tt_025C_1v80, the corner whose timing tables are written.

The design is the mapping check's `tests/cases/synth/map_design.v` (top `ugli_map`). Its chains `chain_a` to `chain_d` are instantiated by name, every side input of a chain cell is a primary input, and every net of a chain, the last one included, also drives logic that abc maps. The output ports carry no external load in either tool, but the last stage of each chain still sees the input of another cell. `chain_c` passes through the A to Z arcs of einvp_1 and ebufn_2, and `chain_d` through that of ebufn_8, with TE held high and TE_B held low. The port paths `port_fast` and `port_slow` run from the port `a` through the instance `einvp` (einvp_1, TE held high) to the unloaded port `einvp_z`, at 10 ps and 282.3 ps input slew. The two paths `bus_low` and `bus_high` run through einvp_1 onto the bus `bus_z`, on which ebufn_2 and ebufn_8 sit disabled with their A inputs on the port `quiet`, low in `bus_low` and high in `bus_high`. OpenSTA adds each disabled driver's written Z capacitance to the bus, and ngspice simulates the drivers themselves. [synth/README.md](../synth/README.md#timed-paths) lists the cells of each chain. `synth/map.sh --netlist DIR` writes the mapped gate netlist, and OpenSTA and ngspice both read that file.

### Running the paths

`make paths` maps the design with the corner's library and then runs the check. `CORNER` defaults to tt_025C_1v80, and the target refuses a corner that is not timed. To time the committed library instead of `build/lib/`, give `LIBRARY=lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib`. The target runs these two commands:

```sh
synth/map.sh --netlist build/paths build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib
check/ugli-check paths --lib build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib \
  --netlist build/paths/ugli_sky130_fd_sc_hd__tt_025C_1v80.v --extracted build/extracted \
  --paths tests/cases/paths/paths.toml --pending signoff/pending \
  --out build/check/paths_tt_025C_1v80.md --json build/check/paths_tt_025C_1v80.json --jobs 2
```

| option | meaning |
|---|---|
| `--lib` | the written library of the timed corner |
| `--netlist` | the gate netlist that `synth/map.sh --netlist` wrote with the same library |
| `--extracted` | folder of `sky130_fd_sc_hd__<cell>.spice`, whose digests must match the library's manifest |
| `--paths` | the path list |
| `--pending` | the pending list, whose `miss:path/<name>/<edge>` rows name listed misses |
| `--out`, `--json` | the Markdown report and the JSON summary to write |
| `--work` | folder for the OpenSTA list and log, the decks and the ngspice logs (default: `--out` without its suffix, then `run/`) |
| `--jobs` | ngspice processes at once (default 1) |

### Path list

`tests/cases/paths/paths.toml` holds one `[[path]]` table per path, with these keys, of which only `kind` may be left out:

| key | meaning |
|---|---|
| `name` | the path's name, a plain identifier |
| `start` | the input port that the ramp drives |
| `end` | the output port whose crossing is measured |
| `kind` | `chain` (the default) or `port` |
| `instances` | the chain's instances in order, at least four, or the one instance of a port path |
| `slew_ns` | the input slew in ns, which must be an index slew of the library's tables (0.0531329 ns in the committed list, a 0 to 100% ramp of 88.55 ps) |
| `levels` | the level, 0 or 1, of every other input port |

Both input edges of every path are run, so the list names no edge. The checker reads the chain from the netlist: each instance must have an input on the previous one's output net (the first on the start port), the last one must drive the end port, and every chain net must drive at least one cell besides the next chain cell. The net of a port path must drive no cell. It also evaluates the cells' functions at the listed levels, with the start port at 0 and at 1. Every chain output must follow the start port and every three-state driver on the chain must be enabled, and this gives the output edge that each input edge must produce. A net may have more than one driver only when every driver is a three-state output, and it takes the level of its one enabled driver. A net with no enabled driver or with two is not driven, which fails the path.

### OpenSTA script

`sta/paths.tcl` reads the library and the netlist, links the top module and sets the load of every output port to 0. For each path it holds every other input with `set_case_analysis` and sets the input transition of the start port to the listed slew. For each input edge it takes the path from that edge of the start port to the end port (`find_timing_paths -rise_from` or `-fall_from`, `-to`, `-unconstrained`), and prints a section:

```
ugli-paths begin chain_c rise
stage chain_c2 sky130_fd_sc_hd__einvp_1 A fall Z rise slew 31.157070 ps load 7.821853 fF delay 130.301436 ps
path chain_c rise start_c chain_c_y rise delay 471.798711 ps
ugli-paths end chain_c rise
```

There is one `stage` line per cell (instance, cell, input pin and edge, output pin and edge, input slew, load and delay), and then the `path` line with the delay from the start port to the end port. The load is the `total_output_net_capacitance` of OpenSTA's own delay calculation for that arc, so it follows the output edge and holds a three-state output's own capacitance. The script begins with a `ugli-paths design` line and ends with `ugli-paths done`. OpenSTA passes no arguments to a script, so the checker gives the inputs in the environment variables `UGLI_PATHS_LIBERTY`, `UGLI_PATHS_NETLIST`, `UGLI_PATHS_TOP` and `UGLI_PATHS_LIST`, the last naming the list file `paths.txt` that it writes into the work folder.

### Deck

Each path gets one deck of the whole netlist, in which every instance calls the subcircuit of its extracted cell netlist. The deck loads the corner's section of `$PDK_ROOT/<kit>/libs.tech/combined/sky130.lib.spice`, puts VPWR and VPB at VDD and VGND and VNB at 0, holds every side input at its level with a DC source, and runs one transient per input edge of the start port. Each transient starts from the operating point with the start port at its old level and drives it with one straight ramp, whose 0 to 100% time is the slew divided by 0.6. The output ports have no capacitor. Each deck runs in one `ngspice -b` process, and the `.spiceinit` of its folder sets `num_threads=1` and `rndseed=1`. The crossings are found in the `wrdata` waveforms of the start and end ports as in the timing check, and the end port must stand within 10% of VDD of its starting rail when its edge begins and within 1% of VDD of its final rail when the window ends.

| setting | value |
|---|---|
| each edge's window | the ramp, then 2 ns plus 100 ps per fF of the written capacitance on the chain's nets (every input pin on them, and a three-state driver's own output) |
| stop time | 0.1 ns, then the edge's window |
| largest step | the longer window over 25 |
| reltol, abstol, vntol | 1e-6, 1e-12 A, 1e-6 V |
| gmin, chgtol, itl4 | 1e-15, 1e-18, 50 |
| linear solver | Sparse |

These are the timing check's settings and step rule. On the committed library, halving the largest step moved every ngspice path delay by at most 0.0003 ps.

### Bound and failures

A path edge passes when OpenSTA's delay lies within 10% of ngspice's (|OpenSTA - ngspice| at most 0.1 times ngspice). With `--pending`, a path edge that a `miss:path/<name>/<edge>` row of the pending list names (the input edge, for example `miss:path/bus_high/rise`) and whose two figures stand but lie outside the bound is printed as `miss path` and kept in the report's Listed misses section, and it does not fail the command. A listed edge that passes, a row that names no path edge of the list, and a listed edge whose run failed each fail it, so the list holds only misses that are still measured. `make paths` gives `--pending signoff/pending`. Every path edge of the list is run, and each is printed with its figures on a line that begins with `pass path` or `FAIL path`. A path edge also fails, whatever its figures, when:

- its entry in the list fails one of the rules above, for example fewer than four cells or a side input without a level;
- OpenSTA printed no section for it, the section lacks its end or `path` line, holds a line that is not parsed or a Warning or Error line, or its stages are not the listed instances in order;
- its stage delays do not sum to its path delay, or its output edge differs from the one that the cells' functions give;
- ngspice failed, printed an error, did not finish the transient, or a crossing is missing or the output has not settled.

A missing or garbled list, library or netlist, and a cell netlist whose digest differs from the manifest, give a `FAIL input` line. A Warning or Error line of OpenSTA outside a section, an unparsed line, a missing `ugli-paths design` or `ugli-paths done` line, or a non-zero exit status give a `FAIL sta` line. The command exits with status 1 on any failure.

### Report and summary

The Markdown report holds every path edge with its figures, the failures, OpenSTA's stages and the runs. The JSON summary has this shape, with one entry per path and input edge, and `relative` is (OpenSTA - ngspice) / ngspice:

```json
{"command": "check/ugli-check paths ...", "corner": "tt_025C_1v80", "library": "<--lib as given>", "netlist": "<--netlist as given>", "passed": true,
 "paths": [{"name": "chain_a", "start": "start_a", "end": "chain_a_y", "input_edge": "rise", "output_edge": "rise",
            "cells": ["inv_1", "nand2_1", "nor4_1", "a2111oi_0"], "slew_ps": 53.1329, "sta_ps": 461.0823, "ngspice_ps": 454.8872,
            "relative": 0.013619, "passed": true, "listed_miss": false}]}
```

These figures come from the `make paths` step (`--jobs 6`) of the `make -j6 sample CORNER=tt_025C_1v80` run on the sources of commit 8bc190f on six cores, with the extracted netlists of `build/extracted`, on that run's tt library, whose tables are the committed ones:

| path | cells | input edge | output edge | OpenSTA (ps) | ngspice (ps) | relative | result |
|---|---|---|---|---|---|---|---|
| chain_a | inv_1, nand2_1, nor4_1, a2111oi_0 | rise | rise | 461.08 | 454.40 | +1.47% | pass |
| chain_a | | fall | fall | 487.94 | 473.12 | +3.13% | pass |
| chain_b | nand3_1, buf_1, nor4_1, inv_1, nand2_1 | rise | rise | 743.98 | 730.66 | +1.82% | pass |
| chain_b | | fall | fall | 418.10 | 418.09 | +0.00% | pass |
| chain_c | inv_1, einvp_1, nand2_1, ebufn_2, inv_1 | rise | rise | 471.52 | 462.89 | +1.87% | pass |
| chain_c | | fall | fall | 410.02 | 396.91 | +3.30% | pass |
| chain_d | buf_1, ebufn_8, nand3_1, a2111oi_0 | rise | rise | 850.52 | 818.46 | +3.92% | pass |
| chain_d | | fall | fall | 469.49 | 450.92 | +4.12% | pass |
| bus_low | inv_1, buf_1, einvp_1, inv_1 | rise | fall | 758.63 | 741.29 | +2.34% | pass |
| bus_low | | fall | rise | 499.74 | 468.25 | +6.72% | pass |
| bus_high | inv_1, buf_1, einvp_1, inv_1 | rise | fall | 758.63 | 498.75 | +52.11% | listed miss |
| bus_high | | fall | rise | 499.74 | 515.25 | -3.01% | pass |
| port_fast | einvp_1 | rise | fall | 19.50 | 19.36 | +0.70% | pass |
| port_fast | | fall | rise | 42.69 | 42.20 | +1.14% | pass |
| port_slow | einvp_1 | rise | fall | 45.65 | 44.33 | +2.98% | pass |
| port_slow | | fall | rise | 127.64 | 125.69 | +1.55% | pass |

That run took 98 s of wall time, with 518 s of ngspice over its eight processes, six at a time. [doc/pin_capacitance.md](../doc/pin_capacitance.md#timed-paths-onto-a-bus) explains the listed miss.

### Tests of the paths

`check/tests/test_paths.py` reads the cases in `tests/cases/paths/`: the saved output of OpenSTA on the committed library of commit 01cd4ec (`sta_output.txt`) and copies of it with a path section left out, a stage left out, a line that does not parse and a Warning line, a garbled list, a path of three cells, a path with a side input left without a level, a port path of two cells, a port path whose end port drives cells and a path of an unknown kind. Its hand check maps the design with the committed library, runs `sta/paths.tcl` on `chain_c`, and adds up `cell_rise` or `cell_fall` of each stage's arc at the slew and load that OpenSTA printed, as OpenSTA interpolates them. The sum must lie within 0.01 ps of the path delay, and the sum with rise and fall swapped must lie more than 1 ps away. In the CI run at commit 2728cba the test's rising sum was 471.823458 ps against OpenSTA's 471.823469 ps, and the swapped sums lay 49.7 ps (rising) and 71.7 ps (falling) from the path delays. The same test sums each stage's load from the written pin capacitances of the output's edge. The test marked `ngspice` runs the command end to end on `small.v`, a gate netlist of four cells (inv_1, nor4_1, einvp_1, inv_1) whose extracted netlists are in `tests/cases/check/extracted`, in about 10 s.

## Pending-row rule

`check/ugli-check pending --pending signoff/pending` holds every row of the pending list to this rule, and `corner` applies it as well. A row is a key and a reason, and comment lines (#) and blank lines are skipped.

- A row without a reason fails.
- Rows whose key starts with `brief:`, `leak:`, `miss:`, `arc:` or `ugli:liberty:` are of other kinds and pass.
- An accuracy item (a key that starts with `ugli:arcs:`, `ugli:reference`, `unseen:` or `path:`) needs a reason that starts with `tool:`.
- A `tool:` reason must give the command's figure and its stand-in's figure, which means the word "command" and the word "checker" each followed, before the next semicolon, by a number with a unit (such as ps, fF or %).

## Output

Each entry is printed with its check, cell, pin or `when`, point, written value, checker value, error, relative error, limit and source, beginning with `pass` or `FAIL`. The worst entry of each cell and of the corner (and for timing of each table) follows, both against its limit and by relative error, then every vector of the shipped gate and both medians, then what was not checked, and the run ends with one summary line. The Markdown report at `--out` holds the same figures and names the command that generated it, and the run folder keeps each cell's deck and ngspice log.

With `--json`, the run also writes a summary that the bench's corner report reads. It gives the command, the corner, the library as given and whether the run passed, and one row per kind (`entries` or `unseen`), cell, arc and table with the entry count, the failed count and the worst entry. The worst entry is the one with the largest error against its limit, and the larger relative error breaks a tie. An entry without a checker value ranks above every other, and its figures are `null`. Times are in ps, loads in fF, `error_ps` is written less checker and `relative` is a fraction. The file is written also when entries fail. The row of nand3_1's unseen `cell_fall` entries in the timing run above reads as follows.

```json
{"kind": "unseen", "cell": "nand3_1", "arc": "A-Y", "table": "cell_fall", "count": 6, "failed": 0,
 "worst": {"slew_ps": 954.922, "load_ff": 34.3517, "external_ff": 34.3517, "state": "B=1 C=1", "written_ps": 564.602638,
           "checker_ps": 591.933818, "error_ps": -27.331181, "relative": -0.046173, "limit_ps": 29.596691, "passed": true}}
```

## Not checked

| figure | reason |
|---|---|
| plain-view columns of the Leakage split and Stack studies | figures of the plain netlist view, from which no library is written |
| the split parts (channel, junction, GIDL, gate) and parts against total | the checker re-simulates source totals only, and no library value follows from the parts |
| the Stack studies' lecture model, device fits, nand3_1 ratios, node voltages, junction currents and subthreshold column | per-device quantities, not source totals |
| the Leakage table's gmin change and reltol / abstol columns | the checker solves at gmin 1e-17 alone, on its own settings |
| Failed points, Simulation cost, Points past the first rung, Manifest, and the capacitance spread | they describe the bench's own run |
| timing groups other than `combinational` (the three-state enable and disable arcs) | not re-simulated by the checker yet, and the command `signoff run` samples them |
| the ring | not written by the bench yet |

## Tests

The tests use the inputs in `tests/cases/check/` (a one-cell inv_1 library and report cut down from the tt files, broken variants of them, a small kit library and pending lists). `three_state.lib` holds einvp_1 with a 2 by 2 A to Z timing group and inv_1 with a 1 by 1 group, whose values are the checker's own figures (the commands are in its header). `einvp_1_hand.sp` is a plain ngspice deck of one of its entries, and `signoff_report.json` is a small report of the signoff command. `unseen_einvp_1.toml` holds two unseen points of that einvp_1 group, `unseen_inv_1.toml` two of inv_1 A to Y of the committed tt library, and the other `unseen_*.toml` files are broken variants. The simulated inv_1 case runs on the copy of its extracted netlist in `tests/cases/check/extracted`, whose digest is the committed library's. The tests in `test_simulation.py` and `test_timing_simulation.py` run ngspice and take about 35 s each, and the rest take a few seconds.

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
| `test_timing.py` | timing entries just past and inside 5% and 2 ps, the slower of two side states in both orders with its own transition, a negative external load on each edge, a missing or garbled Z capacitance of either edge, rise and fall entries that share one point and one external load with Z's rise larger and with its fall larger, two external loads just inside and just past the merge tolerance, a static arc whose external load is its index (and a three-state arc that still takes each edge's Z off), a negative static index, garbled and short values rows, a missing table, a flipped sense, no timing group, the header's thresholds, the rising and falling solves of a trial (each from the related pin's old level, with its own stop and waveform) and a missing solve that fails only its own edge, crossings on hand-made waveforms, the signoff report's items, and `tool-rows` and `timing-point` taking off the Z of the item's own edge in both edges (with a stand-in for ngspice) |
| `test_unseen.py` | the index of three-state and static points and the lookup at an interval's centre, a rise and a fall table each looked up at its own index in the last interval of both axes with Z's rise larger and with its fall larger, the refusals at each table's own index, unseen entries just past and inside 5% and 2 ps, the worst pick with unequal errors and with tied limits in both orders, a missing or garbled file (also as the second of two), two files whose points join on one arc, a point without `slew_ns`, points outside the table and on an index value, an arc without points, points of arcs the library lacks, `timing` without `--unseen`, and the JSON summary |
| `test_interpolate.py` | OpenSTA's table lookup on a table whose corners all differ, off the grid in both axes, in the last interval of each axis and on the grid against worked values, and a point outside the table or a garbled table refused |
| `test_paths.py` | the path bound just past and inside 10% of both signs, the saved OpenSTA output and its broken copies (a missing path section or stage, an unparsed line, a warning), a path delay against the hand sum of its stages' table lookups and far from the sum with rise and fall swapped, a broken path list, a bus with a two-state driver, the level of a bus from its one enabled driver and a bus with two enabled drivers, listed misses (a listed edge outside the bound, one that passes, a row of no edge, a listed edge whose run failed, a missing list), the deck's rising and falling transients (each from the start port's old level, with its own stop and waveform), and one path run end to end |
| `test_capacitance.py` | the charge windows of an input and of Z at three pairs of output thresholds, the charge divided by its share of the swing against hand figures, a Z state without thresholds, and Z checked at its largest rise and mean fall over its disabled states and an input at the largest, with unequal states in both orders |
| `test_pending.py` | every kind of row of the pending-row rule, the figure pattern, and the `pending` command on the case and on `signoff/pending` |
| `test_timing_simulation.py` | the test library's timing run with two unseen points and its JSON summary, two unseen points of inv_1 on the committed library with their interpolated and simulated figures, one entry against the hand deck within 1% (and far from a swapped edge or Z counted twice), the halved step, `tool-rows` on the small report, and `timing-point` against the table |
