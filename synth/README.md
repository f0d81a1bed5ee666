# Yosys mapping check

Every Liberty file that the bench writes must be usable for synthesis. `synth/map.sh` maps a small design (`tests/cases/synth/map_design.v`, top module `ugli_map`) with each library you give it and fails the library on any Yosys warning or error. The design contains one instance of each function in the library: a 3-input NAND, a 4-input NOR, the a2111oi function, an inverter, a 2-input NAND, a buffer and the three three-state drivers.

## Running it

Give the script one or more Liberty files:

```
synth/map.sh build/lib/*.lib
synth/map.sh lib/*.lib
```

For each library the script prints the command it ran, the number of mapped cells of each type, the warnings and errors, and `PASS` or `FAIL` with the time taken. The last line counts the libraries that passed and failed. A library takes about half a second.

| exit status | meaning |
| --- | --- |
| 0 | every library passed |
| 1 | a library failed or was missing, or Yosys or a design file was not found |
| 2 | no library was given, or an option was wrong |

You can map another design with `--design FILE` (repeat it for several files) and `--top MODULE`.

## What is checked

`synth/map.tcl` reads the library once in full and once with `read_liberty -lib`, runs `synth -flatten` and `abc -liberty` on the design, and then applies these checks:

| check | fails when |
| --- | --- |
| library cells | Yosys cannot read a cell's function or three-state expression, it reads a different number of cells than the library's `cell` groups, or one of the nine design cells is missing |
| mapping | `hierarchy -check` or `check -assert` reports a problem, for example a pin name that the library does not have |
| internal gates | a Yosys internal cell (`$_NOT_`, `$_TBUF_` and so on) is left in the mapped design |
| foreign cells | a mapped cell is not one of the library's cells |
| cell use | one of the nine design cells is not used in the mapped design |
| messages | any line of the Yosys log or console contains "warning" or "error" in any case, with the file names left out |

The cell-use check matters because abc does not report a function it cannot use. When a cell's function is wrong, abc quietly builds the logic from the other cells, and the run fails only because the cell is unused.

The only line let through is `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`, and it must match the whole line. ABC prints it for every design without flip-flops, whatever the library contains, so it says nothing about the library.

## Three-state cells and the buffer

abc maps two-state logic only and skips three-state cells when it reads a library. A three-state description in Verilog (`assign z = enable ? a : 1'bz;`) is turned into a plain connection by `synth`, which drops the enable and prints only a warning. The design therefore instantiates `einvp_1`, `ebufn_2` and `ebufn_8` by name, and the checks confirm that their cells and pins exist in the library. abc never maps a plain connection either, so the buffer is placed by `insbuf` on the design's feed-through (`buf_x`) after mapping.

## Scratch folder

Each run gets its own short folder under `/tmp` as `TMPDIR`, which is removed afterwards. Yosys keeps a converted copy of each library in `TMPDIR`, named after the library's path, and reuses it while the copy is not older than the library. A library rewritten within the same second would then be mapped from the stale copy. abc can also hang when `TMPDIR` is long.

## Tests

The tests run the script on the committed library, on copies of it with faults, and on a stand-in for Yosys:

```
build/venv/bin/python -m pytest -v tests/synth
```
