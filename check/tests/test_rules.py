# Operating point rules

from ugli_check import corner as corners
from ugli_check import leakage
from ugli_check import library
from ugli_check import spice

CORNER = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def inverter_low(cases):
    cell = library.load(cases / "inv_1.lib").cells["inv_1"]
    return next(point for point in leakage.points(cell) if point.when == "!A")


def results(point, ground, supply, messages=()):
    """Fake ngspice results of every rung: the same currents in each, by source name."""
    found = {}
    for rung in range(len(leakage.RUNGS)):
        for reference, currents in (("ground", ground), ("supply", supply)):
            for matrix in leakage.MATRICES:
                identifier = f"L0.{rung}.{reference}.{matrix}"
                data = {f"i({name})": value for name, value in currents.items()}
                found[identifier] = spice.Result(identifier, list(messages), data, True)
    return found


def fail_solve(found, rung, reference, matrices=leakage.MATRICES):
    for matrix in matrices:
        found[f"L0.{rung}.{reference}.{matrix}"].messages.append("Warning: source stepping failed")


def currents(vpwr, vpb, vgnd, vnb, a):
    return {"v_vpwr": vpwr, "v_vpb": vpb, "v_vgnd": vgnd, "v_vnb": vnb, "v_a": a}


def test_balanced_point_is_accepted(cases):
    print("inv_1 !A with 113.8 fA from VPWR to VGND is accepted on the first rung")
    point = inverter_low(cases)
    found = results(point, currents(0, 0, 113.8e-15, 0, 0), currents(-113.8e-15, 0, 0, 0, 0))
    outcome = leakage.evaluate(point, found, CORNER, "L", 0, 5, False)
    assert outcome.power == 113.8e-15 * 1.8
    assert outcome.rung == "reltol 1e-05, abstol 1e-19"


def test_unbalanced_point_is_rejected(cases):
    print("currents that miss the balance by more than nodes x gmin x VDD plus 0.1% are rejected")
    point = inverter_low(cases)
    found = results(point, currents(0, 0, 113.8e-15, 0, 0), currents(-120e-15, 0, 0, 0, 0))
    outcome = leakage.evaluate(point, found, CORNER, "L", 0, 5, False)
    assert outcome.power is None
    assert all("do not balance" in reason for _, reason in outcome.rejected)


def test_input_current_is_rejected(cases):
    print("an input carrying more than 10 x gmin x VDD is rejected where no card models gate current")
    point = inverter_low(cases)
    found = results(point, currents(0, 0, 113.8e-15, 0, 0.2e-15), currents(-114.0e-15, 0, 0, 0, 0))
    rejected = leakage.evaluate(point, found, CORNER, "L", 0, 5, False)
    modelled = leakage.evaluate(point, found, CORNER, "L", 0, 5, True)
    assert rejected.power is None and any("input A carries" in reason for _, reason in rejected.rejected)
    assert modelled.power is not None


def test_transient_op_is_rejected(cases):
    print("a solve that fell into ngspice's transient operating point is rejected on every rung")
    point = inverter_low(cases)
    messages = ["Warning: source stepping failed", "Note: Transient op started", "Note: Transient op finished successfully"]
    found = results(point, currents(0, 0, 113.8e-15, 0, 0), currents(-113.8e-15, 0, 0, 0, 0), messages)
    outcome = leakage.evaluate(point, found, CORNER, "L", 0, 5, False)
    assert outcome.power is None and len(outcome.rejected) == len(leakage.RUNGS)


def test_gmin_stepping_that_recovers_is_accepted(cases):
    print("a failed dynamic gmin stepping followed by a completed method is accepted")
    point = inverter_low(cases)
    messages = ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    found = results(point, currents(0, 0, 113.8e-15, 0, 0), currents(-113.8e-15, 0, 0, 0, 0), messages)
    assert leakage.evaluate(point, found, CORNER, "L", 0, 5, False).power is not None


def test_missing_solve_output_is_rejected(cases):
    print("a solve that printed no data is rejected, never given a value")
    point = inverter_low(cases)
    outcome = leakage.evaluate(point, {}, CORNER, "L", 0, 5, False)
    assert outcome.power is None and "no output" in outcome.rejected[0][1]


def test_small_point_needs_a_tight_rung(cases):
    print("a 0.05 fA point counts on abstol 1e-19 only, so a failure there leaves it without value")
    point = inverter_low(cases)
    found = results(point, currents(0, 0, 0.05e-15, 0, 0), currents(-0.05e-15, 0, 0, 0, 0))
    assert leakage.evaluate(point, found, CORNER, "L", 0, 5, False).rung == "reltol 1e-05, abstol 1e-19"
    fail_solve(found, 0, "ground")
    outcome = leakage.evaluate(point, found, CORNER, "L", 0, 5, False)
    assert outcome.power is None
    assert any("under 100 times abstol" in reason for _, reason in outcome.rejected)


def test_point_just_past_a_rung_floor(cases):
    print("a point just under 100 times a rung's abstol falls to the next rung, one just over stays")
    point = inverter_low(cases)
    over = results(point, currents(0, 0, 1.001e-16, 0, 0), currents(-1.001e-16, 0, 0, 0, 0))
    fail_solve(over, 0, "ground")
    assert leakage.evaluate(point, over, CORNER, "L", 0, 5, False).rung == "reltol 1e-05, abstol 1e-18"
    under = results(point, currents(0, 0, 0.999e-16, 0, 0), currents(-0.999e-16, 0, 0, 0, 0))
    fail_solve(under, 0, "ground")
    outcome = leakage.evaluate(point, under, CORNER, "L", 0, 5, False)
    assert outcome.power is None


def test_klu_solve_stands_in_for_a_failed_sparse_solve(cases):
    print("a reference whose Sparse solve fails counts on its KLU solve, and fails when both fail")
    point = inverter_low(cases)
    found = results(point, currents(0, 0, 113.8e-15, 0, 0), currents(-113.8e-15, 0, 0, 0, 0))
    fail_solve(found, 0, "supply", ["sparse"])
    assert leakage.evaluate(point, found, CORNER, "L", 0, 5, False).rung == "reltol 1e-05, abstol 1e-19"
    fail_solve(found, 0, "supply", ["klu"])
    outcome = leakage.evaluate(point, found, CORNER, "L", 0, 5, False)
    assert outcome.rung == "reltol 1e-05, abstol 1e-18"
    assert "supply reference" in outcome.rejected[0][1]
