# UGLI

UGLI is a regression bench for standard-cell models. It drives ngspice through the libngspice shared API, measures the state-dependent leakage, the pin capacitance and the NLDM delay and transition tables of sky130_fd_sc_hd cells, and writes a Liberty library per corner that OpenSTA and Yosys read. Each run records a manifest of its inputs beside its results: the netlist view, the digests of the model files, each cell's netlist, the deck template and the bench sources, the section, temperature and supply, the solver options and the ngspice version. Model files and netlists are named under `$PDK_ROOT` or relative to the project, never by this machine's absolute path.

The library holds six cells (nand3_1, nor4_1, a2111oi_0, einvp_1, ebufn_2 and ebufn_8) and three support cells (inv_1, buf_1 and nand2_1), which Yosys needs to map a design. Every worker process owns one ngspice session and characterises one cell at one corner. The default corner is tt_025C_1v80, and the corner table is `data/corners.toml`.

## Getting started

You need the Debian packages below, the sky130A PDK under `$PDK_ROOT`, ngspice with libngspice, OpenSTA (`sta`) and the machine's `signoff` command. When `PDK_ROOT` is unset or empty, the bench uses `/opt/pdk`, which is also the Makefile's default. A run whose PDK root does not exist stops with an error that names the root, for example `PDK root /nonexistent does not exist (set PDK_ROOT)`.

```sh
apt-get install cmake g++ make pkg-config ccache python3-venv nlohmann-json3-dev libcli11-dev catch2 libtomlplusplus-dev libssl-dev
```

Two commands then do the rest. The first builds the bench, extracts the cells, characterises the default corner and writes its Liberty and report. The second builds the bench, makes a Python virtual environment in `build/venv` with the packages pinned in `check/requirements.txt` (`liberty-parser` and `pytest`, from PyPI), and runs the unit tests with ctest and the checker's and the mapping's tests with pytest.

```sh
make -j$(nproc) corner
make test
```

Another corner is chosen with `CORNER`, for example `make -j$(nproc) corner CORNER=ff_n40C_1v95`.

`bash .ci/run` is what CI runs. It installs the packages with apt-get (so it must run as root), builds the bench, runs the tests, characterises tt_025C_1v80 with its timing and ff_n40C_1v95 without, characterises both again from the kept cache, checks both corners with the independent checker, reads every written and committed library with OpenSTA, maps the test design with each of them in Yosys, runs the sign-off and prints the list of unmet figures. It prints the time of each stage, their sum, the number of simulations and the wall time of both characterisations of each corner, and it exits non-zero when any stage fails. The second characterisation fails unless every worker loads no circuit, runs no analysis and refuses no cache entry, and unless it writes the same library byte for byte. Either characterisation fails when a worker reset its circuit before a timing point.

The bench is compiled through ccache, whose store is `build/ccache`. A copy of the project, such as the one `signoff run` makes for a planted fault, carries that folder and recompiles only the files its patch touches. The bench reads its data and deck templates from the folder named by `UGLI_ROOT`, which the Makefile sets to the project it runs in.

## Netlist views

The released view is the extracted one. `signoff extract` extracts the kit's layout of each cell, with the diffusion area and perimeter of every transistor and the wiring capacitance, and writes `build/extracted/sky130_fd_sc_hd__<cell>.spice`. `make extract` runs it once per cell, each run with its own log folder, and `make corner` runs it first when a netlist is missing. The plain view is the kit's SPICE file, whose transistors carry no diffusion geometry, so BSIM4 gives every junction its default saturation current. You choose the view with `VIEW`, which is `extracted` by default. Keep `BUILD` inside the project, because the manifest names each netlist relative to the project or to `$PDK_ROOT` and the bench refuses a netlist anywhere else.

```sh
make -j$(nproc) corner VIEW=plain
```

`signoff/ugli.toml` sets `parasitics = "c"`, so `signoff run` simulates the same extracted netlists that the bench characterised. The unit tests characterise the copies in `tests/fixtures/extracted`, so `make test` needs no extraction.

## Simulation

Each worker renders the deck of every point and looks it up in the cache before it simulates anything. It loads one circuit, its cell's fixture (`decks/fixture.sp`), and with it the model library, at the first point that the cache does not hold, and never loads another. Every point sets every element of that circuit, so nothing is left over from the point before. A leakage point sets its node sets with `alterparam` and rebuilds the circuit with `reset` before it sets the sources with `alter`. A capacitance or timing point sets its elements with `alter` alone, because a reset costs more than a short transient, and the circuit is reset before such a point only when the node sets differ from the circuit's or the analysis before it failed. The report and the worker's last line give its circuit loads, analyses run and cache hits. A worker whose points were all stored loads no circuit, and one that simulated any point loads exactly one.

