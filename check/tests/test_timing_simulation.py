# Timing runs of ngspice against a hand deck, a halved step and the command lines

import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import json

from ugli_check import corner as corners
from ugli_check import interpolate
from ugli_check import library
from ugli_check import pending
from ugli_check import timing
from ugli_check.cli import cell_netlist

pytestmark = pytest.mark.ngspice
PS = 1e-12
HAND_SLEW = 0.0531329e-9
HAND_EXTERNAL = 9.194688647e-15
PROJECT = Path(__file__).resolve().parents[2]
COMMITTED = PROJECT / "lib" / "ugli_sky130_fd_sc_hd__tt_025C_1v80.lib"


def checker(cases, *arguments):
    from conftest import CHECK
    return subprocess.run([sys.executable, str(CHECK / "ugli-check"), *map(str, arguments)], capture_output=True, text=True)


def hand_deck(cases, folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    finished = subprocess.run(["ngspice", "-b", str(cases / "einvp_1_hand.sp")], cwd=folder, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", finished.stdout, re.MULTILINE):
        figures[name] = float(value)
    return finished, figures


def halved(cases, folder):
    """The four points of the einvp_1 test tables at the checker's largest step and at half of it, in one process."""
    lib = library.load(cases / "three_state.lib")
    cell = lib.cells["einvp_1"]
    (plan,), _, _ = timing.plan(lib, cell)
    net = cell_netlist(lib, "einvp_1", cases / "extracted")
    run, found = timing.simulate(lib, cell, net, corners.model_library("sky130A"), [(plan.arc, plan.points, 1.0), (plan.arc, plan.points, 0.5)], folder)
    return plan, run, found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every ngspice run of this file at once, so the two cores stay busy."""
    from conftest import CASES
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("timing")
    (folder / "hand").mkdir()
    print("start the corner check, inv_1 of the committed library, the hand deck, the halved step, tool-rows and timing-point", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        jobs = {
            "corner": pool.submit(checker, CASES, "corner", "--only", "timing", "--lib", CASES / "three_state.lib", "--report", CASES / "inv_1.md",
                                  "--extracted", CASES / "extracted", "--kit-lib", CASES / "kit.lib", "--pending", CASES / "pending_empty",
                                  "--out", folder / "corner.md", "--cells", "einvp_1", "--unseen", CASES / "unseen_einvp_1.toml",
                                  "--json", folder / "corner.json"),
            "inv_1": pool.submit(checker, CASES, "corner", "--only", "timing", "--lib", COMMITTED, "--report", CASES / "inv_1.md",
                                 "--extracted", CASES / "extracted", "--kit-lib", CASES / "kit.lib", "--pending", CASES / "pending_empty",
                                 "--out", folder / "inv_1.md", "--cells", "inv_1", "--unseen", CASES / "unseen_inv_1.toml"),
            "hand": pool.submit(hand_deck, CASES, folder / "hand"),
            "halved": pool.submit(halved, CASES, folder / "halved"),
            "rows": pool.submit(checker, CASES, "tool-rows", "--signoff-report", CASES / "signoff_report.json", "--lib", CASES / "three_state.lib",
                                "--extracted", CASES / "extracted", "--work", folder / "rows"),
            "point": pool.submit(checker, CASES, "timing-point", "--lib", CASES / "three_state.lib", "--extracted", CASES / "extracted",
                                 "--cell", "einvp_1", "--pin", "A", "--edge", "fall", "--slew-ps", "10", "--load-ff", "3.402152289", "--index-is-total",
                                 "--work", folder / "point"),
        }
        return {name: job.result() for name, job in jobs.items()}, folder


def corner_entries(runs):
    (results, folder) = runs
    finished = results["corner"]
    entries = {}
    for line in finished.stdout.splitlines():
        match = re.match(r"^(pass|FAIL) timing einvp_1 A-Z (\w+) \[slew ([\d.]+) ps, load [\d.]+ fF \(([\d.]+) fF external\).*\] written \S+ ps checker (\S+) ps", line)
        if match:
            status, table, slew, external, value = match.groups()
            entries[(table, float(slew), float(external))] = (status, float(value) * PS)
    return finished, entries


def test_corner_passes_on_its_own_figures(runs):
    print("the einvp_1 test tables hold the checker's figures, so every entry passes, and so do two unseen points between them")
    finished, entries = corner_entries(runs)
    print("\n".join(line for line in finished.stdout.splitlines() if line.startswith("pass unseen")))
    print("\n".join(finished.stdout.splitlines()[-2:]))
    assert finished.returncode == 0, finished.stdout
    assert len(entries) == 16 and all(status == "pass" for status, _ in entries.values())
    assert sum(1 for line in finished.stdout.splitlines() if line.startswith("pass unseen einvp_1 A-Z")) == 8
    text = (runs[1] / "corner.md").read_text()
    assert "| timing | einvp_1 A-Z cell_rise | 4 |" in text
    assert "| unseen | einvp_1 A-Z cell_rise | 2 |" in text
    assert "## Unseen points" in text
    # the report leaves the passed timing entries to the log
    assert "The 24 timing and unseen entries that passed are printed in the run's log" in text
    assert "No unseen point failed." in text
    assert "| pass | timing |" not in text and "| pass | unseen |" not in text
    summary = json.loads((runs[1] / "corner.json").read_text())
    assert summary["passed"] is True
    assert sorted((row["kind"], row["count"]) for row in summary["tables"]) == [("entries", 4)] * 4 + [("unseen", 2)] * 4


def test_unseen_points_of_inv_1(runs):
    # Two points of inv_1 A to Y on the committed library, simulated with the case copy of its extracted netlist
    print("inv_1 A-Y of the committed library: interpolated (written) and simulated (checker) figures at two unseen points")
    results, _ = runs
    finished = results["inv_1"]
    lines = [line for line in finished.stdout.splitlines() if " unseen inv_1 " in line and line.startswith(("pass", "FAIL"))]
    print("\n".join(lines))
    print(finished.stdout.splitlines()[-1])
    assert len(lines) == 8

    # the written figure is OpenSTA's lookup at the external load, since Y is no load on its own net
    lib = library.load(COMMITTED)
    (plan,) = timing.plan(lib, lib.cells["inv_1"])[0]
    for line in lines:
        match = re.search(r"inv_1 A-Y (\w+) \[slew ([\d.]+) ps, load ([\d.]+) fF \(([\d.]+) fF external\).*\] written (\S+) ps checker (\S+) ps", line)
        table, slew, load, external, written, simulated = match.groups()
        assert load == external
        points = [(1.28768575e-9, 0.12458615e-12), (0.0371e-9, 0.00211e-12)]
        x, y = min(points, key=lambda point: abs(point[0] - float(slew) * PS))
        assert float(slew) * PS == pytest.approx(x, rel=1e-3)
        expected = interpolate.bilinear(plan.tables[table].slews, plan.tables[table].loads, plan.tables[table].values, x, y)
        assert float(written) == pytest.approx(expected / PS, rel=1e-4)
        assert float(simulated) > 0
    assert finished.returncode == 0, finished.stdout


def test_entry_against_the_hand_deck(runs):
    # The hand deck drives A with its own PWL ramp, loads Z with the tables' last external load of 9.195 fF, and
    # measures with ngspice's own meas at a 0.5 ps largest step and reltol 1e-5.
    results, _ = runs
    finished, hand = results["hand"]
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert hand["z_mid"] > 0.99 * 1.8 or hand["z_mid"] < 0.01 * 1.8
    _, entries = corner_entries(runs)
    key = (float(f"{HAND_SLEW / PS:.4g}"), float(f"{HAND_EXTERNAL * 1e15:.4g}"))
    pairs = {"cell_rise": "rise_delay", "cell_fall": "fall_delay", "rise_transition": "rise_transition", "fall_transition": "fall_transition"}
    for table, name in pairs.items():
        value = entries[(table, key[0], key[1])][1]
        print(f"{table}: checker {value / PS:.3f} ps, hand deck {hand[name] / PS:.3f} ps ({value / hand[name] - 1:+.3%})")
        assert value == pytest.approx(hand[name], rel=0.01)

    # a swapped rise and fall, or Z counted twice, would be far outside 1%
    assert abs(entries[("cell_rise", key[0], key[1])][1] / hand["fall_delay"] - 1) > 0.5
    for table, name in (("cell_rise", "twice_rise_delay"), ("cell_fall", "twice_fall_delay")):
        value = entries[(table, key[0], key[1])][1]
        print(f"{table}: checker {value / PS:.3f} ps, Z counted twice {hand[name] / PS:.3f} ps")
        assert abs(value / hand[name] - 1) > 0.1


def test_halved_step(runs):
    print("halving the largest step moves every figure by well under 0.5%")
    results, _ = runs
    plan, run, (whole, half) = results["halved"]
    assert run.failure is None, run.failure
    worst = 0.0
    for first, second in zip(whole, half):
        for edge in timing.EDGES:
            assert first.edges[edge].failure is None and second.edges[edge].failure is None
            for quantity in ("delay", "transition"):
                before, after = getattr(first.edges[edge], quantity), getattr(second.edges[edge], quantity)
                worst = max(worst, abs(after / before - 1))
    print(f"largest change {worst:.4%} over {len(whole)} points, two transients each")
    assert worst < 0.001


def test_tool_rows(runs):
    print("one failing three-state item gives exactly one row, and the row keeps the pending rule")
    results, _ = runs
    finished = results["rows"]
    print(finished.stdout)
    assert finished.returncode == 0, finished.stdout
    rows = [line for line in finished.stdout.splitlines() if line.startswith("ugli:arcs:")]
    assert len(rows) == 1
    key, reason = rows[0].split("  ", 1)
    assert key == "ugli:arcs:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/fall"
    assert pending.judge(pending.Row(1, key, reason)) is None
    assert "at slew 23.05 ps and index 4.507 fF the table gives 34.1 ps and the command's ngspice 49.74 ps;" in reason
    assert "the checker at the index less Z's fall_capacitance (1.8 fF external) gives 34.1" in reason


def test_timing_point(runs):
    print("timing-point at the table's first point gives the table's cell_fall and fall_transition")
    results, _ = runs
    finished = results["point"]
    print(finished.stdout)
    assert finished.returncode == 0, finished.stdout
    match = re.search(r"einvp_1 A-Z fall at slew 10 ps, load 3.402 fF \(0.6947 fF external\): delay (\S+) ps, transition (\S+) ps, from TE=1", finished.stdout)
    assert match
    assert float(match.group(1)) == pytest.approx(23.576, abs=0.001)
    assert float(match.group(2)) == pytest.approx(17.729, abs=0.001)
