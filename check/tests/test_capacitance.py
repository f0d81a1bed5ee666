# Pin capacitance windows and side-state rules

import pytest

from ugli_check import capacitance
from ugli_check import cli
from ugli_check import library
from ugli_check import spice
from ugli_check.errors import InputError

from conftest import CASES

FF = 1e-15
VDD = 1.8
RAMP = 16.7e-12
BUS_RAMP = 2.5e-9


def thresholds(rise, fall):
    return library.Thresholds({"rise": 0.5, "fall": 0.5}, {"rise": rise, "fall": fall}, {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)


def result(q_rise, q_fall):
    return spice.Result("C0", [], {"q_rise": q_rise, "q_fall": q_fall}, True)


def test_input_window_covers_the_whole_swing():
    state = capacitance.State("einvp_1", "A", {"TE": True})
    ramp, (rise_from, rise_to, fall_from, fall_to), stop, _ = capacitance.windows(state, RAMP, BUS_RAMP, thresholds(0.5, 0.5))
    _, fall_start, expected_stop, _ = capacitance.timing(RAMP)
    print(f"input: ramp {ramp:.3e} s, rise {rise_from:.3e} to {rise_to:.3e} s, fall {fall_from:.3e} to {fall_to:.3e} s")
    assert ramp == RAMP
    assert (rise_from, rise_to, fall_from, fall_to, stop) == (0.0, fall_start, fall_start, expected_stop, expected_stop)


@pytest.mark.parametrize("rise, fall", [(0.5, 0.5), (0.4, 0.7), (0.7, 0.4)])
def test_bus_window_ends_at_the_output_threshold(rise, fall):
    state = capacitance.State("ebufn_2", "Z", {"A": True, "TE_B": True}, bus=True)
    ramp, (rise_from, rise_to, fall_from, fall_to), _, _ = capacitance.windows(state, RAMP, BUS_RAMP, thresholds(rise, fall))
    _, fall_start, _, _ = capacitance.timing(BUS_RAMP)
    print(f"Z at thresholds {rise:.0%} and {fall:.0%}: rise to {rise_to:.4e} s, fall {fall_from:.4e} to {fall_to:.4e} s")
    assert ramp == BUS_RAMP
    assert rise_to == pytest.approx(capacitance.EDGE_START + rise * BUS_RAMP, rel=1e-12)
    assert fall_from == fall_start
    assert fall_to == pytest.approx(fall_start + (1 - fall) * BUS_RAMP, rel=1e-12)


def test_bus_charge_is_divided_by_its_share_of_the_swing():
    # 0.9 fC before a 50% threshold of 1.8 V is 1 fF; over the whole swing it would be 0.5 fF
    bus = capacitance.State("ebufn_2", "Z", {"A": True, "TE_B": True}, bus=True)
    pin = capacitance.State("ebufn_2", "A", {"TE_B": True})
    for state, expected in ((bus, 1.0 * FF), (pin, 0.5 * FF)):
        charge = capacitance.evaluate(state, result(-0.9 * FF, 0.9 * FF), VDD, thresholds(0.5, 0.5))
        print(f"{state.pin}: rise {charge.rise / FF:.4f} fF, fall {charge.fall / FF:.4f} fF")
        assert charge.failure is None
        assert charge.rise == pytest.approx(expected, rel=1e-12)
        assert charge.fall == pytest.approx(expected, rel=1e-12)
    unequal = capacitance.evaluate(bus, result(-0.9 * FF, 0.9 * FF), VDD, thresholds(0.4, 0.7))
    assert unequal.rise == pytest.approx(0.9 * FF / (0.4 * VDD), rel=1e-12)
    assert unequal.fall == pytest.approx(0.9 * FF / (0.3 * VDD), rel=1e-12)


def test_bus_state_without_thresholds_fails():
    state = capacitance.State("ebufn_2", "Z", {"A": True, "TE_B": True}, bus=True)
    with pytest.raises(InputError, match="thresholds cannot be used"):
        capacitance.windows(state, RAMP, BUS_RAMP, None)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_three_state_output_is_checked_at_its_largest_rise_and_mean_fall_and_an_input_at_the_largest(order):
    lib = library.load(CASES / "three_state.lib")
    cell = lib.cells["einvp_1"]
    z_states = [state for state in capacitance.states(cell) if state.pin == "Z"]
    a_states = [state for state in capacitance.states(cell) if state.pin == "A"]
    assert [state.bus for state in z_states] == [True, True] and not any(state.bus for state in a_states)
    values = [(1.0 * FF, 6.0 * FF), (3.0 * FF, 2.0 * FF)]
    charges = [capacitance.Charge(z_states[index], rise=values[index][0], fall=values[index][1]) for index in order]
    charges += [capacitance.Charge(a_states[index], rise=values[index][0], fall=values[index][1]) for index in order]
    session = cli.Session()
    cli.capacitance_entries(session, lib, None, cell, charges)
    checker = {entry.item: entry.checker for entry in session.entries}
    print({item: value / FF for item, value in checker.items()})
    assert checker["Z rise_capacitance"] == pytest.approx(3.0 * FF)
    assert checker["Z fall_capacitance"] == pytest.approx(4.0 * FF)
    assert checker["Z capacitance"] == pytest.approx(3.5 * FF)
    assert checker["A rise_capacitance"] == pytest.approx(3.0 * FF)
    assert checker["A fall_capacitance"] == pytest.approx(6.0 * FF)
