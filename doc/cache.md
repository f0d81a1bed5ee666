# Cache and reruns

Each worker renders the deck of every point and looks it up in the cache before it simulates anything. It loads its circuit, the cell's fixture, at the first point that the cache does not hold, so a worker whose points were all stored loads no circuit, and one that simulated any point loads one. The report and the worker's last line give its circuit loads, analyses run and cache hits.

## Cache

The cache is a folder with one file per key, `build/cache/` by default. `CACHE` names another folder, for example `make -j$(nproc) corner CACHE=build/cache-other`. An entry is keyed on the rendered deck, the digests of every model file it includes and a digest of the measurement sources. Each kind of point is keyed on the sources that turn its own output into a result (`src/measure`, `src/results`, `src/ngspice` and `src/deck`), so a change to the leakage bench misses every leakage point while the capacitance and timing points are read back. Files are named in the key below `$PDK_ROOT` or the project, so a copy of the project finds its results. You can keep the cache between runs.

Every solve is stored as soon as it is read back, a failed one with its failure, so a rerun repeats no failed solve, and a worker that is killed keeps every point it finished. A leakage step's entry holds its node voltages, which the next gmin step renders as its node sets, so a chain of stored steps needs no simulation and gives the same values bit for bit. The facts that the leakage bench reads from the loaded circuit (its node count, the cards' gate-current switches, model families and diffusion geometry) are stored too.

Each entry begins with a line that names its own key and a line with the SHA-256 of its value. An entry is refused, simulated again and replaced when its key line is missing or names another key, when its value does not match its digest, or when its content does not parse. The worker prints each refused entry, and the report counts them.

## What make runs again

`make corner` runs a worker again exactly when something its results depend on has changed, and an unchanged tree runs no worker, merge, writer or report. Each shard depends on the bench binary, the sources under `src/measure`, `src/results`, `src/ngspice` and `src/deck`, the deck templates, `data/cells.toml`, `data/kits.toml`, the cell's netlist and a record of the corner's inputs in `build/inputs/`. `ugli inputs` writes that record. It holds the kit's entry with the SHA-256 of its SPICE netlist and LEF, the corner's section, supply and temperature, the SHA-256 of the model files that the section reaches and of the kit Liberty header, the view and, at a timed corner, the index lists with their digest. The file is touched only when its text changes, so an edit of another corner's entry runs nothing at this one. The cache then decides which points are simulated. The library is written only after its merged results, and the report only after the library, so a failed library leaves the report as it was.

The Liberty writer and the report refuse results whose manifest disagrees with the kit, view, corner, section, supply or temperature they are asked to write, and results that hold other cells than the run's. A run over fewer cells than the catalogue writes files of its own name, and `ugli liberty` refuses such cells without `--subset` or under the whole library's name. Every file that the bench writes goes to a temporary name of its own (`.<name>.tmp.<process>.<count>`) and is renamed into place, so a reader sees the old file or the new one, and two runs never share a temporary.

`make recharacterise CORNER=<corner>` characterises the released view of one corner again and writes its library, with the cache kept. `make jobs` prints the worker command lines of a corner with the cache folder that `CACHE` names, for a cluster that runs them as an array.

## Reruns and bad input

Each case below is run again by `tests/flow/test_flow.py` or a ctest case. The messages are those of `make -j4 corner CELLS="inv_1 nand2_1"` on a clean clone.

