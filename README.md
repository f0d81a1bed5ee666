# UGLI

UGLI is a regression bench for standard-cell models. It drives ngspice through the libngspice shared API, measures the state-dependent leakage and the pin capacitance of sky130_fd_sc_hd cells, and writes a Liberty library per corner that OpenSTA and Yosys read. Each run records a manifest of its inputs beside its results: the digests of the model files, netlists, deck templates and bench sources, the section, temperature and supply, the solver options and the ngspice version.

The library holds six cells (nand3_1, nor4_1, a2111oi_0, einvp_1, ebufn_2 and ebufn_8) and three support cells (inv_1, buf_1 and nand2_1), which Yosys needs to map a design. Every worker process owns one ngspice session and characterises one cell at one corner. The default corner is tt_025C_1v80, and the corner table is `data/corners.toml`.

## Getting started

You need the Debian packages below, the sky130A PDK under `$PDK_ROOT`, ngspice with libngspice, OpenSTA (`sta`) and the machine's `signoff` command.

```sh
apt-get install cmake g++ make pkg-config nlohmann-json3-dev libcli11-dev catch2 libtomlplusplus-dev libssl-dev
```

Two commands then do the rest. The first builds the bench, characterises the default corner and writes its Liberty and report. The second builds the bench and runs the unit tests with ctest.

```sh
make -j$(nproc) corner
make test
```

Another corner is chosen with `CORNER`, for example `make -j$(nproc) corner CORNER=ff_n40C_1v95`.

`bash .ci/run` is what CI runs. It installs the packages with apt-get (so it must run as root), runs both commands, reads every written library with OpenSTA, runs the sign-off and prints the list of unmet figures. It prints the time of each stage and the number of simulations, and it exits non-zero when any stage fails.

## libngspice

The bench links the machine's own build of ngspice in `/usr/local` (header `/usr/local/include/ngspice/sharedspice.h`). Only where that build is missing is Debian's `libngspice0-dev` used, and `.ci/run` installs it in that case alone.

## Sign-off

The project is judged by the machine's `signoff` command (`/usr/local/bin/signoff`), which the project does not install. Run it from the project's root after `make corner`.

```sh
signoff run signoff/ugli.toml
```

The configuration judges the tt_025C_1v80 library. The command simulates the written library again and applies the planted fault `tests/faults/leakage_unit.patch` to a copy of the project, which `make rewrite` rebuilds. A whole run takes about two minutes. Its last line is the verdict.

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed, and the library is signed off |
| `SIGNOFF OPEN` | every failure is listed on `signoff/pending`, and the library is not signed off |
| `SIGNOFF FAIL` | a failure is not on the pending list, and the command exits 1 |

`signoff/pending` is the list of figures not met yet, one row each.

## Outputs

| output | path |
|---|---|
| results of a corner | `build/results/<corner>.json`, merged from `build/results/<corner>/<cell>.json` |
| Liberty | `build/lib/ugli_sky130_fd_sc_hd__<corner>.lib` |
| report (leakage, capacitance, failed points, CPU time per simulation) | `build/reports/<corner>.md` |
| run folders, with the rendered deck of every failed point | `build/run/<corner>/<cell>/failed/` |
| simulation cache, one file per deck hash | `build/cache/` |
| sign-off report | `build/signoff/ugli/report.json` |

The cache is keyed on the rendered deck and the digests of every model file it includes, so you can keep it between runs.

## Committed samples

`lib/` and `reports/` hold the Liberty and the report of a committed run, so a clean clone has a baseline. They are generated files, and you must not edit them by hand. To renew them for a corner, run `make -j$(nproc) sample`, which runs `make corner` and copies the library into `lib/` and the report into `reports/`. The sign-off compares the committed library with the one just built and fails when a figure differs by more than 1% or 0.5 ps.
