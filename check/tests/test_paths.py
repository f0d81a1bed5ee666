# Timed path tests

import json
import os
import shutil
import subprocess
import sys

import pytest

from ugli_check import cli
from ugli_check import interpolate
from ugli_check import library
from ugli_check import paths

from conftest import CASES, CHECK, PROJECT

PS = 1e-12
FF = 1e-15
PATHS = PROJECT / "tests" / "cases" / "paths"
COMMITTED = PROJECT / "lib" / "ugli_sky130_fd_sc_hd__tt_025C_1v80.lib"
MAPPED_NAME = "ugli_sky130_fd_sc_hd__tt_025C_1v80.v"
PREFIX = "sky130_fd_sc_hd__"
# The stage figures are printed to 1e-6 ps and 1e-6 fF, so the hand sum of a path's table lookups
# must meet OpenSTA's path delay far closer than this
HAND_TOLERANCE = 0.01 * PS
TOP_KEYS = ["command", "corner", "library", "netlist", "passed", "paths"]
RECORD_KEYS = ["name", "start", "end", "input_edge", "output_edge", "cells", "slew_ps", "sta_ps", "ngspice_ps", "relative", "passed", "listed_miss"]
OPPOSITE = {"rise": "fall", "fall": "rise"}


@pytest.fixture(scope="module")
def committed():
    print(f"read {COMMITTED}", flush=True)
    return library.load(COMMITTED)


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """The test design mapped with the committed library by synth/map.sh --netlist."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    folder = tmp_path_factory.mktemp("mapped")
    command = [str(PROJECT / "synth" / "map.sh"), "--netlist", str(folder), str(COMMITTED)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout.splitlines()[-1] if result.stdout else result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / MAPPED_NAME


def spec(name="chain_a"):
    return next(item for item in paths.read_list(PATHS / "paths.toml") if item.name == name)


def run_paths(capsys, tmp_path, listing, netlist, extracted=None):
    code = cli.main(["paths", "--lib", str(COMMITTED), "--netlist", str(netlist), "--extracted", str(extracted or CASES / "extracted"),
                     "--paths", str(listing), "--out", str(tmp_path / "paths.md"), "--json", str(tmp_path / "paths.json"), "--work", str(tmp_path / "run")])
    lines = capsys.readouterr().out.splitlines()
    for line in lines:
        print(line)
    return code, lines, json.loads((tmp_path / "paths.json").read_text())


# Bound

@pytest.mark.parametrize("ratio, passed", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_bound(ratio, passed):
    ngspice = 412.5 * PS
    record = paths.Record(spec(), "rise", "rise", sta=ngspice * ratio, ngspice=ngspice)
    line = paths.record_line(record)
    print(line)
    assert record.passed is passed
    assert record.relative == pytest.approx(ratio - 1)
    assert line.startswith("pass path chain_a rise" if passed else "FAIL path chain_a rise")


def test_record_with_a_problem_fails_inside_the_bound():
    record = paths.Record(spec(), "fall", "fall", sta=400 * PS, ngspice=401 * PS, problems=["ngspice: the transient did not finish"])
    assert not record.passed
    assert paths.record_line(record).startswith("FAIL path chain_a fall")


def test_missing_figure_fails():
    assert not paths.Record(spec(), "rise", "rise", sta=400 * PS).passed
    assert not paths.Record(spec(), "rise", "rise", ngspice=400 * PS).passed


@pytest.mark.parametrize("order", [(0.03, -0.05), (-0.05, 0.03)])
def test_worst_record_in_both_orders(order):
    records = [paths.Record(spec(), edge, edge, sta=(1 + relative) * 300 * PS, ngspice=300 * PS) for edge, relative in zip(("rise", "fall"), order)]
    chosen = paths.worst(records)
    assert chosen.relative == pytest.approx(-0.05)


# OpenSTA output

def judged(name):
    sta = paths.parse_sta((PATHS / name).read_text())
    records = {}
    for item in paths.read_list(PATHS / "paths.toml"):
        for edge in paths.EDGES:
            record = paths.Record(item, edge)
            paths.judge_sta(record, sta)
            records[(item.name, edge)] = record
            print(f"{name}: {item.name} {edge}: {record.sta} {record.problems}")
    print(f"{name}: outside the sections {sta.problems}")
    return sta, records


def assert_others_clean(records, failed):
    for key, record in records.items():
        if key != failed:
            assert not record.problems, key
            assert record.sta is not None


def test_saved_output_parses():
    sta, records = judged("sta_output.txt")
    assert not sta.problems
    assert_others_clean(records, None)
    assert records[("chain_a", "rise")].sta == pytest.approx(461.078453 * PS)
    assert len(sta.sections[("chain_c", "fall")].stages) == 5


def test_missing_path_section_fails():
    sta, records = judged("sta_missing_path.txt")
    assert records[("chain_b", "fall")].problems == ["OpenSTA printed no section for this path and edge"]
    assert records[("chain_b", "fall")].sta is None
    assert_others_clean(records, ("chain_b", "fall"))


def test_missing_stage_fails():
    sta, records = judged("sta_missing_stage.txt")
    problems = records[("chain_c", "rise")].problems
    assert any("are not the listed instances" in problem and "(missing chain_c2)" in problem for problem in problems)
    assert any("stage delays sum to" in problem for problem in problems)
    assert not records[("chain_c", "rise")].passed
    assert_others_clean(records, ("chain_c", "rise"))


def test_unparsed_line_fails():
    sta, records = judged("sta_unparsed.txt")
    problems = records[("chain_a", "fall")].problems
    assert any("is not parsed" in problem for problem in problems)
    assert any("(missing chain_a2)" in problem for problem in problems)
    assert_others_clean(records, ("chain_a", "fall"))


def test_warning_line_fails():
    sta, records = judged("sta_warning.txt")
    assert len(sta.problems) == 1
    assert sta.problems[0].startswith("OpenSTA printed 'Warning 198:")


def test_warning_fails_the_command(tmp_path, capsys, monkeypatch):
    # A stand-in for OpenSTA prints the saved output with its warning; no cell netlist is given, so nothing simulates
    folder = tmp_path / "bin"
    folder.mkdir()
    sta = folder / "sta"
    sta.write_text(f"#!/bin/sh\ncat '{PATHS / 'sta_warning.txt'}'\n")
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    code, lines, document = run_paths(capsys, tmp_path, PATHS / "small.toml", PATHS / "small.v", tmp_path / "noextracted")
    assert code == 1
    assert any(line.startswith("FAIL sta: OpenSTA printed 'Warning 198:") for line in lines)
    assert document["passed"] is False


@pytest.mark.parametrize("offset_ps, passed", [(0.000039, True), (0.000041, False), (-0.000039, True), (-0.000041, False)])
def test_stage_sum_against_path_delay(offset_ps, passed):
    # chain_a rise has four stages, so the sum may differ from the path delay by 4e-5 ps of rounding
    text = (PATHS / "sta_output.txt").read_text()
    total = 44.282994 + 71.972164 + 55.665538 + 289.157753
    line = "path chain_a rise start_a chain_a_y rise delay 461.078453 ps"
    assert line in text
    sta = paths.parse_sta(text.replace(line, f"path chain_a rise start_a chain_a_y rise delay {total + offset_ps:.6f} ps"))
    record = paths.Record(spec(), "rise")
    paths.judge_sta(record, sta)
    print(record.problems)
    assert (not record.problems) is passed


def test_empty_output_fails():
    sta = paths.parse_sta("")
    assert "OpenSTA printed no design line, so the netlist was not linked" in sta.problems
    assert "OpenSTA's output ends before 'ugli-paths done'" in sta.problems


# Hand check

def test_path_delay_is_the_sum_of_table_lookups(committed, mapped, tmp_path):
    item = spec("chain_c")
    design = paths.read_verilog(mapped)
    paths.check_path(item, committed, design)
    assert not item.problems
    sta = paths.run_sta(COMMITTED, design, [item], tmp_path)
    assert not sta.problems
    for edge in paths.EDGES:
        section = sta.sections[("chain_c", edge)]
        hand = swapped = 0.0
        for stage in section.stages:
            cell = committed.cells[stage.cell.removeprefix(PREFIX)]
            pin = cell.pins[stage.output]
            group = next(timing for timing in pin.timing if timing.related == stage.pin)
            table = group.tables[f"cell_{stage.output_edge}"]
            other = group.tables[f"cell_{OPPOSITE[stage.output_edge]}"]
            value = interpolate.bilinear(table.slews, table.loads, table.values, stage.slew, stage.load)
            hand += value
            swapped += interpolate.bilinear(other.slews, other.loads, other.values, stage.slew, stage.load)
            print(f"chain_c {edge} {stage.instance} {stage.cell} {stage.pin} {stage.edge} to {stage.output} {stage.output_edge}:"
                  f" slew {stage.slew / PS:.4f} ps, load {stage.load / FF:.4f} fF, cell_{stage.output_edge} {value / PS:.6f} ps, OpenSTA {stage.delay / PS:.6f} ps")

            # The load is the fanout's input capacitance of the output's edge, plus a three-state output's own
            attribute = f"{stage.output_edge}_capacitance"
            net = design.instances[stage.instance].pins[stage.output]
            load = sum(committed.cells[instance.cell.removeprefix(PREFIX)].pins[name].capacitance[attribute] for instance, name in paths.loads(committed, design, net))
            if pin.three_state:
                load += pin.capacitance[attribute]
            # OpenSTA keeps each capacitance as a single-precision float and prints the sum to 1e-9 pF, so a
            # correct load lies within half that step plus one float rounding per term, far inside the gap
            # between rise and fall capacitance of the pins where the two differ
            terms = len(paths.loads(committed, design, net)) + (1 if pin.three_state else 0)
            rounding = 0.5e-9 * 1e-12 + terms * 2.0 ** -24 * load * committed.capacitance_unit
            assert stage.load == pytest.approx(load * committed.capacitance_unit, abs=rounding)
        print(f"chain_c {edge}: OpenSTA {section.delay / PS:.6f} ps, hand sum {hand / PS:.6f} ps, with rise and fall swapped {swapped / PS:.6f} ps")
        assert abs(hand - section.delay) <= HAND_TOLERANCE
        assert abs(swapped - section.delay) > 100 * HAND_TOLERANCE


# Listed misses

def figured(name, edge, sta_ps, ngspice_ps, problems=()):
    return paths.Record(spec(name), edge, sta=sta_ps * PS, ngspice=ngspice_ps * PS, problems=list(problems))


def test_listed_edge_outside_the_bound_is_a_miss():
    records = [figured("bus_high", "rise", 635.3, 498.75), figured("bus_high", "fall", 499.0, 515.25), figured("bus_low", "rise", 635.3, 741.29)]
    problems = paths.judge_listing(records, {"miss:path/bus_high/rise", "miss:path/bus_low/rise"})
    for record in records:
        print(paths.record_line(record))
    assert problems == []
    assert [record.missed for record in records] == [True, False, True]
    assert paths.record_line(records[0]).startswith("miss path bus_high rise")
    assert paths.record_line(records[1]).startswith("pass path bus_high fall")


def test_listed_edge_that_passes_fails():
    records = [figured("bus_high", "fall", 499.0, 515.25)]
    problems = paths.judge_listing(records, {"miss:path/bus_high/fall"})
    print(problems)
    assert problems == ["miss:path/bus_high/fall passes (-3.15%), so its pending row must be dropped"]


def test_listed_row_of_no_path_edge_fails():
    problems = paths.judge_listing([figured("bus_high", "rise", 635.3, 498.75)], {"miss:path/bus_middle/rise"})
    assert problems == ["the pending row miss:path/bus_middle/rise names no path edge of the list"]


def test_listed_edge_whose_run_failed_is_not_a_miss():
    record = paths.Record(spec("bus_high"), "rise", sta=635.3 * PS, problems=["ngspice: the rise transient did not finish"])
    assert paths.judge_listing([record], {"miss:path/bus_high/rise"}) == []
    print(paths.record_line(record))
    assert not record.missed
    assert paths.record_line(record).startswith("FAIL path bus_high rise")


def test_listing_reads_only_path_misses(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("brief:ring  not built\nmiss:path/bus_high/rise  a figure\nmiss:r10-cold-start  another\n")
    assert paths.listed_misses(listing) == {"miss:path/bus_high/rise"}
    with pytest.raises(paths.InputError, match="is missing"):
        paths.listed_misses(tmp_path / "nokit")


# Path list

def test_committed_list_is_clean(committed, mapped):
    design = paths.read_verilog(mapped)
    specs = paths.read_list(PATHS / "paths.toml")
    assert len(specs) >= 3
    for item in specs:
        paths.check_path(item, committed, design)
        print(f"{item.name}: {item.cells} {item.output_edges} {item.problems}")
        assert not item.problems
        if item.kind == "chain":
            assert len(item.cells) >= paths.MINIMUM_CELLS
        else:
            assert item.cells == ["einvp_1"]
    assert any(cell in ("einvp_1", "ebufn_2", "ebufn_8") for item in specs for cell in item.cells)
    assert sorted(round(item.slew * 1e12, 3) for item in specs if item.kind == "port") == [10.0, 282.311]


@pytest.mark.parametrize("factor, passed", [(1 + 0.9e-6, True), (1 + 1.1e-6, False)])
def test_slew_must_be_an_index_slew(committed, mapped, factor, passed):
    item = spec("chain_a")
    item.slew *= factor
    paths.check_path(item, committed, paths.read_verilog(mapped))
    print(item.problems)
    assert (not item.problems) is passed


def test_missing_list_fails():
    with pytest.raises(paths.ListError, match="is missing"):
        paths.read_list(PATHS / "nokit.toml")


def test_garbled_list_fails():
    with pytest.raises(paths.ListError, match="does not parse"):
        paths.read_list(PATHS / "garbled.toml")


def test_garbled_list_fails_the_command(tmp_path, capsys):
    code, lines, document = run_paths(capsys, tmp_path, PATHS / "garbled.toml", PATHS / "small.v")
    assert code == 1
    assert any(line.startswith("FAIL input: path list") and "does not parse" in line for line in lines)
    assert list(document) == TOP_KEYS
    assert document["passed"] is False and document["paths"] == []


def test_three_cells_fail(committed, mapped):
    (item,) = paths.read_list(PATHS / "three_cells.toml")
    paths.check_path(item, committed, paths.read_verilog(mapped))
    print(item.problems)
    assert "it lists 3 cells, fewer than 4" in item.problems


def test_port_path_of_two_cells_fails(committed, mapped):
    (item,) = paths.read_list(PATHS / "port_two_cells.toml")
    paths.check_path(item, committed, paths.read_verilog(mapped))
    print(item.problems)
    assert "it is a port path of 2 cells, not one" in item.problems


def test_loaded_port_path_fails(committed, mapped):
    (item,) = paths.read_list(PATHS / "port_loaded.toml")
    paths.check_path(item, committed, paths.read_verilog(mapped))
    print(item.problems)
    assert len(item.problems) == 1
    assert item.problems[0].startswith("net chain_a_y of the port path drives ") and item.problems[0].endswith("so its end is not unloaded")


def test_loaded_port_path_passes_as_a_chain_of_one_but_for_its_length(committed, mapped):
    (item,) = paths.read_list(PATHS / "port_loaded.toml")
    item.kind = "chain"
    paths.check_path(item, committed, paths.read_verilog(mapped))
    print(item.problems)
    assert item.problems == []


def test_unknown_path_kind_fails():
    with pytest.raises(paths.ListError, match="kind 'wire' is not one of chain, port"):
        paths.read_list(PATHS / "port_kind_garbled.toml")


def test_path_kind_of_the_wrong_type_fails(tmp_path):
    listing = tmp_path / "kind.toml"
    listing.write_text((PATHS / "port_kind_garbled.toml").read_text().replace('kind = "wire"', "kind = 1"))
    with pytest.raises(paths.ListError, match="kind has the wrong type"):
        paths.read_list(listing)


def test_side_input_without_level_fails(committed, mapped):
    (item,) = paths.read_list(PATHS / "no_level.toml")
    paths.check_path(item, committed, paths.read_verilog(mapped))
    print(item.problems)
    assert item.problems == ["side input e has no level"]


def test_list_problems_fail_the_command(tmp_path, capsys, mapped):
    listing = tmp_path / "both.toml"
    listing.write_text((PATHS / "three_cells.toml").read_text() + (PATHS / "no_level.toml").read_text())
    code, lines, document = run_paths(capsys, tmp_path, listing, mapped)
    assert code == 1
    failed = [line for line in lines if line.startswith("FAIL path")]
    assert len(failed) == 4, "both edges of both paths"
    assert any(line.startswith("FAIL path short rise") and "fewer than 4" in line for line in failed)
    assert any(line.startswith("FAIL path chain_a fall") and "side input e has no level" in line for line in failed)
    assert [record["passed"] for record in document["paths"]] == [False] * 4
    assert all(list(record) == RECORD_KEYS for record in document["paths"])


def test_unsensitised_path_fails(committed, mapped):
    item = spec("chain_a")
    item.levels["b"] = False
    paths.check_path(item, committed, paths.read_verilog(mapped))
    assert item.problems == ["the output chain_a2_y of chain_a2 stays at 1, so the levels do not sensitise the path"]


def test_bus_with_a_two_state_driver_fails(committed, mapped, tmp_path):
    netlist = tmp_path / "two_state.v"
    text = mapped.read_text()
    start = text.index("sky130_fd_sc_hd__inv_1 bus_1 (")
    block = text[start:text.index(");", start)]
    netlist.write_text(text.replace(block, block.replace(".Y(bus_1_y)", ".Y(bus_z)")))
    with pytest.raises(paths.InputError, match=r"net bus_z has more than one driver \(.*bus_1/Y.*\), and not all of them are three-state"):
        paths.drivers(committed, paths.read_verilog(netlist))


@pytest.mark.parametrize("quiet", [False, True])
@pytest.mark.parametrize("start", [False, True])
def test_bus_takes_the_level_of_its_enabled_driver(committed, mapped, quiet, start):
    design = paths.read_verilog(mapped)
    levels = dict(spec("bus_high").levels, quiet=quiet, start_e=start)
    values = paths.simulate_logic(committed, design, levels)
    print(f"quiet {int(quiet)}, start_e {int(start)}: bus_z {values.get('bus_z')}")
    assert values.get("bus_z") is start


def test_bus_with_two_enabled_drivers_is_not_driven(committed, mapped):
    item = spec("bus_high")
    design = paths.read_verilog(mapped)
    design.instances["bus_off2"].pins["TE_B"] = "enable_n"
    paths.check_path(item, committed, design)
    print(item.problems)
    assert item.problems == ["the output bus_z of bus_3 is not driven at these levels"]


def test_netlist_with_assign_fails(tmp_path):
    text = (PATHS / "small.v").read_text().replace("endmodule", "  assign tap_y = small_y;\nendmodule")
    netlist = tmp_path / "assign.v"
    netlist.write_text(text)
    with pytest.raises(paths.InputError, match="'assign' is not supported"):
        paths.read_verilog(netlist)


def test_netlist_with_unconnected_input_fails(tmp_path):
    netlist = tmp_path / "open.v"
    netlist.write_text((PATHS / "small.v").read_text().replace(".TE(enable)", ".TE()"))
    with pytest.raises(paths.InputError, match="pin TE of instance small3 is unconnected"):
        paths.read_verilog(netlist)


# Deck

def test_deck_runs_each_edge_from_the_operating_point(committed):
    print("the small path's deck holds a rising solve from the start port at 0 V and a falling one from VDD, each with its own stop and waveform")
    (item,) = paths.read_list(PATHS / "small.toml")
    design = paths.read_verilog(PATHS / "small.v")
    paths.drivers(committed, design)
    paths.check_path(item, committed, design)
    assert not item.problems
    nets = {name: cli.cell_netlist(committed, name, CASES / "extracted") for name in ("inv_1", "nor4_1", "einvp_1")}
    text, stops = paths.render(item, committed, design, nets, "models.lib")
    source = f"v_in{design.inputs.index(item.start)}"
    ramps, _, _ = paths.windows(item, committed.thresholds)
    vdd = committed.corner.vdd
    blocks = text.split("echo @@solve ")[1:]
    assert [block.split()[0] for block in blocks] == ["P_rise", "P_fall"]
    for block, edge, old, new in zip(blocks, paths.EDGES, (0.0, vdd), (vdd, 0.0)):
        lines = block.splitlines()
        print("\n".join(line for line in lines if line.startswith((f"alter {source}", f"alter @{source}", "tran", "wrdata"))))
        assert f"alter {source} dc={old:.12g}" in lines
        pulse = next(line for line in lines if line.startswith(f"alter @{source}[pulse]")).split("[ ")[1].split()
        assert [float(value) for value in pulse[:2]] == [old, new]
        assert float(pulse[3]) == pytest.approx(ramps[edge])
        tran = next(line for line in lines if line.startswith("tran ")).split()
        assert float(tran[2]) == pytest.approx(stops[edge])
        assert f"wrdata small_{edge}.txt" in block


# One path end to end

@pytest.mark.ngspice
def test_small_path_end_to_end(tmp_path):
    command = [sys.executable, str(CHECK / "ugli-check"), "paths", "--lib", str(COMMITTED), "--netlist", str(PATHS / "small.v"),
               "--extracted", str(CASES / "extracted"), "--paths", str(PATHS / "small.toml"),
               "--out", str(tmp_path / "paths.md"), "--json", str(tmp_path / "paths.json")]
    print("running " + " ".join(command), flush=True)
    finished = subprocess.run(command, capture_output=True, text=True)
    print(finished.stdout + finished.stderr)
    assert finished.returncode == 0
    document = json.loads((tmp_path / "paths.json").read_text())
    assert list(document) == TOP_KEYS
    assert document["corner"] == "tt_025C_1v80" and document["passed"] is True
    records = document["paths"]
    assert [(record["input_edge"], record["output_edge"]) for record in records] == [("rise", "rise"), ("fall", "fall")]
    for record in records:
        assert list(record) == RECORD_KEYS
        assert record["cells"] == ["inv_1", "nor4_1", "einvp_1", "inv_1"]
        assert record["relative"] == pytest.approx((record["sta_ps"] - record["ngspice_ps"]) / record["ngspice_ps"], abs=1e-5)
        assert abs(record["relative"]) <= paths.BOUND
        assert f"pass path small {record['input_edge']} to {record['output_edge']}" in finished.stdout
