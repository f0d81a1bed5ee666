# Leakage and capacitance bounds

import argparse

from ugli_check import capacitance
from ugli_check import cli
from ugli_check import compare
from ugli_check import leakage
from ugli_check import library
from ugli_check import report

VDD = 1.8


def session_with(cases, powers, rise=None, fall=None):
    """Compare the inv_1 test library and report with chosen checker values."""
    lib = library.load(cases / "inv_1.lib")
    published = report.load(cases / "inv_1.md", lib.cells)
    cell = lib.cells["inv_1"]
    outcomes = []
    for point in leakage.points(cell):
        power = powers[point.when]
        current = None if power is None else power / VDD
        outcomes.append(leakage.Outcome(point, power=power, current=current, rung=None if power is None else "reltol 1e-05, abstol 1e-18"))
    session = cli.Session()
    cli.leakage_entries(session, lib, published, cell, outcomes)
    if rise is not None:
        state = capacitance.states(cell)[0]
        charge = capacitance.Charge(state, rise=rise, fall=fall)
        cli.capacitance_entries(session, lib, published, cell, [charge])
    return session


def entry(session, item, point, source_word):
    found = [item_entry for item_entry in session.entries if item_entry.item == item and item_entry.point == point and source_word in item_entry.source]
    assert len(found) == 1, [line for line in map(str, session.entries)]
    return found[0]


def test_relative_bound_above_the_floor():
    print("a 1000 pW checker value: limit 5%, above the 18 pW floor")
    checker = 1000e-12
    assert not compare.power_entry("c", "A", "Y free", checker * 1.0501, checker, VDD, "test").passed
    assert compare.power_entry("c", "A", "Y free", checker * 1.0499, checker, VDD, "test").passed
    assert not compare.power_entry("c", "A", "Y free", checker * 0.9499, checker, VDD, "test").passed
    assert compare.power_entry("c", "A", "Y free", checker * 0.9501, checker, VDD, "test").passed


def test_floor_bound():
    print("a 10 pW checker value: the floor of 10 pA times VDD (18 pW) decides")
    checker = 10e-12
    assert not compare.power_entry("c", "A", "Y free", checker + 18.01e-12, checker, VDD, "test").passed
    assert compare.power_entry("c", "A", "Y free", checker + 17.99e-12, checker, VDD, "test").passed
    print("an equivalent current: the floor is 10 pA")
    assert not compare.current_entry("c", "A", "Y free", 1e-12 + 10.01e-12, 1e-12, "test").passed
    assert compare.current_entry("c", "A", "Y free", 1e-12 + 9.99e-12, 1e-12, "test").passed
    assert not compare.current_entry("c", "A", "Y free", 1e-9 * 1.0501, 1e-9, "test").passed
    assert compare.current_entry("c", "A", "Y free", 1e-9 * 1.0499, 1e-9, "test").passed


def test_library_entry_past_the_floor(cases):
    print("inv_1 A is written as 2.7078 pW: a checker value 18.01 pW away fails, 17.99 pW away passes")
    written = 0.002707791941e-9
    past = session_with(cases, {"!A": 0.2049e-12, "A": written + 18.01e-12})
    inside = session_with(cases, {"!A": 0.2049e-12, "A": written + 17.99e-12})
    assert not entry(past, "A", "library", "library leakage_power").passed
    assert entry(inside, "A", "library", "library leakage_power").passed
    assert any(line.startswith("FAIL leakage") for line in map(cli.output.line, past.entries))


def test_report_entries_follow_the_checker(cases):
    print("the report's points, mean, split and stack totals of inv_1 against matching checker values")
    session = session_with(cases, {"!A": 0.2049e-12, "A": 2.7078e-12})
    assert all(item.passed for item in session.entries), [cli.output.line(item) for item in session.entries if not item.passed]
    sources = [item.source for item in session.entries if item.item == "A"]
    assert any("Stack studies" in source for source in sources)
    assert any("Leakage split" in source for source in sources)
    assert any(item.item.startswith("mean leakage") for item in session.entries)


def test_capacitance_bound(cases):
    print("inv_1 A is written as 2.423 fF: a checker value 5.01% lower fails, 4.99% lower passes")
    written = 0.002423022342e-12
    past = session_with(cases, {"!A": 0.2049e-12, "A": 2.7078e-12}, rise=written / 1.0501, fall=0.002423032818e-12)
    inside = session_with(cases, {"!A": 0.2049e-12, "A": 2.7078e-12}, rise=written / 1.0499, fall=0.002423032818e-12)
    assert not entry(past, "A rise_capacitance", "1 side states", "library").passed
    assert entry(inside, "A rise_capacitance", "1 side states", "library").passed
    assert not compare.capacitance_entry("c", "A", "s", 2.0e-15 * 0.9499, 2.0e-15, "test").passed
    assert compare.capacitance_entry("c", "A", "s", 2.0e-15 * 0.9501, 2.0e-15, "test").passed


def test_failed_checker_point_fails(cases):
    print("a vector whose checker point failed fails its entries rather than passing")
    session = session_with(cases, {"!A": 0.2049e-12, "A": None})
    failed = [item for item in session.entries if not item.passed]
    assert failed and all(item.note.startswith("fails") for item in failed)


def test_report_point_without_value_fails(cases):
    print("a report point with no value fails")
    lib = library.load(cases / "inv_1.lib")
    published = report.load(cases / "failed_point.md", lib.cells)
    cell = lib.cells["inv_1"]
    outcomes = [leakage.Outcome(point, power=1e-12, current=1e-12 / VDD) for point in leakage.points(cell)]
    session = cli.Session()
    cli.leakage_entries(session, lib, published, cell, outcomes)
    failed = [item for item in session.entries if not item.passed]
    assert any("gives no value" in item.note for item in failed)


def test_argument_parser_keeps_the_command():
    print("the Markdown names the command that generated it")
    args = cli.arguments(["corner", "--lib", "l", "--report", "r", "--extracted", "e", "--kit-lib", "k", "--pending", "p", "--out", "o"])
    assert isinstance(args, argparse.Namespace) and args.argv[0] == "corner"
