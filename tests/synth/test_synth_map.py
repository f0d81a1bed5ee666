"""Yosys mapping tests"""

import os
import re
import shutil

import pytest

from synth_support import (
    CASES,
    COMBINATIONAL,
    COMMITTED,
    committed_text,
    drop_cell,
    drop_leakage,
    run_map,
)

DESIGN_CELLS = [
    "sky130_fd_sc_hd__nand3_1",
    "sky130_fd_sc_hd__nor4_1",
    "sky130_fd_sc_hd__a2111oi_0",
    "sky130_fd_sc_hd__einvp_1",
    "sky130_fd_sc_hd__ebufn_2",
    "sky130_fd_sc_hd__ebufn_8",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__nand2_1",
]


def write_library(folder, name, text):
    path = folder / name
    path.write_text(text)
    print(f"wrote {path} ({len(text.splitlines())} lines)")
    return path


def assert_pass(result, liberty):
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS {liberty} in " in result.stdout
    assert "warnings and errors: none" in result.stdout
    for cell in DESIGN_CELLS:
        assert re.search(rf"^  {cell} [1-9][0-9]*$", result.stdout, re.MULTILINE), f"{cell} not mapped"


def assert_fail(result, liberty, message):
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"FAIL {liberty}" in result.stdout
    assert message in result.stdout, result.stdout


# Libraries that pass


def test_committed_library_passes():
    result = run_map(COMMITTED)
    assert_pass(result, COMMITTED)
    assert "map: 1 passed, 0 failed" in result.stdout


def test_combinational_line_alone_passes():
    result = run_map(COMMITTED)
    assert_pass(result, COMMITTED)
    assert re.search(r"^allowed: [1-9][0-9]* line\(s\) '" + re.escape(COMBINATIONAL) + "'$", result.stdout, re.MULTILINE)


def test_library_without_leakage_passes(tmp_path):
    text = drop_leakage(committed_text())
    assert "leakage_power ()" not in text and "cell_leakage_power" not in text
    liberty = write_library(tmp_path, "noleak.lib", text)
    assert_pass(run_map(liberty), liberty)


def test_warning_names_in_the_path_do_not_fail(tmp_path):
    folder = tmp_path / "warning_error"
    folder.mkdir()
    liberty = write_library(folder, "error.lib", committed_text())
    assert_pass(run_map(liberty), liberty)


# Libraries that fail


def test_library_without_inverter_fails(tmp_path):
    text = drop_cell(committed_text(), "sky130_fd_sc_hd__inv_1")
    assert 'cell ("sky130_fd_sc_hd__inv_1")' not in text
    liberty = write_library(tmp_path, "noinv.lib", text)
    assert_fail(run_map(liberty), liberty, "has no cell sky130_fd_sc_hd__inv_1, which the design needs")


def test_wrong_function_fails(tmp_path):
    # Without its D1 term a2111oi_0 no longer matches the design, so abc builds the logic from other cells
    right = 'function : "(!((((A1&A2)|B1)|C1)|D1))";'
    text = committed_text()
    assert text.count(right) == 1
    liberty = write_library(tmp_path, "a2111oi.lib", text.replace(right, 'function : "(!(((A1&A2)|B1)|C1))";'))
    result = run_map(liberty)

    # The timed paths' two a2111oi_0 instances are placed by name, and abc places none
    assert_fail(result, liberty, "the mapped design does not use sky130_fd_sc_hd__a2111oi_0")
    assert re.search(r"^  sky130_fd_sc_hd__a2111oi_0 2$", result.stdout, re.MULTILINE)


def test_three_state_function_with_unknown_pin_fails(tmp_path):
    text = committed_text()
    start = text.index('    cell ("sky130_fd_sc_hd__einvp_1")')
    right = 'function : "(!A)";'
    at = text.index(right, start)
    liberty = write_library(tmp_path, "einvp.lib", text[:at] + 'function : "(!Q)";' + text[at + len(right) :])
    assert_fail(run_map(liberty), liberty, "Can't resolve wire name Q in sky130_fd_sc_hd__einvp_1.")


