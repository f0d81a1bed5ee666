# UGLI

UGLI is a regression bench for standard-cell models. It drives ngspice through the libngspice shared API and characterises six sky130_fd_sc_hd cells (nand3_1, nor4_1, a2111oi_0, einvp_1, ebufn_2 and ebufn_8) and three support cells that Yosys needs to map a design (inv_1, buf_1 and nand2_1). For every corner it writes a Liberty library that OpenSTA and Yosys read, with the pin capacitances, the state-dependent leakage and, at a timed corner, the NLDM delay and transition tables. Beside the library it writes a corner report in Markdown, which publishes every measured figure, and the independent checker writes a report of its own ngspice runs of those figures.

Every worker process owns one ngspice session and characterises one cell at one corner. Each run records a manifest of its inputs beside its results: the netlist view, the digests of the model files, each cell's netlist, the deck template and the bench sources, the section, temperature and supply, the solver options and the ngspice version. Model files and netlists are named under `$PDK_ROOT` or relative to the project, never by this machine's absolute path.

## Getting started

You need the Debian packages below, the sky130A PDK under `$PDK_ROOT`, ngspice with libngspice, OpenSTA (`sta`), Yosys and the machine's `signoff` command (`/usr/local/bin/signoff`). The project needs `signoff` and does not install it. When `PDK_ROOT` is unset or empty, the bench uses `/opt/pdk`, which is also the Makefile's default. A run whose PDK root does not exist stops with an error that names the root, for example `PDK root /nonexistent does not exist (set PDK_ROOT)`.

```sh
apt-get install cmake g++ make pkg-config patch rsync python3 python3-venv ccache \
  nlohmann-json3-dev libcli11-dev catch2 libtomlplusplus-dev libssl-dev
```

The bench links the machine's build of ngspice in `/usr/local` (header `/usr/local/include/ngspice/sharedspice.h`). Debian's `libngspice0-dev` is used only where that build is missing.

Two commands then do the rest of the set-up.

```sh
make -j$(nproc) corner
make test
```

The first configures and builds the bench in `build/cmake`, extracts each cell's layout with `signoff extract`, characterises the default corner tt_025C_1v80 and writes its library and report. The second builds the bench and its tests, makes a Python virtual environment in `build/venv` with the packages pinned in `check/requirements.txt` (`liberty-parser` and `pytest`, from PyPI), and runs the tests. The bench is compiled through ccache, whose store is `build/ccache`, so a copy of the project, such as the one `signoff run` makes for a planted fault, recompiles only the files its patch touches.

`bash .ci/run` is what CI runs, as root, because it installs the packages with apt-get. Its stages are install, build, unit tests, characterisation, checker, OpenSTA read, Yosys map, sign-off and pending. Each corner is characterised twice, the second time from the kept cache, which must load no circuit, run no analysis and write the same library byte for byte. CI prints the time of each stage and their sum, and it exits non-zero when any stage fails.

## Running a corner

```sh
make -j$(nproc) corner CORNER=ff_n40C_1v95
make check CORNER=ff_n40C_1v95
```

| variable or target | effect |
|---|---|
| `CORNER` | the corner, an entry of `data/corners.toml` (tt_025C_1v80 by default) |
| `CELLS` | a subset of the catalogue, for example `CELLS="inv_1 nand2_1"` |
| `VIEW` | `extracted`, the default and released view, or `plain` |
| `TIMED_CORNERS` | the corners whose data arcs are timed, tt_025C_1v80 alone by default |
| `CACHE` | the simulation cache folder, `build/cache` by default |
| `make check` | the independent checker on the corner's library and report |
| `make kit-median` | the reference check of `signoff run` on a timed corner's tables, after which the report is written again with its median (the libraries of both CI corners must exist) |
| `make map` | the Yosys mapping of the test design with every library in `build/lib/` and `lib/` |
| `make paths` | the timed paths of `tests/cases/paths/paths.toml` at a timed corner, OpenSTA against ngspice on the test design mapped with the corner's library |
| `make sample` | `make corner`, `make kit-median` at a timed corner, `make check` and at a timed corner `make paths`, with the report written again with their figures and the library, the report, the checker's report and the paths report copied into `lib/` and `reports/` |
| `make refine` | the grid refinement of the full build at each timed corner, which writes `data/refinement.toml` and the index lists again ([doc/timing.md](doc/timing.md)) |
| `make recharacterise` | the released view of one corner characterised again, with the cache kept |
| `make jobs` | the worker command lines of a corner, for a cluster |

