"""Tests of the include order of the source rooms"""

import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "tools" / "include_order.py"

LAYOUT = """# Source layout

| Room | What it holds |
|---|---|
| `base` | errors |
| `logic` | cells |
| `main.cpp` | the command line |
"""


def run_script(*arguments):
    command = [str(SCRIPT), *map(str, arguments)]
    print("running", " ".join(command))
    run = subprocess.run(command, capture_output=True, text=True)
    print(f"exit status {run.returncode}\nstdout: {run.stdout.strip()}\nstderr: {run.stderr.strip()}")
    return run


def make_tree(root, files, layout=LAYOUT):
    """Write a source folder of the named files and a layout page beside it."""
    source = root / "src"
    source.mkdir()
    for name, text in files.items():
        (source / name).parent.mkdir(parents=True, exist_ok=True)
        (source / name).write_text(text)
    page = root / "source_layout.md"
    page.write_text(layout)
    return source, page


def sound_files():
    return {
        "base/error.h": "#pragma once\n#include <stdexcept>\n",
        "logic/cell.h": '#pragma once\n#include "base/error.h"\n',
        "logic/cell.cpp": '#include "logic/cell.h"\n\n#include <map>\n#include "base/error.h"  // InputError\n',
        "main.cpp": '#include "logic/cell.h"\n#include "base/error.h"\n',
    }


def check_tree(root, files, layout=LAYOUT):
    source, page = make_tree(root, files, layout)
    return run_script(source, "--layout", page)


def fails(run, message):
    assert run.returncode == 1
    assert message in run.stderr


def test_real_sources_pass():
    run = run_script()
    assert run.returncode == 0
    assert "include order holds" in run.stdout
    assert "rooms bottom up: base, logic, io, deck, cache, ngspice, kit, results, measure, liberty, report, main.cpp" \
        in run.stdout


def test_includes_of_the_own_room_and_the_room_below_pass(tmp_path):
    run = check_tree(tmp_path, sound_files())
    assert run.returncode == 0
    assert "include order holds: 4 files, 5 includes, 3 rooms" in run.stdout


def test_include_of_the_room_above_fails(tmp_path):
    files = sound_files()
    files["base/error.h"] = '#pragma once\n#include <stdexcept>\n#include "logic/cell.h"\n'
    run = check_tree(tmp_path, files)
    fails(run, "src/base/error.h:3: room base includes logic/cell.h of the higher room logic")
    assert "1 problem in 4 files with 6 includes" in run.stderr


def test_include_of_the_top_room_fails(tmp_path):
    files = sound_files()
    files["logic/cell.cpp"] += '#include "main.cpp"\n'
    fails(check_tree(tmp_path, files), "src/logic/cell.cpp:5: room logic includes main.cpp of no room")


def test_include_of_an_unknown_room_fails(tmp_path):
    files = sound_files()
    files["logic/cell.h"] += '#include "extra/table.h"\n'
    run = check_tree(tmp_path, files)
    fails(run, "src/logic/cell.h:3: room logic includes extra/table.h of the unknown room extra")


def test_include_without_a_room_fails(tmp_path):
    files = sound_files()
    files["main.cpp"] += '#include "cell.h"\n'
    fails(check_tree(tmp_path, files), "src/main.cpp:3: room main.cpp includes cell.h of no room")


def test_file_outside_every_room_fails(tmp_path):
    files = sound_files()
    files["extra/table.cpp"] = '#include "base/error.h"\n'
    files["other.cpp"] = "int other;\n"
    run = check_tree(tmp_path, files)
    fails(run, "src/extra/table.cpp: lies in extra, which the table of rooms does not list")
    fails(run, "src/other.cpp: lies in no room, which the table of rooms does not list")


def test_unparsed_include_line_fails(tmp_path):
    files = sound_files()
    files["logic/cell.cpp"] += "#include CELL_HEADER\n"
    fails(check_tree(tmp_path, files), "src/logic/cell.cpp:5: cannot parse the include line: #include CELL_HEADER")


def test_missing_folder_fails(tmp_path):
    page = tmp_path / "source_layout.md"
    page.write_text(LAYOUT)
    fails(run_script(tmp_path / "nosrc", "--layout", page), f"missing source folder {tmp_path / 'nosrc'}")


def test_empty_folder_fails(tmp_path):
    run = check_tree(tmp_path, {"README.md": "no sources\n"})
    fails(run, "holds no C or C++ file")


def test_missing_layout_page_fails(tmp_path):
    source, _ = make_tree(tmp_path, sound_files())
    fails(run_script(source, "--layout", tmp_path / "nolayout.md"), "cannot read the layout page")


def test_layout_without_a_table_of_rooms_fails(tmp_path):
    layout = "# Source layout\n\n| Folder | What it holds |\n|---|---|\n| `base` | errors |\n"
    fails(check_tree(tmp_path, sound_files(), layout), "has no table of rooms")


def test_garbled_room_name_fails(tmp_path):
    layout = LAYOUT.replace("| `logic` |", "| `logic cells` |")
    fails(check_tree(tmp_path, sound_files(), layout), "source_layout.md:6: garbled room name '`logic cells`'")


def test_room_listed_twice_fails(tmp_path):
    layout = LAYOUT.replace("| `main.cpp` |", "| `base` | errors again |\n| `main.cpp` |")
    fails(check_tree(tmp_path, sound_files(), layout), "source_layout.md:7: room base is listed again, first at line 5")


def test_top_room_other_than_main_fails(tmp_path):
    layout = LAYOUT.replace("| `main.cpp` | the command line |\n", "")
    fails(check_tree(tmp_path, sound_files(), layout), "source_layout.md:6: the top room is logic, not main.cpp")
