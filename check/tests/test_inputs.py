# Missing and garbled inputs

import pytest

from ugli_check import cli
from ugli_check import library
from ugli_check import report
from ugli_check.errors import InputError


def run(cases, tmp_path, capsys, **changes):
    """Run the checker on the inv_1 test case with some arguments replaced; return exit code and printed lines."""
    arguments = {
        "--lib": cases / "inv_1.lib",
        "--report": cases / "inv_1.md",
        "--extracted": cases / "extracted",
        "--kit-lib": cases / "kit.lib",
        "--pending": cases / "pending_empty",
        "--out": tmp_path / "check.md",
        "--only": "shipped",
    }
    arguments.update(changes)
    argv = ["corner"]
    for key, value in arguments.items():
        argv += [key, str(value)]
    code = cli.main(argv)
    return code, capsys.readouterr().out.splitlines()


def test_missing_when(cases):
    print("a leakage_power group without when fails with a message")
    with pytest.raises(InputError, match="has no when"):
        library.load(cases / "missing_when.lib")


def test_garbled_value(cases):
    print("a garbled leakage value fails with a message")
    with pytest.raises(InputError, match="is not a number: '0.0027O7791941'"):
        library.load(cases / "garbled_value.lib")


def test_missing_library(cases, tmp_path, capsys):
    print("a missing library fails as FAIL input and exits non-zero")
    code, lines = run(cases, tmp_path, capsys, **{"--lib": cases / "no_such.lib"})
    assert code != 0
    assert any(line.startswith("FAIL input: library") and "is missing" in line for line in lines)
    assert (tmp_path / "check.md").is_file()


def test_voltage_disagrees_with_corner(cases, tmp_path, capsys):
    print("a library whose nom_voltage disagrees with its corner name is refused")
    code, lines = run(cases, tmp_path, capsys, **{"--lib": cases / "voltage_mismatch.lib"})
    assert code != 0
    assert any(line.startswith("FAIL input") and "1.95 V disagrees with corner tt_025C_1v80" in line for line in lines)


def test_unknown_kit(cases, tmp_path, capsys):
    print("a manifest naming the kit nokit is refused")
    code, lines = run(cases, tmp_path, capsys, **{"--lib": cases / "nokit.lib"})
    assert code != 0
    assert any(line.startswith("FAIL input: kit nokit: no model library") for line in lines)


def test_netlist_digest_differs(cases, tmp_path, capsys):
    print("a netlist whose SHA-256 differs from the manifest fails, and the cell is not simulated")
    code, lines = run(cases, tmp_path, capsys, **{"--extracted": cases / "changed", "--only": "leakage"})
    assert code != 0
    assert any(line.startswith("FAIL input: netlist") and "the library's manifest gives 8e4de3bc" in line for line in lines)
    assert not any(line.startswith("run inv_1") for line in lines)


def test_missing_report_section(cases, tmp_path, capsys):
    print("a report without its Leakage section fails with a message")
    with pytest.raises(InputError, match="has no '## Leakage' section"):
        report.load(cases / "no_leakage_section.md", library.load(cases / "inv_1.lib").cells)
    code, lines = run(cases, tmp_path, capsys, **{"--report": cases / "no_leakage_section.md"})
    assert code != 0
    assert any(line.startswith("FAIL input: report") for line in lines)
    assert any(line.startswith("FAIL shipped") and "no written value" in line for line in lines)


def test_missing_report(cases, tmp_path, capsys):
    print("a missing report fails as FAIL input")
    code, lines = run(cases, tmp_path, capsys, **{"--report": cases / "no_such.md"})
    assert code != 0
    assert any(line.startswith("FAIL input: report") and "is missing" in line for line in lines)


def test_shipped_gate_from_files(cases, tmp_path, capsys):
    print("the inv_1 case against the test kit: static median 59.2% with no row fails, and the Markdown gives the median")
    code, lines = run(cases, tmp_path, capsys)
    assert code != 0
    assert any(line.startswith("FAIL shipped: class static median 59.2%") for line in lines)
    assert "| static | 2 | 59.2% |" in (tmp_path / "check.md").read_text()
    assert lines[-1].startswith("ugli-check tt_025C_1v80:") and lines[-1].endswith("FAIL")


def test_shipped_gate_with_row(cases, tmp_path, capsys):
    print("with a leak:static row and the groups still written, the gate fails on the groups")
    code, lines = run(cases, tmp_path, capsys, **{"--pending": cases / "pending_static"})
    assert code != 0
    assert any(line.startswith("FAIL shipped") and "yet the library writes leakage for inv_1" in line for line in lines)