A subset run never replaces the whole library. It writes its results, library and report under names that end in `__subset_<cells>`, with the cells in the catalogue's order joined by '-' ([doc/cache.md](doc/cache.md)). The plain view's files go to `plain/` folders of their own. Keep `BUILD` inside the project, because the manifest names each netlist relative to the project or to `$PDK_ROOT` and the bench refuses a netlist anywhere else.

Each worker loads one circuit, the cell's fixture (`decks/fixture.sp`), and every point sets every element of that circuit, so nothing is left over from the point before.

### Outputs

| output | path | contents |
|---|---|---|
| Liberty | `build/lib/ugli_sky130_fd_sc_hd__<corner>.lib` | the kit header, the `pg_pin` groups, each pin's capacitance, `function` and `three_state`, the data arcs' tables at a timed corner, the leakage groups of every class that passes the shipped-leakage gate, and the manifest |
| corner report | `build/reports/<corner>.md` | failed points, simulation cost, every vector's leakage and split, the stack studies, timing with the median against the kit's tables (after `make sample` also the checker's worst entries per cell and the timed paths), pin capacitance and the manifest |
| checker report, log and figures | `build/check/<corner>.md`, `.log` and, at a timed corner, `.json` | every checked entry with its error and limit (the log alone lists the timing entries that passed), the worst entries, the shipped-leakage medians and what was not checked |
| timed paths | `build/check/paths_<corner>.md`, `.log` and `.json` | each path's OpenSTA and ngspice delay on both edges and its error |
| results | `build/results/<corner>.json`, merged from `build/results/<corner>/<cell>.json` | every measured point |
| stack cells in the plain view | `build/results/plain/<corner>-stack.json` | inv_1, nand2_1, nand3_1 and nor4_1, for the split and the stack studies |
| stack device sweeps | `build/results/devices/<corner>.json` | the device fits of the stack studies |
| input records | `build/inputs/` | the inputs of each kind of worker |
| extracted netlists | `build/extracted/sky130_fd_sc_hd__<cell>.spice`, with the logs in `build/extract/<cell>/` | each cell's layout with diffusion geometry and wiring capacitance |
| failed points | `build/run/<corner>/<cell>/failed/` | the rendered deck of every failed point |
| cache | `build/cache/` | one file per cache key |
| mapping log, sign-off report | `build/synth/map.log`, `build/signoff/ugli/report.json` | |

### Netlist views and corners

The released view is the extracted one. `signoff extract` extracts the kit's layout of each cell, with the diffusion area and perimeter of every transistor and the wiring capacitance. `make extract` runs it once per cell, each run with its own log folder, and `make corner` runs it first when a netlist is missing. The plain view is the kit's SPICE file, whose transistors carry no diffusion geometry, so BSIM4 gives every junction its default saturation current. The unit tests characterise the copies in `tests/fixtures/extracted`, so `make test` needs no extraction.

| corner | section | VDD (V) | temperature (C) | timed in CI |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 | yes |
| ff_n40C_1v95 | ff | 1.95 | -40 | no |

### Reading and mapping

CI reads every written and committed library with OpenSTA (`sta/read_liberties.sh`), each in a separate run. `make map` maps the test design `tests/cases/synth/map_design.v` with every library in `build/lib/` and `lib/`. Every mapped cell must come from the library, and every cell of the library must be used. Any Yosys warning or error fails the library, except the line that ABC prints for every combinational design ("The network is combinational"). [synth/README.md](synth/README.md) gives the details.

### Accuracy against fresh runs

At a timed corner the checker simulates every table entry again in every sensitising side state, six unseen points per arc (`tests/cases/unseen/points.toml`, seed 17) and four points of nand3_1 A to Y off both of its lists (`tests/cases/unseen/between.toml`), which it interpolates as OpenSTA does, each within 5% or 2 ps. `make paths` times eight paths of the test design on both input edges, OpenSTA against ngspice within 10%. Six are chains of four or five cells, and two time einvp_1 alone from a port to an unloaded port, at 10 ps and 282.3 ps input slew. These are accuracy gates, which fail CI when missed and never stand on `signoff/pending`, with one exception. Liberty gives a disabled three-state driver's Z one capacitance per edge whatever its quiet input, and the written rise is that of the heaviest state. A rising bus whose disabled drivers hold their data inputs high is therefore timed slow, by +52.11% on the path `bus_high`, and that path edge stands on the list as a `miss:path/` row. [The pin-capacitance page](doc/pin_capacitance.md#timed-paths-onto-a-bus) gives the figures of both bus paths.

## Sign-off and the pending list

The project is judged by the machine's `signoff` command. Run it from the project's root after `make corner` at both CI corners.

```sh
signoff run signoff/ugli.toml
```

The configuration judges the tt_025C_1v80 and ff_n40C_1v95 libraries. The command runs its logic and Liberty checks, simulates a grid point and a point between grid points of every table again on the extracted netlists, compares the tt tables with the kit's (a median of at most 10%), compares each committed library in `lib/` with the one just built (1% or 0.5 ps) and plants three faults, each in a copy of the project. Its `[spice]` table sets gmin to 1e-17, the gmin at which the leakage is written. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off.

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed, and the libraries are signed off |
| `SIGNOFF OPEN` | every failure is listed on `signoff/pending`, and the libraries are not signed off |
| `SIGNOFF FAIL` | a failure is not on the pending list, and the command exits 1 |

Today the command ends with `SIGNOFF OPEN`, because its arcs items on the three-state data arcs fail and stand on `signoff/pending` as `tool:` rows.

`signoff/pending` is the one list of figures not met yet. Each row is a key and a reason, and comment lines (#) and blank lines are skipped.

| key | meaning | rows today |
|---|---|---|
| `brief:<item>` | a part of the specification that is not built yet, such as the enable and disable arcs, the ring, the other corners or the other kits | 14 |
| `leak:<class>/<corner>` | a leakage class that misses the shipped-leakage gate, with its median, whose groups the writer leaves out | 4 |
| `miss:<case>` | a test case whose expected outcome does not hold on this machine, with the measured figures | 4 |
| `miss:path/<path>/<edge>` | a timed path edge that misses 10%, with its figures | 2 |
| `miss:split/<view>/<corner>/<cell>/<when>` | a vector whose split parts miss the 1% closure, with their sum | 2 |
| `arc:timing/<corner>` | a corner whose timing tables are left out, with the median against the kit's tables | 1 |
| `ugli:arcs:<item>` | an arcs item of `signoff run` that fails because of the command itself, with a reason that starts with `tool:` | 23 |
| `ugli:liberty:<cell>/<corner>/present` | a cell whose results are missing or failed, which the writer leaves out (without the row it writes no library) | 0 |

An accuracy item (a key that starts with `ugli:arcs:`, `ugli:reference`, `unseen:` or `path:`) needs a reason that starts with `tool:` and gives the command's figure and the checker's, each a number with a unit. `make check` holds every row to this rule, which [check/README.md](check/README.md) gives in full.

## Committed samples

`lib/` and `reports/` hold the Liberty, the report and the checker's report of each CI corner, and the paths report of tt_025C_1v80. They come from `make -j6 sample CORNER=ff_n40C_1v95` and then `make -j6 sample CORNER=tt_025C_1v80`, run on the sources of commit 8bc190f with an empty cache on six cores. They are generated files, which you renew with `make -j$(nproc) sample CORNER=<corner>` and must not edit by hand.

| figure | value | run |
|---|---|---|
| wall time of both sample runs | 8 min 48 s (2 min 43 s at ff_n40C_1v95, 6 min 5 s at tt_025C_1v80) on cores 0 to 5 of eight (`taskset -c 0-5`), with the bench built beforehand | both `make -j6 sample` runs |
| tt_025C_1v80 simulations | 666 operating points and 2,878 transients (2,730 of them timing, two per table point, with 13 window doublings), 244 and 49 in the plain view, and 6 DC sweeps | `make -j6 sample CORNER=tt_025C_1v80` |
| ff_n40C_1v95 simulations | 879 operating points and 148 transients, 248 and 49 in the plain view, and 6 sweeps | `make -j6 sample CORNER=ff_n40C_1v95` |
| circuit loads and resets | one circuit per worker, and no reset before a timing point | both runs |
| median error against the kit's tables at tt_025C_1v80 | 8.625% over 4,104 entries (bound 10%), ebufn_8 furthest at 32.1% | `make kit-median` in the tt run |
| shipped-leakage medians, static and three-state | 89.0% and 75.8% at tt_025C_1v80, 51.8% and 82.7% at ff_n40C_1v95 (bound 50%), so no leakage groups are written | `make check` in each run |
| checker at tt_025C_1v80 | 4,966 of 4,966 entries passed, with worst errors of -0.07% (leakage), +0.03% (capacitance, nand2_1 A rising), -0.55% (4,176 table entries) and -4.60% (472 unseen points, nand3_1 B to Y `cell_fall`) | `make check` in the tt run |
| timed paths at tt_025C_1v80 | 15 of 16 path edges within 10%, the worst of them +6.72% (bus_low falling, 499.7 ps in OpenSTA, 468.3 ps in ngspice) and the port paths within +2.98%, and the rising bus edge of `bus_high` (+52.11%) as a listed miss | `make paths` in the tt run |
| checker at ff_n40C_1v95 | 320 of 320 entries passed, with worst errors of +0.06% (capacitance) and -5.04% (leakage of nand3_1 with every input low, inside the 10 pA floor) | `make check` in the ff run |

The operating points include the one in each worker that counts the circuit's nodes.

## CI figures

The last clean-clone `.ci/run` on two cores (`taskset -c 0,1`), at commit ff244e6, took 2,004 s in all.

| stage | seconds |
|---|---|
| install | 37 |
| build | 342 |
| unit tests | 339 |
| characterisation | 340 |
| checker, with the unseen points and the timed paths | 594 |
| OpenSTA read | 0 |
| Yosys map | 1 |
| sign-off | 351 |
| pending | 0 |

The characterisation took 205.9 s cold at tt_025C_1v80 and 129.6 s at ff_n40C_1v95, and 1.8 s and 1.6 s warm. The checker passed 4,966 of 4,966 entries at tt_025C_1v80 and 320 of 320 at ff_n40C_1v95. `make paths` passed 15 of 16 path edges, with the rising bus edge of `bus_high` as a listed miss, in 253 s. The sign-off ended with `SIGNOFF OPEN`, with faults 3 of 3, rebuilt 2 of 2, and arcs 173 of 196, whose 23 failing items are the three-state `tool:` rows, and with 49 rows on `signoff/pending`.

## Tests

`make test` runs the ctest cases and the pytest tests of `check/tests`, `tests/synth`, `tests/flow` and `tests/tools`.

Unit tests whose subject is the session, the solver or a measurement load a reduced tt or ff section, rendered at test time from the kit's files under `$PDK_ROOT` without the legacy discrete models that take most of a load. A ctest case shows for one point of every cell that the reduced and the full section give the same figure to the digits that the library writes. The bench itself always loads `libs.tech/combined/sky130.lib.spice`.

A test case that is a listed miss (a `miss:` row) passes CI and is named on `signoff/pending`.

## Further reading

Each bench has a page.

| page | subject |
|---|---|
| [Leakage and its split](doc/leakage.md) | the gmin continuation, the solver ladder, the split by mechanism and the shipped-leakage gate |
| [Stack studies](doc/stack_studies.md) | the reference documents' stack analyses repeated on the cells |
| [Pin capacitance](doc/pin_capacitance.md) | the charge of inputs and of a disabled Z, and the timed paths onto a bus |
| [Timing](doc/timing.md) | the NLDM tables, the index lists and the three-state data arcs |
| [Cache and reruns](doc/cache.md) | the cache, what make runs again, and how bad input is refused |
| [Independent checker](doc/checker.md) | what the checker simulates again and what it does not |
| [Sign-off](doc/signoff.md) | the planted faults and the `tool:` rows |

[check/README.md](check/README.md) gives the independent checker's definitions, options and tests. [doc/design_review.rst](doc/design_review.rst) holds the design review table, whose findings the pages cite by number (R3, R16, R20). [doc/source_layout.md](doc/source_layout.md) describes the layout of the sources.