| case | what happens |
|---|---|
| the supply and temperature of tt_025C_1v80 edited in `data/corners.toml`, then `make corner` | The record in `build/inputs/` changes, so every worker of the corner runs again, and the library's header and its manifest give the new figures. Results of the old entry given to `ugli liberty` are refused with `results ... disagree with the corner table's tt_025C_1v80 in the extracted view of kit sky130A: the results have supply 1.8 V, not 1.75 V; the results have temperature 25 C, not 27 C`. |
| a comment added to `src/measure/leakage.cpp`, then `make corner` | Every worker runs again. The leakage points miss the cache and are simulated, while the capacitance and timing points are read back. |
| `CELLS="nand3_1 inv_1 nor4_1 xor9_1"` | Each cell is extracted in a run of its own, so xor9_1 fails alone with `FAIL sky130_fd_sc_hd__xor9_1: the schematic of sky130_fd_sc_hd__xor9_1 has no .subckt sky130_fd_sc_hd__xor9_1`, and no other netlist is removed. With `make -k` the other cells are extracted too. |
| a corner with vdd = 0.0 | Refused before any worker runs, with `data/corners.toml:5: corner tt_025C_1v80 has vdd 0 V, which is not a positive finite supply`. A supply above the largest `nom_voltage` of the kit's own Liberty files (1.95 V for sky130_fd_sc_hd) is refused the same way, and 1.95 V is accepted. A bad entry of one corner does not stop another corner. |
| a worker whose results hold a value that is not finite | The worker fails and writes no results file, so nothing of a failed run is read as a result once the entry is mended. |
| one digit of a stored timing value changed (e-10 to e-09) | The entry's value no longer matches the SHA-256 on its second line, so it is refused (`its value does not match the digest on its content line`), simulated again and replaced. The worker prints it, and the report counts it. |
| a pin capacitance made negative in a results file | `ugli merge` and `ugli liberty` refuse a negative or non-finite capacitance, transition or leakage power, and a delay that is not finite, with the cell, the point and the value, for example `nothing was merged, because of impossible values (1): inv_1 pin A rise_f: -2.423e-15`, or for a table entry `inv_1 arc A fall_transition_s slew 0.5 ns load 0.01 pF: -4e-11`. A NaN reaches the JSON file as `null`, which is named the same way. A negative delay is allowed, because a slow input ramp into a fast, lightly loaded cell crosses the output's 50% point before the input's. |
| two `make corner` runs of one corner at once | Both finish, and every results file is whole, because no two writers share a temporary. |
| `make corner CELLS="inv_1 nand2_1"` after a nine-cell run | The run writes `build/lib/subset/ugli_sky130_fd_sc_hd__tt_025C_1v80__subset_inv_1-nand2_1.lib`, whose library carries the same name, with its own merged results and report. The nine-cell library, its results and its report are not touched. The report names the library beside it and the cells it holds. |
| a worker killed with SIGKILL during a cold run | The rerun simulates only the points that were not stored and writes the same library as a clean cold run. |
| a broken TOML line | The message gives the file, line and column, for example `data/corners.toml:5:7: garbled TOML, error while parsing value: could not determine value type`, and an entry error gives the file and line of its table. |
| a library that cannot be written | The message gives the operating system's reason, for example `cannot make folder build/lib for build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib: Not a directory` where `build/lib` is a file. |
| a kit Liberty that ends inside a group | Refused even where only its header is read, with the line where the open group starts (`kit Liberty F line N: group NAME is not closed by the end of the file`). |

## Cold and warm runs

`make cache-benchmark` times three cold runs of the CI sample (`make corner` at tt_025C_1v80 and then at ff_n40C_1v95), each from a fresh, empty cache in `build/benchmark/cache`, and three warm runs from the cache that the last cold run left. It prints each run, the medians and their ratio. It replaces the results, libraries and reports of both corners in `build/`, and CI does not run it.

At commit 15752b8 on an 8-core machine (`make cache-benchmark` with `make -j8`) the cold runs took 136.2, 130.4 and 134.0 s and the warm runs 1.6, 1.5 and 1.4 s. The medians are 134.0 s and 1.5 s, so a warm run took 1.10% of a cold one. Each cold run simulated 1,113 points at tt_025C_1v80 and 1,330 at ff_n40C_1v95, and each warm run loaded no circuit and read every point back. Much of a warm run is make finding the bench up to date, because `make tool` alone took 0.38 s on the same machine with nothing to build.
