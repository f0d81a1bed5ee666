# Yosys mapping check

Every Liberty file that the bench writes must be usable for synthesis. `synth/map.sh` maps a small design (`tests/cases/synth/map_design.v`, top module `ugli_map`) with each library you give it and fails the library on any Yosys warning or error. The design contains one instance of each function in the library: a 3-input NAND, a 4-input NOR, the a2111oi function, an inverter, a 2-input NAND, a buffer and the three three-state drivers. It also holds the four chains of cells that the checker times as paths (see [Timed paths](#timed-paths)).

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

With `--netlist DIR` the script also writes the mapped gate netlist of each library that passes to `DIR/<library name>.v` (Yosys `write_verilog -noattr`), for example `build/paths/ugli_sky130_fd_sc_hd__tt_025C_1v80.v`, and prints its name on a `netlist:` line. The old netlist of a library is removed before the library is mapped, so a library that fails leaves none. Two libraries with the same file name in one run would write the same netlist, so the second one fails.

```
synth/map.sh --netlist build/paths build/lib/ugli_sky130_fd_sc_hd__tt_025C_1v80.lib
```

## What is checked

`synth/map.tcl` reads the library once in full and once with `read_liberty -lib`, runs `synth -flatten` and `abc -liberty` on the design, and then applies these checks:

| check | fails when |
| --- | --- |
| library cells | Yosys cannot read a cell's function or three-state expression, it reads a different number of cells than the library's `cell` groups, or one of the nine design cells is missing |
| mapping | `hierarchy -check` or `check -assert` reports a problem, for example a pin name that the library does not have |
| internal gates | a Yosys internal cell (`$_NOT_`, `$_TBUF_` and so on) is left in the mapped design |
| foreign cells | a mapped cell is not one of the library's cells |
| cell use | one of the nine design cells is not used in the mapped design; a two-state cell counts only where abc or insbuf placed it |
| messages | any line of the Yosys log or console contains "warning" or "error" in any case, with the file names left out |

The cell-use check matters because abc does not report a function it cannot use. When a cell's function is wrong, abc quietly builds the logic from the other cells, and the run fails only because the cell is unused. The timed paths instantiate two-state cells by name as well, and such an instance says nothing about abc's reading of the function, so for those cells only the instances with Yosys' own names (`$abc$...`, `$auto$insbuf...`) count. The printed count of mapped cells holds every instance.

The only line let through is `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`, and it must match the whole line. ABC prints it for every design without flip-flops, whatever the library contains, so it says nothing about the library.

## Three-state cells and the buffer

abc maps two-state logic only and skips three-state cells when it reads a library. A three-state description in Verilog (`assign z = enable ? a : 1'bz;`) is turned into a plain connection by `synth`, which drops the enable and prints only a warning. The design therefore instantiates `einvp_1`, `ebufn_2` and `ebufn_8` by name, and the checks confirm that their cells and pins exist in the library. abc never maps a plain connection either, so the buffer is placed by `insbuf` on the design's feed-through (`buf_x`) after mapping.

## Timed paths

The chains `chain_a` to `chain_d` and the bus chain `bus_1` to `bus_4` of the design are the paths that `check/ugli-check paths` times with OpenSTA and ngspice ([check/README.md](../check/README.md#timed-paths)). Their cells are instantiated by name, so the instance names in `tests/cases/paths/paths.toml` stay fixed whatever abc does with the rest. Each chain starts at an input port of its own (`start_a` to `start_e`) and ends at an output port (`chain_a_y` to `chain_d_y`, `bus_y`), and every side input of a chain cell is a primary input. Every net of a chain, the last included, also drives logic that abc maps (the outputs `tap_a` to `tap_e`), so each stage sees a real load. The port paths `port_fast` and `port_slow` time the instance `einvp` alone, from the port `a` to the port `einvp_z`, which no cell loads.

| chain | cells | three-state data arc |
| --- | --- | --- |
| chain_a | inv_1, nand2_1, nor4_1 (D), a2111oi_0 (D1) | none |
| chain_b | nand3_1 (C), buf_1, nor4_1 (A), inv_1, nand2_1 (B) | none |
| chain_c | inv_1, einvp_1, nand2_1, ebufn_2, inv_1 | einvp_1 and ebufn_2, A to Z |
| chain_d | buf_1, ebufn_8, nand3_1 (B), a2111oi_0 (A1) | ebufn_8, A to Z |
| bus | inv_1, buf_1, einvp_1, inv_1, with ebufn_2 and ebufn_8 disabled on the bus | einvp_1, A to Z |

### Three-state bus

On the bus net `bus_z`, einvp_1 drives and ebufn_2 and ebufn_8 sit with TE_B on `enable`, which every path holds high, and with A on the port `quiet`. Yosys' `check` refuses a net with more than one driver, so in the design each disabled driver's Z drives a wire of its own whose `ugli_bus` attribute names the bus (`bus_off2_z` and `bus_off8_z`, marked `keep`). After all checks, and before the netlist is written, `map.tcl` connects the Z of each such driver to the named bus. It first requires that the wire has exactly one driver, a Z pin, that the named bus has exactly one driver, also a Z pin, that every driver is a three-state cell of the design, and that nothing reads the wire. A wire that breaks one of these rules fails the run, which a test shows with an inv_1 in place of the disabled ebufn_2.

## Scratch folder

Each run gets its own short folder under `/tmp` as `TMPDIR`, which is removed afterwards. Yosys keeps a converted copy of each library in `TMPDIR`, named after the library's path, and reuses it while the copy is not older than the library. A library rewritten within the same second would then be mapped from the stale copy. abc can also hang when `TMPDIR` is long.

## Tests

The tests run the script on the committed library, on copies of it with faults, and on a stand-in for Yosys. For `--netlist` they check that the committed library's netlist holds the chains and no attribute, that both disabled drivers sit on `bus_z`, that a failing library leaves no netlist behind (an old one included), that a second library of the same file name fails, and that a Yosys run that writes no netlist fails.

```
build/venv/bin/python -m pytest -v tests/synth
```