def test_duplicate_cell_fails(tmp_path):
    text = committed_text()
    start = text.index('    cell ("sky130_fd_sc_hd__inv_1")')
    end = text.index('    cell ("sky130_fd_sc_hd__buf_1")')
    liberty = write_library(tmp_path, "twice.lib", text[:end] + text[start:end] + text[end:])
    assert_fail(run_map(liberty), liberty, "ERROR: Re-definition of cell/module sky130_fd_sc_hd__inv_1!")


@pytest.mark.parametrize(
    "garble, message",
    [
        ("junk", "Syntax error in liberty file on line"),
        ("truncated", "Syntax error in liberty file on line"),
        ("empty", "No entries found in liberty file"),
        ("cellless", "has no cell group"),
    ],
)
def test_garbled_library_fails(tmp_path, garble, message):
    text = committed_text()
    if garble == "junk":
        text = text.replace("    nom_voltage : 1.8;\n", "    nom_voltage : 1.8;\n    nom_voltage 1.8\n", 1)
    elif garble == "truncated":
        text = text[: text.index('    cell ("sky130_fd_sc_hd__inv_1")') + 60]
    elif garble == "empty":
        text = ""
    else:
        text = 'library ("nokit_tt") {\n    time_unit : "1ns";\n}\n'
    liberty = write_library(tmp_path, f"{garble}.lib", text)
    assert_fail(run_map(liberty), liberty, message)


def test_missing_library_fails(tmp_path):
    missing = tmp_path / "nokit_tt.lib"
    result = run_map(COMMITTED, missing)
    assert_fail(result, missing, "no such file")
    assert f"PASS {COMMITTED}" in result.stdout
    assert "map: 1 passed, 1 failed" in result.stdout


def test_no_library_fails():
    result = run_map()
    assert result.returncode == 2
    assert "map: no Liberty file given" in result.stdout


def test_missing_design_fails(tmp_path):
    result = run_map("--design", tmp_path / "nokit.v", COMMITTED)
    assert result.returncode == 1
    assert "does not exist" in result.stdout