Leakage is solved on a fixed ladder of five solver settings, from reltol 1e-5 and abstol 1e-19 to reltol 1e-3 and abstol 1e-15, and the first setting on which the point passes every acceptance rule is used. A setting counts only for a point that delivers at least 100 times its abstol, so the first rung takes points down to 1e-17 A, such as nand3_1 with every input low at ff_n40C_1v95 (6.54e-17 A). The report gives each point's setting and lists the points that needed a looser one.

Each solve runs on ngspice's Sparse solver first and, if it does not converge, once more on KLU, with `itl1` at 2000. Neither change loosens a tolerance, and a solve that ends in ngspice's transient operating point still fails. At ff_n40C_1v95 ebufn_8 with A low, TE_B high and Z held at 0 finds no rung without the KLU retry, and nor4_1 with every input high finds none at an `itl1` of 1000, because its solve at gmin 1e-17 does not converge.

The value at gmin 1e-17 is accepted when the step to 1e-18 moves it by less than 1% or 1 fW. Where the step to 1e-18 has no accepted solve on the rung, the step from 1e-16 to 1e-17 must meet the same limit instead. The gmin current is proportional to gmin, so that move is about ten times the move to 1e-18, and the check is the stricter one. In the `make corner` runs below it was 7.7 to 11.8 times the move to 1e-18 on every point where both steps were solved (82 at tt_025C_1v80 and 75 at ff_n40C_1v95). The report marks such a change "from gmin 1e-16".

In `make -j3 corner` every point of the nine cells is written at tt_025C_1v80 and at ff_n40C_1v95. At tt_025C_1v80 every point is solved on the first rung and checked against gmin 1e-18. At ff_n40C_1v95 seven points are checked from gmin 1e-16, which are nand3_1 with every input low, a2111oi_0 !A1&!A2&B1&C1&!D1 and five vectors of nor4_1.

## Leakage split

The report splits every vector's leakage into four parts by mechanism: channel (the subthreshold current of an OFF device), junction, GIDL and gate tunnelling. At the written gmin, and in the solve with the ground rail at 0 V, the bench reads each transistor's BSIM4 operating point (`@m...[id]`, `[ibd]`, `[ibs]`, `[igidl]`, `[igisl]`, the five gate currents and the terminal voltages), and by Tellegen's theorem the power of each mechanism summed over the transistors must equal the power delivered by the sources within 1%. Each part is printed as an equivalent supply current, its power over VDD. A vector whose parts miss is listed in the report with its sum, and its total is still written. It must also stand on `signoff/pending` as a row such as `miss:split/extracted/tt_025C_1v80/einvp_1/!A&!TE/Z=VDD`, and `ugli report` stops with an error when a miss has no row or a row of its view and corner names no miss. ngspice gives id, isub and the gate-to-channel currents in the device's conducting frame, so a device with vds below zero counts its channel power as |vds| times id.

The gate part reads "not modelled" where no card sets `igcmod` or `igbmod`, which is every sky130 card. The junction part is always a number. In the plain view it is BSIM4's default saturation current of 1e-14 A per junction, because the kit's SPICE file has no diffusion geometry, and the report says so in the column's heading. The split is of power, so a junction that sinks much current at a small bias holds a small part. In the plain nand3_1 with every input low, about 29 of the cell's 31 fA leave through junctions, most of them at the stack's intermediate nodes a few tens of millivolts above the well, yet the junction part is 10.46 fA and the channel part 20.59 fA.

The report gives the nand3_1 vectors of the lecture on subthreshold and gate leakage current first (001, 010, 000, 011, 100 and 101), with the extracted and plain views side by side, and then every other vector of every cell in the extracted view. The lecture writes each vector from the top of the NMOS stack down, and the report reads the stack from the netlist (A at Y, then B, then C at VGND), so the lecture's 001 is !A&!B&C. `make corner` therefore also characterises the stack cells (inv_1, nand2_1, nand3_1 and nor4_1) in the other view, into `build/results/plain/<corner>/`, and merges them into `build/results/plain/<corner>-stack.json` for the report. In the committed tt_025C_1v80 sample every vector's parts sum to its total within 0.07%, nand3_1 with every input low is 5.549 fA (4.879 fA channel and 0.674 fA junction), and nor4_1 with every input high is 1500 fA, of which 1499 fA is PMOS GIDL from VPB into Y.

## Stack studies

The report's Stack studies section repeats the stack analyses of the two reference documents on the cells. Its figures are reported and compared, never used as pass marks, and every corner report carries the section.

