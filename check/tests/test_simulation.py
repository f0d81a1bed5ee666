# Checker runs of ngspice against hand figures

import re
import shutil
import subprocess

import pytest

from ugli_check import cli
from ugli_check import corner as corners
from ugli_check import leakage
from ugli_check import library
from ugli_check import netlist
from ugli_check import spice

pytestmark = pytest.mark.ngspice
EPSILON_0 = 8.854e-12


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """One checker run of the inv_1 test case at tt_025C_1v80: leakage points and the A transient."""
    from conftest import CASES
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lib = library.load(CASES / "inv_1.lib")
    cell = lib.cells["inv_1"]
    net = netlist.read(CASES / "extracted" / "sky130_fd_sc_hd__inv_1.spice", cell.name)
    models = corners.model_library("sky130A")
    print("run the checker's own deck of inv_1", flush=True)
    _, run, outcomes, charges, _ = cli.cell_job(cell, net, lib, models, False, ["leakage", "capacitance"], tmp_path_factory.mktemp("inv_1"))
    assert run.failure is None, run.failure
    return lib, net, models, outcomes, charges


def card_value(models, subckt, name):
    """The first value of a parameter in the model cards that follow a device's subckt line."""
    text = (models.parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(f".subckt  {subckt} ")
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text[start:])
    return float(match.group(1))


def test_inverter_input_capacitance_against_gate_area(inverter):
    # Gate area times oxide capacitance, with W and L (um) from the netlist and toxe from the tt cards:
    #   nfet_01v8      toxe 4.148 nm, Cox = 3.9 * 8.854e-12 / 4.148e-9 = 8.32 fF/um2, 0.65 x 0.15 um -> 0.812 fF
    #   pfet_01v8_hvt  toxe 4.23 nm,  Cox = 8.16 fF/um2,                                  1 x 0.15 um   -> 1.224 fF
    #   sum 2.036 fF; overlap, fringe and wiring add about 20%, so 0.8 to 1.5 times the sum is accepted,
    #   which a factor of 2 either way leaves.
    lib, net, models, outcomes, charges = inverter
    hand = 0.0
    for transistor in net.transistors:
        toxe = card_value(models, transistor.model, "toxe")
        area = transistor.parameters["w"] * 1e-6 * transistor.parameters["l"] * 1e-6
        hand += 3.9 * EPSILON_0 / toxe * area
    measured = charges[0]
    print(f"inv_1 A: hand {hand * 1e15:.3f} fF, checker rise {measured.rise * 1e15:.3f} fF, fall {measured.fall * 1e15:.3f} fF")
    assert hand == pytest.approx(2.036e-15, rel=0.01)
    assert 0.8 * hand < measured.rise < 1.5 * hand
    assert 0.8 * hand < measured.fall < 1.5 * hand


def test_inverter_leakage_against_one_transistor(inverter, tmp_path):
    # inv_1 with A low: the NMOS (X0) is off with 1.8 V from drain to source and bulk, and the PMOS
    # conducts with no bias across it, so the cell's delivered power is VDD times the NMOS drain current.
    # A one-transistor deck with X0's geometry at the same terminal voltages gives that current.
    lib, net, models, outcomes, charges = inverter
    nmos = next(item for item in net.transistors if item.gate == "A" and item.source == "VGND")
    geometry = " ".join(f"{key}={value:g}" for key, value in nmos.parameters.items())
    deck = "\n".join([
        "* one OFF nfet of inv_1",
        f".lib '{models}' tt",
        ".temp 25",
        f"xn d 0 0 0 {nmos.model} {geometry}",
        "vd d 0 dc 1.8",
        ".control",
        "set numdgt=10",
        "option gmin=1e-17 reltol=1e-5 abstol=1e-18",
        "op",
        "print i(vd)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "nfet.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("run the one-transistor deck", flush=True)
    finished = subprocess.run(["ngspice", "-b", "nfet.sp"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"i\(vd\) = (\S+)", finished.stdout)
    assert match, finished.stdout + finished.stderr
    drain = -float(match.group(1))
    low = next(outcome for outcome in outcomes if outcome.point.when == "!A")
    print(f"inv_1 !A: one transistor {drain * 1e15:.2f} fA, checker {low.current * 1e15:.2f} fA ({low.power * 1e12:.4f} pW)")
    assert 0.9 * drain < low.current < 1.1 * drain


def test_messages_stay_with_their_solve(tmp_path):
    # At tt, nor4_1 with every input high fails every stepping method at reltol 1e-6 and falls into the
    # transient operating point, while reltol 1e-5 converges at once. The failing solve sits between two
    # clean ones, so a message attributed to a neighbour would show.
    from conftest import CASES
    net = netlist.read(CASES / "extracted" / "sky130_fd_sc_hd__nor4_1.spice", "sky130_fd_sc_hd__nor4_1")
    corner = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    models = corners.model_library("sky130A")
    sources = {spice.source_name(rail): spice.Source(1.8 if rail in spice.SUPPLIES else 0.0) for rail in spice.RAILS}
    sources.update({spice.source_name(pin): spice.Source(1.8) for pin in "ABCD"})
    vectors = [f"i({name})" for name in sources]
    solves = []
    for identifier, reltol in (("clean1", 1e-5), ("failing", 1e-6), ("clean2", 1e-5)):
        solves.append(spice.Solve(identifier, "op", {"gmin": 1e-17, "reltol": reltol, "abstol": 1e-18}, sources, {}, {}, vectors, reset=True))
    deck = spice.render("nor4_1", net, corner, models, list("ABCD"), ["Y"], [], solves)
    print("run nor4_1 with a failing solve between two clean ones", flush=True)
    run = spice.run(deck, tmp_path, "nor4_1")
    assert run.failure is None, run.failure
    failing = leakage.convergence(run.results["failing"])
    print("failing solve:", failing)
    assert any("transient operating point" in reason for reason in failing)
    assert any("last stepping method failed" in reason for reason in failing)
    assert leakage.convergence(run.results["clean1"]) == []
    assert leakage.convergence(run.results["clean2"]) == []
    assert abs(run.results["failing"].data["i(v_a)"]) > 1e-12
    assert run.results["clean2"].data["i(v_a)"] == 0.0


def test_whole_run_on_inverter(tmp_path, capsys):
    print("run the whole checker on the inv_1 test case")
    from conftest import CASES
    argv = ["corner", "--lib", str(CASES / "inv_1.lib"), "--report", str(CASES / "inv_1.md"),
            "--extracted", str(CASES / "extracted"), "--kit-lib", str(CASES / "kit.lib"),
            "--pending", str(CASES / "pending_empty"), "--out", str(tmp_path / "inv_1.md"),
            "--only", "leakage,capacitance"]
    code = cli.main(argv)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[-3:]))
    assert code == 0, [line for line in lines if line.startswith("FAIL")]
    assert lines[-1].endswith("PASS")
    assert not any(line.startswith("FAIL") for line in lines)
    text = (tmp_path / "inv_1.md").read_text()
    assert "generated by `check/ugli-check corner --lib" in text
    assert "The shipped check was not run (--only)." in text