def test_missing_yosys_fails(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("bash", "dirname"):
        (folder / tool).symlink_to(shutil.which(tool))
    result = run_map(COMMITTED, env=dict(os.environ, PATH=str(folder)))
    assert result.returncode == 1
    assert "map: yosys is not on PATH" in result.stdout


def test_yosys_warning_fails():
    result = run_map("--design", CASES / "map_design.v", "--design", CASES / "implicit_net.v", COMMITTED)
    assert_fail(result, COMMITTED, "Warning: Identifier `\\inverted' is implicitly declared.")
    verdict = next(line for line in result.stdout.splitlines() if line.startswith("FAIL"))
    assert verdict.endswith("2 warning or error line(s)"), verdict



def test_three_state_description_fails():
    designs = ["--design", CASES / "map_design.v", "--design", CASES / "tbuf_top.v", "--top", "tbuf_top"]
    result = run_map(*designs, COMMITTED)
    assert_fail(result, COMMITTED, "Warning: Yosys has only limited support for tri-state logic at the moment.")
    verdict = next(line for line in result.stdout.splitlines() if line.startswith("FAIL"))
    assert verdict.endswith("2 warning or error line(s)"), verdict


# Filter on a stand-in for Yosys


def stand_in(tmp_path, lines):
    folder = tmp_path / "bin"
    folder.mkdir()
    canned = tmp_path / "canned.log"
    canned.write_text("\n".join(lines + ["map.tcl: every check passed"]) + "\n")
    yosys = folder / "yosys"
    yosys.write_text(
        "#!/bin/sh\n"
        'if [ "$1" = -V ]; then echo "Yosys stand-in"; exit 0; fi\n'
        f'if [ "$1" = -l ]; then cp "{canned}" "$2"; fi\n'
        f'cat "{canned}"\n'
    )
    yosys.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


def test_stand_in_combinational_line_passes(tmp_path):
    env = stand_in(tmp_path, [COMBINATIONAL])
    result = run_map(COMMITTED, env=env)
    assert result.returncode == 0, result.stdout
    assert "warnings and errors: none" in result.stdout


def test_stand_in_other_abc_warning_fails(tmp_path):
    other = "ABC: Warning: The network is combinational (run fraig)."
    env = stand_in(tmp_path, [COMBINATIONAL, other])
    assert_fail(run_map(COMMITTED, env=env), COMMITTED, "  " + other)



# Gate netlist for the timed paths

CHAINS = ["chain_a1", "chain_a4", "chain_b1", "chain_b5", "chain_c2", "chain_c4", "chain_d2", "chain_d4", "bus_1", "bus_4"]


def test_netlist_is_written(tmp_path):
    folder = tmp_path / "netlists"
    result = run_map("--netlist", folder, COMMITTED)
    assert_pass(result, COMMITTED)
    netlist = folder / "ugli_sky130_fd_sc_hd__tt_025C_1v80.v"
    assert f"netlist: {netlist}" in result.stdout
    text = netlist.read_text()
    print(f"read {netlist} ({len(text.splitlines())} lines)")
    assert "module ugli_map(" in text
    assert "(*" not in text, "write_verilog -noattr leaves no attribute"
    assert "assign" not in text
    for name in CHAINS:
        assert re.search(rf"^  sky130_fd_sc_hd__\w+ {name} \($", text, re.MULTILINE), f"{name} is not in the netlist"


def test_disabled_drivers_are_joined_to_their_bus(tmp_path):
    folder = tmp_path / "netlists"
    result = run_map("--netlist", folder, COMMITTED)
    assert_pass(result, COMMITTED)
    text = (folder / "ugli_sky130_fd_sc_hd__tt_025C_1v80.v").read_text()
    for name in ("bus_3", "bus_off2", "bus_off8"):
        block = re.search(rf"^  sky130_fd_sc_hd__\w+ {name} \((.*?)\);$", text, re.MULTILINE | re.DOTALL)
        assert block, f"{name} is not in the netlist"
        assert ".Z(bus_z)" in block.group(1), f"Z of {name} is not on bus_z"
    assert "bus_off2_z" not in text and "bus_off8_z" not in text


def test_two_state_driver_on_a_bus_fails(tmp_path):
    disabled = "sky130_fd_sc_hd__ebufn_2 bus_off2 (.A(quiet), .TE_B(enable), .Z(bus_off2_z));"
    text = (CASES / "map_design.v").read_text()
    assert disabled in text
    design = tmp_path / "two_state_bus.v"
    design.write_text(text.replace(disabled, "sky130_fd_sc_hd__inv_1 bus_off2 (.A(quiet), .Y(bus_off2_z));"))
    print(f"wrote {design}, with an inv_1 on the wire that names bus_z")
    result = run_map("--design", design, "--netlist", tmp_path / "netlists", COMMITTED)
    assert_fail(result, COMMITTED, "ERROR: Assertion failed: selection contains 0 elements instead of the asserted 1: w:bus_off2_z %ci1:+[Z] w:bus_off2_z %d")
    assert not (tmp_path / "netlists" / "ugli_sky130_fd_sc_hd__tt_025C_1v80.v").exists()


def test_failed_library_leaves_no_netlist(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    stale = folder / "noinv.v"
    stale.write_text("module stale;\nendmodule\n")
    liberty = write_library(tmp_path, "noinv.lib", drop_cell(committed_text(), "sky130_fd_sc_hd__inv_1"))
    assert_fail(run_map("--netlist", folder, liberty), liberty, "which the design needs")
    assert not stale.exists()
    assert not list(folder.iterdir())


def test_netlist_name_written_twice_fails(tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    copy = write_library(other, COMMITTED.name, committed_text())
    result = run_map("--netlist", tmp_path / "netlists", COMMITTED, copy)
    assert f"PASS {COMMITTED}" in result.stdout
    assert_fail(result, copy, f"was written for {COMMITTED} in this run")
    assert "map: 1 passed, 1 failed" in result.stdout


def test_netlist_option_without_folder_fails():
    result = run_map("--netlist")
    assert result.returncode == 2
    assert "usage: synth/map.sh" in result.stdout


def test_stand_in_without_netlist_fails(tmp_path):
    env = stand_in(tmp_path, [COMBINATIONAL])
    result = run_map("--netlist", tmp_path / "netlists", COMMITTED, env=env)
    assert_fail(result, COMMITTED, "yosys wrote no netlist")