The lecture on subthreshold and gate leakage current models a stacked OFF device's subthreshold current as Ioff 10^((Vgs + eta (Vds - VDD) - k_gamma Vsb) / S). `data/stack_studies.toml` holds the lecture's parameters and the figures it prints, each with the slide it is printed on, because the transcript garbles some slides. The lecture states S = 0.1 V per decade, eta = 0.1, Vt = 0.3 V and VDD = 1 V. It never states k_gamma, which follows as 0.066 from the 1.266 (that is, 1 + 2 eta + k_gamma) on the slide at 00:43. The report solves the model exactly for the lecture's six 3-input NAND vectors and prints each node voltage and factor beside the lecture's figure. Every solved factor agrees with the printed one to its printed digits, and the report lists the slides whose working is garbled.

`ugli devices` sweeps the two devices of the stacks alone in one circuit, sized as the kit's netlist sizes nand3_1's NMOS stack (sky130_fd_pr__nfet_01v8, W 0.65 um, L 0.15 um) and nor4_1's PMOS stack (sky130_fd_pr__pfet_01v8_hvt, W 1 um, L 0.15 um). It fits a least-squares line to the base-10 logarithm of BSIM4's channel current (`@m...[id]`) over each of these ranges, in the NMOS sense:

| parameter | swept | range | held at |
|---|---|---|---|
| S | vgs | -0.1 V to 0.2 V | vds = VDD, vsb = 0 |
| eta | vds | 0.1 V to VDD | vgs = 0, vsb = 0 |
| k_gamma | vsb | 0 to 0.2 V | vgs = 0, vds = VDD |

A fit stops with an error when its range holds fewer than three points, when a current is not a positive number, when the current changes by less than 0.05 decades across the range or when it moves the wrong way. BSIM4's vth at vgs = 0, vds = VDD and vsb = 0 stands for the lecture's Vt. The report gives each fit's range, point count, change and worst residual. The results go to `build/results/devices/<corner>.json`, and the sweeps are cached like every other point.

For nand3_1's vectors in the lecture's order, the stack current is the channel current of the OFF device nearest VGND, divided by the channel current of the one OFF device of 011, which the lecture takes as Ioff. The report prints each ratio in both views beside the lecture's factor and beside the same model solved with sky130's parameters, with the intermediate node voltages and the junction currents into those nodes. Where the two views' ratios lie more than 20% apart, a sentence gives the junction current that the plain view's default junctions take out of the nodes.

The stack-depth table follows the paper on gate oxide leakage and subthreshold current analysis (section 4, Table 3). Its rows are NMOS depth 1 to 3 (inv_1 with A low, nand2_1 and nand3_1 with every input low) and PMOS depth 1 to 4 (inv_1 with A high, and nor4_1 with the one to four devices nearest VPWR high and the rest low). A row whose vector leaves a number of OFF devices other than its depth is refused. The subthreshold column is the channel current of the stack's OFF device nearest its own rail (VGND or VPWR), because the n-well injects current into every intermediate node of a PMOS stack. The gate, junction, GIDL and total columns are the cell's leakage split as equivalent supply currents. The sky130 cards model no gate current, so the paper's rise of gate current with depth has no counterpart here.

Figures of the committed tt_025C_1v80 sample (`make -j6 sample` with an empty cache) are listed below.

