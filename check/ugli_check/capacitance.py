# Pin capacitance transients

import dataclasses

from . import logic
from . import spice
from .errors import InputError

LOAD = 0.5e-15
EDGE_START = 0.1e-9
SETTLE = 1.0e-9
STEPS_PER_RAMP = 8
# Name the linear solver, because a leakage solve before may have left KLU set
OPTIONS = {"gmin": 1e-15, "reltol": 1e-4, "abstol": 1e-14, "vntol": 1e-7, "chgtol": 1e-18, "itl4": 50, "sparse": True}


@dataclasses.dataclass
class State:
    cell: str
    pin: str
    assignment: dict
    bus: bool = False

    @property
    def label(self):
        return logic.when_text(self.assignment, list(self.assignment)) if self.assignment else "no side input"


@dataclasses.dataclass
class Charge:
    state: State
    rise: float = None
    fall: float = None
    failure: str = None


def states(cell):
    found = []
    inputs = cell.inputs
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for assignment in logic.assignments(others):
            found.append(State(cell.short, pin, assignment))
    for output in cell.outputs:
        if not output.three_state:
            continue
        condition = logic.parse(output.three_state)
        for assignment in logic.assignments(inputs):
            if logic.evaluate(condition, assignment):
                found.append(State(cell.short, output.name, assignment, bus=True))
    return found


def timing(ramp):
    width = ramp + SETTLE
    fall_start = EDGE_START + width
    stop = fall_start + width
    step = ramp / STEPS_PER_RAMP
    return width, fall_start, stop, step


def swings(state, thresholds):
    """The share of VDD that each edge's charge is divided by: the whole swing for an input, and up to
    the output threshold for a three-state output with its driver off."""
    if not state.bus:
        return 1.0, 1.0
    if thresholds is None:
        raise InputError(f"{state.cell} {state.pin}: the library's thresholds cannot be used, so the charge of a three-state output has no end")
    return thresholds.output["rise"], 1 - thresholds.output["fall"]


def windows(state, ramp, bus_ramp, thresholds):
    """The ramp, the charge windows (rise from, to, fall from, to), the stop and the step of one state."""
    ramp = bus_ramp if state.bus else ramp
    width, fall_start, stop, step = timing(ramp)
    rise_swing, fall_swing = swings(state, thresholds)
    if state.bus:
        return ramp, (0.0, EDGE_START + rise_swing * ramp, fall_start, fall_start + fall_swing * ramp), stop, step
    return ramp, (0.0, fall_start, fall_start, stop), stop, step


def solves(cell, state_list, corner, ramp, prefix, bus_ramp, thresholds):
    out = []
    vdd = corner.vdd
    holdable = [pin.name for pin in cell.outputs if pin.three_state]
    for index, state in enumerate(state_list):
        state_ramp, (rise_from, rise_to, fall_from, fall_to), stop, step = windows(state, ramp, bus_ramp, thresholds)
        width = timing(state_ramp)[0]
        edge = (0.0, vdd, EDGE_START, state_ramp, state_ramp, width - state_ramp, 4 * width)
        sources = {}
        for rail in spice.RAILS:
            sources[spice.source_name(rail)] = spice.Source(vdd if rail in spice.SUPPLIES else 0.0)
        for pin in cell.inputs:
            if pin == state.pin:
                sources[spice.source_name(pin)] = spice.Source(0.0, edge)
            else:
                sources[spice.source_name(pin)] = spice.Source(vdd if state.assignment[pin] else 0.0)
        holds = {}
        loads = {}
        driven = None
        for pin in holdable:
            resistor, source = spice.hold_names(pin)
            if pin == state.pin:
                sources[source] = spice.Source(0.0, edge)
                holds[resistor] = spice.SHORT_OHMS
                driven = source
            else:
                sources[source] = spice.Source(0.0)
                holds[resistor] = spice.OPEN_OHMS
        for output in cell.outputs:
            # A driven Z carries no external load, so the source sees Z alone.
            loads[spice.load_name(output.name)] = 0.0 if output.name == state.pin else LOAD
        driven = driven or spice.source_name(state.pin)
        identifier = f"{prefix}{index}"
        out.append(spice.Solve(
            identifier=identifier,
            analysis=f"tran {spice.number(step)} {spice.number(stop)} 0 {spice.number(step)}",
            options=dict(OPTIONS),
            sources=sources, holds=holds, loads=loads,
            vectors=["q_rise", "q_fall"],
            measures=[
                f"meas tran q_rise integ i({driven}) from={spice.number(rise_from)} to={spice.number(rise_to)}",
                f"meas tran q_fall integ i({driven}) from={spice.number(fall_from)} to={spice.number(fall_to)}",
            ],
        ))
    return out


def evaluate(state, result, vdd, thresholds):
    charge = Charge(state)
    if result is None:
        charge.failure = "no output for this transient"
        return charge
    problems = [line for line in result.messages if line.lower().startswith("error") or "too small" in line.lower() or "aborted" in line.lower()]
    if problems:
        charge.failure = "ngspice: " + problems[0]
        return charge
    if not result.complete or "q_rise" not in result.data or "q_fall" not in result.data:
        charge.failure = "the transient printed no charge"
        return charge

    # the source delivers the rising edge's charge, so its branch current is negative there
    rise_swing, fall_swing = swings(state, thresholds)
    charge.rise = -result.data["q_rise"] / (rise_swing * vdd)
    charge.fall = result.data["q_fall"] / (fall_swing * vdd)
    if charge.rise <= 0 or charge.fall <= 0:
        charge.failure = f"charge of the wrong sign ({charge.rise:.3e} F rise, {charge.fall:.3e} F fall)"
    return charge
