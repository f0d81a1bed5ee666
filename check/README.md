# ugli-check

ugli-check is the independent checker of UGLI. It reads only what the bench wrote for a corner (the Liberty library, the corner report and the extracted netlists) together with the kit's own Liberty and `signoff/pending`, and it compares every published leakage and pin capacitance figure with its own ngspice runs. It shares no code with the bench. The library is parsed with the `liberty-parser` package, and every deck is rendered by the checker and run with `ngspice -b`, one process per cell and corner, which loops over all of that cell's points in its `.control` block.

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
| `--pending` | the pending list, read for `leak:<class>/<corner>` rows |
| `--out` | the Markdown report to write |
| `--work` | folder for the decks and ngspice logs (default: `--out` without its suffix, then `run/`) |
| `--jobs` | ngspice processes at once (default 1) |
| `--only` | comma list of `leakage`, `capacitance` and `shipped` (default all three) |
| `--cells` | comma list of cells to simulate (default every cell of the library) |

A tt run of the nine cells takes about a minute with `--jobs 3`. Each process spends about 10 s loading the model library, which is why a cell's points share one process.

## Corner and inputs

The corner is the name of the library's `operating_conditions` group (for example tt_025C_1v80). Its first two letters give the model section of `$PDK_ROOT/<kit>/libs.tech/combined/sky130.lib.spice`, the rest give the temperature and VDD. The library is refused when `nom_voltage`, `nom_temperature`, the operating conditions or the manifest in the header comment disagree with the name, when the manifest names a kit without a model library, or when the library was written from a view other than the extracted one. Each netlist's SHA-256 must equal its `cell netlists (SHA-256)` line of the manifest, and a cell whose netlist differs is not simulated.

Every failure is printed on a line of its own, which starts with `FAIL leakage`, `FAIL capacitance`, `FAIL shipped` or `FAIL input` (a missing or garbled input). A missing tool, file or report section, an unparsed line, or an ngspice crash is a failure, never a pass, a zero or a skipped entry. The run exits with status 1 on any failure.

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

## Output

Each entry is printed with its check, cell, pin or `when`, point, written value, checker value, error, relative error, limit and source, beginning with `pass` or `FAIL`. The worst entry of each cell and of the corner follows, both against its limit and by relative error, then every vector of the shipped gate and both medians, then what was not checked, and the run ends with one summary line. The Markdown report at `--out` holds the same figures and names the command that generated it, and the run folder keeps each cell's deck and ngspice log.

## Not checked

| figure | reason |
|---|---|
| plain-view columns of the Leakage split and Stack studies | figures of the plain netlist view, from which no library is written |
| the split parts (channel, junction, GIDL, gate) and parts against total | the checker re-simulates source totals only, and no library value follows from the parts |
| the Stack studies' lecture model, device fits, nand3_1 ratios, node voltages, junction currents and subthreshold column | per-device quantities, not source totals |
| the Leakage table's gmin change and reltol / abstol columns | the checker solves at gmin 1e-17 alone, on its own settings |
| Failed points, Simulation cost, Points past the first rung, Manifest, and the capacitance spread | they describe the bench's own run |
| timing, three-state arcs and the ring | not written by the bench yet |

## Tests

The tests use the inputs in `tests/cases/check/` (a one-cell inv_1 library and report cut down from the tt files, broken variants of them, a small kit library and pending lists). The tests in `test_simulation.py` run ngspice and take about 35 s.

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