| figure | extracted view | plain view |
|---|---|---|
| nfet_01v8 S, eta, k_gamma | 88.6 mV per decade, 0.0519, 0.235 | the same sweeps |
| pfet_01v8_hvt S, eta, k_gamma | 77.6 mV per decade, 0.0399, 0.256 | the same sweeps |
| nand3_1 000 over 011 (lecture 0.1016, its model with sky130's parameters 0.0888) | 0.0373 | 0.0155 |
| nand3_1 101 over 011 (lecture 0.5012, its model with sky130's parameters 0.356) | 0.762 | 0.758 |
| NMOS subthreshold current, depth 1, 2 and 3 (fA) | 113.1, 8.743, 4.214 | 113.1, 7.348, 1.757 |
| PMOS subthreshold current in nor4_1, depth 1 to 4 (fA) | 3.133, 0.4292, 0.1823, 0.08989 | 3.095, 0.076, 0.002146, 0.0001002 |

The lecture's model carries the trend but not the figures. Its linear DIBL term fits sky130's vds sweep with a worst residual of 0.14 decades for the nfet, and in 100 and 101 the ON device at Y passes 1.57 V and 1.51 V rather than VDD - Vt (1.03 V), because it carries only the stack's femtoamperes.

## Timing

At the timed corners the bench writes cell_rise, cell_fall, rise_transition and fall_transition for every data arc of the nine cells, 19 arcs in all, on the committed index lists (see below). `TIMED_CORNERS` in the Makefile names these corners. It is tt_025C_1v80 alone, which is also what CI times. A data arc's tables carry no `when`, like the kit's, and each arc is written with `timing_type : combinational` and the `timing_sense` that the function gives.

A table point is one transient in the worker's circuit. The related pin is driven by the library's ramp, whose 0 to 100% time is the index slew divided by 0.6 (the header's 20% and 80% slew thresholds and a derate of 1), first rising and then falling, so one transient gives both output edges. Delays run from the input's 50% point to the output's, and transitions from 20% to 80% of VDD, as the header states. Every other input sits at a rail.

| rule | what the bench does |
|---|---|
| side states | every state of the other inputs in which the output follows the pin, with a three-state driver enabled (a2111oi_0's B1, C1 and D1 have three A1 and A2 states each, every other arc one) |
| written entry | for each output edge, the delay of the slowest state with that state's own transition |
| window | each output edge gets a window from the start of its input edge. The first point of a state is given 0.5 ns plus its ramp, and every later point is planned from the neighbour already measured (its delay, half its ramp and three transitions, scaled by the load ratio). The window is doubled, at most three times, while the output has not settled within 1% of VDD before the next input edge or at the end. A point that never settles fails, with no value. |
| largest step | a tenth of the shorter of the input ramp and the neighbour's output transition |
| three-state load | the external load is the index less the written Z capacitance |
| resets | a timing point sets its sources, load and options with `alter` alone. The worker runs its capacitance and timing points before the leakage points, whose node sets need `alterparam` and `reset`, so a reset before a timing point only follows a failed analysis. The report counts resets per worker and per kind of point, and CI fails when a timing point reset. |

Halving the largest step and every transient tolerance moved no delay or transition by more than 0.5% at two points of each cell's first arc (the table's first corner and a point inside it). In the test "halving the step and the tolerances moves no sample point by 0.5%" the largest move was 0.26% (inv_1's fall transition at 0.01 ns and 0.5 fF).

The corner report's Timing section gives, for every arc, its sense, side states, index size and added points, the written delays at the table's four corners, the largest spread between side states and, for the arcs with several states, the slowest state at each corner. It also gives each three-state arc's written Z, first index and first external load, the timing transients, window doublings and resets of each worker, and the median error against the kit's tables.

The reference check of `signoff run` compares every written entry with the kit's table of the same arc and bounds the median error at 10% on extracted netlists. It is an accuracy gate and fails CI when missed. `make kit-median` runs the check on the corner's tables and writes the report again with the command's median and each arc's median. In the committed tt_025C_1v80 report the command gives 7.800% over 3,692 entries, ebufn_8 A to Z being furthest at a median of 30.1%, and every other arc lies within 12.8%.

### Three-state data arcs

einvp_1, ebufn_2 and ebufn_8 A to Z are timed with the enable asserted. OpenSTA adds a three-state pin's own capacitance to the net it drives, so the load index of these tables is the total net capacitance, and the bench simulates the index less the written Z capacitance as external load. `signoff run` puts the whole index outside Z as external load, which times Z's capacitance twice, and its arcs items on these tables fail by that load's delay (R20 of the design review). Each such item stands on `signoff/pending` as its own row whose reason starts with `tool:`, with the command's figures and the checker's figure at the same point, and `signoff run` then ends with SIGNOFF OPEN, which is not signed off. The checker stands in for those items. It simulates every entry of these tables at the index less Z, within 5% or 2 ps, and CI fails on a miss. `check/ugli-check tool-rows` writes the rows from the command's `report.json`, and `check/ugli-check pending` fails when a row names an arcs, reference, unseen-point or timed-path item without `tool:`, or a `tool:` row lacks the command's figure or the checker's.

## Index lists

The timing tables of every data arc (cell_rise, cell_fall, rise_transition and fall_transition) are written on the kit's own index lists, which `data/index_lists.toml` holds. A data arc runs from an input of a cell to its output. The enable pin of a three-state cell, which is the pin its `three_state` expression names in `data/cells.toml`, has no data arc, so the nine cells have 19 arcs. Each arc's slews (index_1, in ns) and loads (index_2, total output net capacitance in pF) are those of its combinational timing group in the kit's tt Liberty (`liberty` in `data/kits.toml`), 7 of each.

The file is generated, and you must not edit it by hand. `make index-lists` writes it again, and its first lines name the command line and the kit Liberty. The command reads the index lists of each arc's four tables and never their values. It stops with an error that names the file, the cell and the arc when an arc, a table or a list is missing, when a list is garbled or not ascending, and when the four tables of an arc disagree. The numbers are written with the fewest digits that read back to the kit's values bit for bit, so `0.0230506000` in the kit is `0.0230506` in the file.

To refine a list, add points to `INDEX_POINTS` in the Makefile and run `make index-lists`. Each point is written as `CELL:PIN:slew:VALUE` or `CELL:PIN:load:VALUE`, and a load is given on the kit's index, that is, as a total net capacitance. A point must lie strictly inside its list and must not be on an existing point. The command line in the file then lists every point, and each arc records its own points in `added_slews_ns` and `added_loads_pf`.

```make
INDEX_POINTS := einvp_1:A:slew:1.07537 nand3_1:B:load:0.0123
```

Two tables have gained a point, the midpoint 1.0753715 ns of the last slew interval. On the kit's lists, the arcs check of `signoff run` found nor4_1 C to Y cell_fall between grid points at 1075 ps and 1.557 fF 5.4% fast (93.75 ps in the table, 99.15 ps in ngspice), and the checker's `timing-point` found einvp_1 A to Z cell_fall at 1075 ps and 0.4996 fF external 10.3% fast (29.64 ps interpolated, 33.05 ps simulated), the interval that the design review names. The other three-state tables agreed within 3.1% at the same slew and their first load. Both runs read the library that `make corner` wrote at tt_025C_1v80 before the points were added. With the points added, every arcs item of the static cells passes.

The load index of a three-state output already includes the output's own capacitance, so the file keeps the kit's Z capacitance (`kit_z_pf`) beside each three-state arc. The rule of R16 in the design review is that such an arc is simulated with the index less `kit_z_pf` as its external load and written with the index less `kit_z_pf` plus the written Z capacitance. The external load of every entry is then the kit's, even where the written Z (2.805 fF for einvp_1, 5.050 fF for ebufn_2 and 18.08 fF for ebufn_8 in the committed tt_025C_1v80 library) exceeds the kit's first index. The kit's Z capacitance differs slightly from the one built into its index (0.001926 pF against 0.0019256 pF for einvp_1), so the smallest external load is 0.4996 fF for einvp_1 and ebufn_8 and 0.4997 fF for ebufn_2, where the static cells have 0.5 fF.

## Corners

CI characterises two corners, every cell's leakage, split and capacitance at each.

| corner | section | VDD (V) | temperature (C) |
|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 | 25 |
| ff_n40C_1v95 | ff | 1.95 | -40 |

At -40 C many vectors deliver less than 1 fA, and the sub-femtoampere states sit close to the arithmetic floor of the solve. nand3_1 with every input low delivers 0.1275 fW at ff_n40C_1v95, of which about a third is gmin current at gmin 1e-17, and its leakage split misses the 1% closure (5.4%). Such misses stand on `signoff/pending` as `miss:split/...` rows with their figures. `signoff run` simulates leakage with abstol 1e-9, which is far coarser than these states. Because both leakage classes are left out of both CI libraries (see below), the command compares no leakage group, and the checker is what judges every published leakage value.

## Checking

The independent checker (`check/`, Python) reads only the written files: the corner's Liberty, its report and the extracted netlists, whose SHA-256 it compares with the library's manifest. It parses the Liberty with the `liberty-parser` package, shares no code with the bench, renders its own decks and runs one `ngspice -b` process per cell and corner, which loops over all the cell's points in its `.control` block. `check/README.md` gives its definitions.

```sh
make check CORNER=tt_025C_1v80
```

| figure | checked against a fresh run | bound |
|---|---|---|
| every written `leakage_power` and `cell_leakage_power` | leakage by the checker's definition | 5% or 10 pA times VDD, whichever is larger |
| every leakage value of the report: each point, the current into a held output, each cell's mean and the extracted-view totals of the split and the stack studies | the same | the same |
| every pin capacitance, rise and fall, Z with its driver off included | charge over swing | 5% |
| every entry of the three-state data arcs' tables (einvp_1, ebufn_2 and ebufn_8 A to Z), at a timed corner | the slowest sensitising state's delay and its own transition, at the index less the written Z | 5% or 2 ps, whichever is larger |
| every row of `signoff/pending` | an arcs, reference, unseen-point or timed-path row must start its reason with `tool:` and give the command's figure and the checker's | exact |

At a corner that is not timed, `make check` leaves the timing check out with `--only` and the checker says so. The other cells' timing tables are not simulated by the checker yet, and `signoff run` samples a grid point and a point between grid points of each.

The 10 pA floor lies above nearly every value at 25 C and below, so the checker prints the relative error of every entry and the worst per cell and per corner. Its report goes to `build/check/<corner>.md`, and every failure to a line that starts with `FAIL`. The plain-view columns of the report are figures of another netlist view from which no library is written, and the checker lists them as not checked.

### Shipped leakage

The checker also compares the leakage with the kit's own Liberty of the same corner. For each class, the static cells and the three-state cells (einvp_1, ebufn_2 and ebufn_8), the median over all vectors of |written - shipped| / shipped must be at most 50%, where written is the vector's Liberty value as the report publishes it. A vector without a shipped or a written value fails. A class that misses the bound must stand on `signoff/pending` as `leak:<class>/<corner>` with its measured median, and the Liberty writer then leaves that class's `leakage_power` groups and `cell_leakage_power` out of the corner's library. A miss without such a row, a row whose class passes, and a library whose groups disagree with the rows each fail the check. The measured values stay in the report with their split.

| corner | static cells (64 vectors) | three-state cells (12 vectors) |
|---|---|---|
| tt_025C_1v80 | 89.0% | 75.8% |
| ff_n40C_1v95 | 51.8% | 82.7% |

Both classes miss at both CI corners (figures from `make check` on the committed samples), mostly through PMOS GIDL from VPB into the output, which the shipped values lack. nor4_1 with every input high delivers 2.700 pW at tt_025C_1v80 against 0.0382 pW shipped, and 1499 fA of its 1500 fA equivalent supply current is GIDL. Neither CI library therefore carries leakage groups, and the report is where the leakage of every vector is published.

## Mapping with Yosys

`make map` maps the test design `tests/cases/synth/map_design.v` with every library in `build/lib/` and `lib/` (`synth/map.sh`, `synth/map.tcl`). The design needs every written function, and it places the three-state cells by name, because abc maps no three-state logic. Every mapped cell must come from the library, and every cell of the library must be used. Any Yosys warning or error fails the library, except the line ABC prints for every combinational design ("The network is combinational"), which says nothing about the library. A library without leakage groups maps in the same way. `synth/README.md` gives the details.

## libngspice

The bench links the machine's own build of ngspice in `/usr/local` (header `/usr/local/include/ngspice/sharedspice.h`). Only where that build is missing is Debian's `libngspice0-dev` used, and `.ci/run` installs it in that case alone.

## Sign-off

The project is judged by the machine's `signoff` command (`/usr/local/bin/signoff`), which the project does not install. Run it from the project's root after `make corner`.

```sh
signoff run signoff/ugli.toml
```

The configuration judges the tt_025C_1v80 and ff_n40C_1v95 libraries. The command simulates the written libraries again on the extracted netlists, compares the tt tables with the kit's (reference), compares each committed library in `lib/` with the one just built (`[[rebuilt]]`, 1% or 0.5 ps), and plants three faults, each in a copy of the project. Its `[spice]` table sets gmin to 1e-17, the gmin at which the leakage is written, because at ngspice's default the gmin current alone is several picowatts. Its last line is the verdict.

| fault | patch | build in the copy | caught by |
|---|---|---|---|
| leakage unit off by 1000 | `tests/faults/leakage_unit.patch`: the leakage bench records each point's power in mW where the results hold W | `make recharacterise report CORNER=tt_025C_1v80` | the checker on the report's values of nor4_1 and inv_1, through `make check-leakage CHECK_CELLS=nor4_1,inv_1`, which must print `FAIL leakage` |
| ff section replaced by tt | `tests/faults/ff_for_tt.patch`: the corner table gives ff_n40C_1v95 the tt section | `make recharacterise CORNER=ff_n40C_1v95` | `rebuilt`, on the ff_n40C_1v95 library, whose pin capacitances move past 1% |
| nand3_1's bottom NMOS at twice its length | none | `bash tests/faults/nand3_length.sh`: doubles `l` of the NMOS at VGND in `build/extracted/sky130_fd_sc_hd__nand3_1.spice` and runs `make liberty`, which characterises nand3_1 again | `arcs` on nand3_1, because the command extracts the layout itself |

`make recharacterise` characterises the released view of one corner again and writes its library, with the cache kept. The leakage fault changes the leakage bench's sources, so every leakage point of the corner misses the cache and is simulated again, while the capacitance and timing points are read back. Each kind of point is keyed on the sources that turn its own output into a result, and files are named in the key below `$PDK_ROOT` or the project, so a copy of the project finds its results.

In `signoff run signoff/ugli.toml` on libraries equal to the committed samples, the clean copy of nand3_1 passes every arcs item, and the damaged copy fails 12 of them, all on the output's falling edge. At slew 650.7 ps and 8.558 fF, A to Y cell_fall reads 246.9 ps in the clean library against the command's 246.6 ps, and 267.9 ps in the damaged one (+8.6%, allowed 12.3 ps). C to Y cell_fall at 202.4 ps and 101.7 fF, between grid points, reads 864.8 ps clean and 1025 ps damaged against 865.5 ps (+18.4%).

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed, and the library is signed off |
| `SIGNOFF OPEN` | every failure is listed on `signoff/pending`, and the library is not signed off |
| `SIGNOFF FAIL` | a failure is not on the pending list, and the command exits 1 |

`signoff/pending` is the list of figures not met yet, one row each.

## Outputs

| output | path |
|---|---|
| extracted netlists | `build/extracted/sky130_fd_sc_hd__<cell>.spice`, with the extraction logs in `build/extract/cells/<cell>/` |
| results of a corner | `build/results/<corner>.json`, merged from `build/results/<corner>/<cell>.json` |
| record of each kind of worker's inputs (kit, corner entry, model files, kit Liberty header, view, index lists) | `build/inputs/<corner>.txt`, `build/inputs/plain/<corner>.txt`, `build/inputs/devices/<corner>.txt` |
| stack cells in the plain view | `build/results/plain/<corner>-stack.json`, merged from `build/results/plain/<corner>/<cell>.json` |
| stack device sweeps | `build/results/devices/<corner>.json` |
| Liberty | `build/lib/ugli_sky130_fd_sc_hd__<corner>.lib` |
| results, Liberty and report of a run over fewer cells than the catalogue | `build/results/<corner>__subset_<cells>.json`, `build/lib/subset/ugli_sky130_fd_sc_hd__<corner>__subset_<cells>.lib`, `build/reports/<corner>__subset_<cells>.md` |
| report (leakage, its split, the stack studies, capacitance, failed points, circuit loads, analyses run, cache hits and CPU time per simulation) | `build/reports/<corner>.md` |
| run folders, with the rendered deck of every failed point | `build/run/<corner>/<cell>/failed/` |
| simulation cache, one file per deck hash | `build/cache/` |
| checker report and log, with each cell's deck and ngspice log in `run/` | `build/check/<corner>.md`, `build/check/<corner>.log` |
| Yosys mapping log | `build/synth/map.log` |
| sign-off report | `build/signoff/ugli/report.json` |

The cache is keyed on the rendered deck, the digests of every model file it includes and a digest of the measurement sources (`src/measure`, `src/ngspice` and `src/deck`), so you can keep it between runs. A change to those sources misses every stored result. `CACHE` names another cache folder, for example `make -j$(nproc) corner CACHE=build/cache-other`.

Every solve is stored as soon as it is read back, a failed one with its failure, so a rerun repeats no failed solve, and a worker that is killed keeps every point it finished. A leakage step's entry holds its node voltages, which the next gmin step of the continuation renders as its node sets, so a chain of stored steps needs no simulation and gives the same values bit for bit. The facts that the leakage bench reads from the loaded circuit (its node count, the cards' gate-current switches, model families and diffusion geometry) are stored too. Each entry begins with a line that names its own key and a line with the SHA-256 of its value. An entry whose key line is missing or names another key, whose value does not match its digest, or whose content does not parse, is refused, simulated again and replaced. The worker prints each refused entry, and the report counts them.

`make cache-benchmark` times three cold runs of the CI sample (`make corner` at tt_025C_1v80 and then at ff_n40C_1v95), each from an empty cache of its own in `build/benchmark/cache`, and three warm runs from the cache the last cold run left. It prints each run, the medians and their ratio. It replaces the results, libraries and reports of both corners in `build/`, and CI does not run it. At commit 15752b8 on an 8-core machine (`make cache-benchmark`, `make -j8`) the cold runs took 136.2, 130.4 and 134.0 s and the warm runs 1.6, 1.5 and 1.4 s. The medians are 134.0 s and 1.5 s, so a warm run took 1.10% of a cold one. Each cold run simulated 1,113 points at tt_025C_1v80 and 1,330 at ff_n40C_1v95, and each warm run loaded no circuit and read every point back. Much of a warm run is make finding the bench up to date, because `make tool` alone took 0.38 s on the same machine with nothing to build.

## Reruns and bad input

`make corner` runs a worker again exactly when something its results depend on has changed, and an unchanged tree runs no worker, merge, writer or report. Each shard depends on the bench binary, the sources under `src/measure`, `src/ngspice` and `src/deck`, the deck templates, `data/cells.toml`, `data/kits.toml`, the cell's netlist and a record of the corner's inputs in `build/inputs/`. `ugli inputs` writes that record, which holds the kit's entry with the SHA-256 of its SPICE netlist and LEF, the corner's section, supply and temperature, the SHA-256 of the model files that the section reaches, that of the kit Liberty header, the view and, at a timed corner, the index lists with their digest. It touches the file only when its text changes, so an edit of another corner's entry runs nothing at this one. The cache then decides which points are simulated, because each kind of point is keyed on its own measurement sources. The library is written only after its merged results, and the report only after the library, so a failed library leaves the report as it was.

The Liberty writer and the report refuse results whose manifest disagrees with the kit, view, corner, section, supply or temperature they are asked to write, and results that hold other cells than the run's. A run over fewer cells than the catalogue writes files of its own name (see Outputs), and `ugli liberty` refuses such cells without `--subset` or under the whole library's name. Every file that the bench writes goes to a temporary name of its own (`.<name>.tmp.<process>.<count>`) and is renamed into place, so a reader sees the old file or the new one and two runs never share a temporary.

Each case below was found on a clean clone with `make -j4 corner CELLS="inv_1 nand2_1"`, and `tests/flow/test_flow.py` or a ctest case runs it again.

| case | what happens now |
|---|---|
| the supply and temperature of tt_025C_1v80 edited in `data/corners.toml`, then `make corner` | The record in `build/inputs/` changes, so every worker of the corner runs again, and the library's header and its manifest give the new figures. Results of the old entry given to `ugli liberty` are refused: `results ... disagree with the corner table's tt_025C_1v80 in the extracted view of kit sky130A: the results have supply 1.8 V, not 1.75 V; the results have temperature 25 C, not 27 C`. |
| a comment added to `src/measure/leakage.cpp`, then `make corner` | Every worker runs again. The leakage points miss the cache and are simulated, while the capacitance and timing points are read back. |
| `CELLS="nand3_1 inv_1 nor4_1 xor9_1"` | Each cell is extracted in a run of its own, so xor9_1 fails alone with `FAIL sky130_fd_sc_hd__xor9_1: the schematic of sky130_fd_sc_hd__xor9_1 has no .subckt sky130_fd_sc_hd__xor9_1`, and no other netlist is removed. With `make -k` the other cells are extracted too. |
| a corner with vdd = 0.0 | Refused before any worker runs: `data/corners.toml:5: corner tt_025C_1v80 has vdd 0 V, which is not a positive finite supply`. A supply above the largest `nom_voltage` of the kit's own Liberty files (1.95 V for sky130_fd_sc_hd) is refused the same way, and 1.95 V is accepted. A worker whose results hold a value that is not finite fails and writes no results file, so nothing of a failed run is read as a result once the entry is mended. A bad entry of one corner does not stop another corner. |
| one digit of a stored timing value changed (e-10 to e-09) | The entry's value no longer matches the SHA-256 on its second line, so it is refused (`its value does not match the digest on its content line`), simulated again and replaced. The worker prints it, and the report counts it. |
| a pin capacitance made negative in a results file | `ugli merge` and `ugli liberty` refuse a negative or non-finite capacitance, transition or leakage power, and a delay that is not finite, with the cell, the point and the value, for example `nothing was merged, because of impossible values (1): inv_1 pin A rise_f: -2.423e-15`, or for a table entry `inv_1 arc A fall_transition_s slew 0.5 ns load 0.01 pF: -4e-11`. A NaN reaches the JSON file as `null`, which is named the same way. A negative delay is allowed, because a slow input ramp into a fast, lightly loaded cell crosses the output's 50% point before the input's. |
| two `make corner` runs of one corner at once | Both finish, and every results file is whole, because no two writers share a temporary. |
| `make corner CELLS="inv_1 nand2_1"` after a nine-cell run | The run writes `build/lib/subset/ugli_sky130_fd_sc_hd__tt_025C_1v80__subset_inv_1-nand2_1.lib`, whose library carries the same name, with its own merged results and report. The nine-cell library, its results and its report are not touched. The report names the library beside it and the cells it holds. |
| a worker killed with SIGKILL during a cold run | Every point is stored as soon as it is read back, so the rerun simulates only the points that were not stored and writes the same library as a clean cold run. |
| a broken TOML line | The message gives the file, line and column, for example `data/corners.toml:5:7: garbled TOML, error while parsing value: could not determine value type`, and an entry error gives the file and line of its table. |
| a library that cannot be written | The message gives the operating system's reason, for example `cannot make folder build/lib for build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib: Not a directory` where `build/lib` is a file. |
| a kit Liberty that ends inside a group | Refused even where only its header is read, with the line where the open group starts: `kit Liberty F line N: group NAME is not closed by the end of the file`. |

`make jobs` prints the worker command lines of a corner with the cache folder that `CACHE` names, for a cluster that runs them as an array.

## Committed samples

`lib/` and `reports/` hold the Liberty, the report and the checker's report of each CI corner from a committed run, so a clean clone has a baseline. They come from `make -j8 sample CORNER=ff_n40C_1v95` and then `make -j8 sample CORNER=tt_025C_1v80`, run at commit a8609b6 in the extracted view with an empty cache on all eight cores of an 8-core machine. The two runs took 5 min 26 s together, the checks and the tt corner's kit median included. At tt_025C_1v80 the extracted view took 666 operating points and 1,398 transients, 1,250 of them timing transients (11 of those were window doublings), the four stack cells in the plain view 244 and 49, and the stack devices 6 DC sweeps. At ff_n40C_1v95, which is not timed, the figures are 879 and 148, 248 and 49, and 6. The operating points include the one in each worker that counts the circuit's nodes. Every worker loaded one circuit, and no worker reset its circuit before a timing point. They are generated files, and you must not edit them by hand. To renew them for a corner, run `make -j$(nproc) sample CORNER=<corner>`, which runs `make corner`, `make kit-median` at a timed corner and `make check`, and copies the library into `lib/`, the report into `reports/` and the checker's report into `reports/check_<corner>.md`. The sign-off compares each committed library with the one just built and fails when a figure differs by more than 1% or 0.5 ps.
