# Source layout

The bench's sources under `src/` are placed in rooms, one folder each, stacked from the bottom up. A file may include a header of its own room or of a room below it, never one above, so no two rooms include each other. The first folder of a file's path names its room, and `src/main.cpp` is the top room.

## Rooms

The rows are the rooms from the bottom up. `tools/include_order.py` reads the order from this table, so the order is written nowhere else.

| Room | What it holds |
|---|---|
| `base` | The input error type, the project and PDK roots, portable paths and the places that messages give for input lines |
| `logic` | The cell type, the evaluation of Liberty functions, input vectors and when strings |
| `io` | Output files written through a temporary name |
| `deck` | Deck templates, the decks folder and the number format of a deck |
| `cache` | SHA-256, the digests of model files, cache keys and the result store |
| `ngspice` | The session on libngspice |
| `kit` | The catalogue of kits, corners and cells, the readers of the kit's netlist, LEF, Liberty header and index lists, and the grid refinement of the index lists with its table lookup and its files |
| `results` | The results of a corner and its manifest, their JSON form, their value checks and the manifest's comparison with the corner asked for |
| `measure` | The leakage, capacitance, timing and device benches, the leakage split, the stack studies and the making of a manifest |
| `liberty` | The Liberty writer |
| `report` | The corner and stack reports |
| `main.cpp` | The command line |

A new file goes into the lowest room from which it can include every header it needs. The grid refinement, for example, sits in `kit` and is handed the timing bench's simulation by the command line, so a change to it misses no stored point. A new room is given a row of its own at its place in the table. The sources under `src/deck`, `src/ngspice`, `src/results` and `src/measure` make up the measurement digest that keys the cache, so a change to a file in one of those rooms misses the stored points.

## Checking the order

You run the check from the project root.

```sh
tools/include_order.py
```

It reads every `#include "..."` line of the C and C++ files under `src/` and prints each include that runs to a higher room or to a room that is not in the table, with the file, the line and both rooms. It then exits with status 1. A missing or empty source folder, a page without the table of rooms, a file outside every room and an include line that it cannot parse fail the same way. `tools/include_order.py SOURCE_FOLDER` checks another tree, and `--layout` names another page. Its tests are in `tests/tools/test_include_order.py`.
