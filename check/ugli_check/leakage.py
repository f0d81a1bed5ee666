# Leakage operating points

import dataclasses
import re

from . import logic
from . import spice
from .errors import InputError

GMIN = 1e-17
RUNGS = ((1e-5, 1e-19), (1e-5, 1e-18), (1e-4, 1e-17), (1e-3, 1e-15))
ITERATIONS = 5000
MATRICES = ("sparse", "klu")
ABSTOL_MARGIN = 100.0
INPUT_LIMIT = 10.0
BALANCE_FRACTION = 1e-3
REFERENCES = ("ground", "supply")


@dataclasses.dataclass
class Point:
    cell: str
    assignment: dict
    when: str
    literals: frozenset
    hold_pin: str = None
    hold_level: int = None
    free_pins: tuple = ()

    @property
    def label(self):
        if self.hold_pin:
            return f"{self.hold_pin} at {'VDD' if self.hold_level else '0'}"
        return f"{self.free_pins[0]} free"


@dataclasses.dataclass
class Outcome:
    point: Point
    power: float = None
    current: float = None
    hold_current: float = None
    rung: tuple = None
    rejected: list = dataclasses.field(default_factory=list)


def points(cell):
    inputs = cell.inputs
    found = []
    for assignment in logic.assignments(inputs):
        when = logic.when_text(assignment, inputs)
        literals = frozenset(assignment.items())
        disabled = [pin.name for pin in cell.outputs if pin.three_state and logic.evaluate(logic.parse(pin.three_state), assignment)]
        free = tuple(pin.name for pin in cell.outputs if pin.name not in disabled)
        if len(disabled) > 1:
            raise InputError(f"cell {cell.short} disables more than one output in {when}")
        if disabled:
            for level in (0, 1):
                found.append(Point(cell.short, assignment, when, literals, disabled[0], level, free))
        else:
            found.append(Point(cell.short, assignment, when, literals, None, None, free))
    return found


def levels(point, vdd, reference):
    """Source levels of a point; the supply reference shifts every source down by VDD."""
    shift = 0.0 if reference == "ground" else -vdd
    sources = {}
    for rail in spice.RAILS:
        sources[spice.source_name(rail)] = (vdd if rail in spice.SUPPLIES else 0.0) + shift
    for pin, level in point.assignment.items():
        sources[spice.source_name(pin)] = (vdd if level else 0.0) + shift
    return sources


def solves(cell, point_list, corner, prefix):
    out = []
    holdable = [pin.name for pin in cell.outputs if pin.three_state]
    vectors = None
    for index, point in enumerate(point_list):
        for rung_index, (reltol, abstol) in enumerate(RUNGS):
            for reference in REFERENCES:
                sources = {name: spice.Source(level) for name, level in levels(point, corner.vdd, reference).items()}
                holds = {}
                for pin in holdable:
                    resistor, source = spice.hold_names(pin)
                    held = pin == point.hold_pin
                    level = (corner.vdd if held and point.hold_level else 0.0) + (0.0 if reference == "ground" else -corner.vdd)
                    sources[source] = spice.Source(level)
                    holds[resistor] = spice.SHORT_OHMS if held else spice.OPEN_OHMS
                loads = {spice.load_name(pin.name): 0.5e-15 for pin in cell.outputs}
                vectors = [f"i({name})" for name in sources]
                for matrix in MATRICES:
                    options = {"gmin": GMIN, "reltol": reltol, "abstol": abstol, "itl1": ITERATIONS, matrix: True}
                    out.append(spice.Solve(
                        identifier=f"{prefix}{index}.{rung_index}.{reference}.{matrix}",
                        analysis="op", options=options,
                        sources=sources, holds=holds, loads=loads, vectors=vectors, reset=True,
                    ))
    return out


FINAL_STEPPING = re.compile(r"(gmin|source) stepping (completed|failed)", re.IGNORECASE)


def convergence(result):
    """Reasons why ngspice's own messages reject a solve, empty when none does."""
    reasons = []
    if result is None:
        return ["no output for this solve"]
    stepping = [match.group(2).lower() for line in result.messages for match in [FINAL_STEPPING.search(line)] if match]
    if stepping and stepping[-1] == "failed":
        reasons.append("the last stepping method failed")
    for line in result.messages:
        lowered = line.lower()
        if "transient op" in lowered:
            reasons.append("ngspice fell back to its transient operating point")
            break
    for line in result.messages:
        lowered = line.lower()
        if "iteration limit" in lowered or lowered.startswith("error") or "singular" in lowered or "aborted" in lowered:
            reasons.append(f"ngspice: {line}")
    if not result.complete:
        reasons.append("the solve printed no data")
    return reasons


def evaluate(point, results, corner, prefix, index, node_count, gate_current):
    outcome = Outcome(point)
    vdd = corner.vdd
    for rung_index, (reltol, abstol) in enumerate(RUNGS):
        rung = f"reltol {reltol:g}, abstol {abstol:g}"
        reasons = []
        solved = {}
        # Each reference counts on the first linear solver whose solve converges
        for reference in REFERENCES:
            found = []
            for matrix in MATRICES:
                result = results.get(f"{prefix}{index}.{rung_index}.{reference}.{matrix}")
                found = convergence(result)
                if not found:
                    break
            reasons.extend(f"{reference} reference ({', '.join(MATRICES)}): {reason}" for reason in found)
            solved[reference] = result
        if reasons:
            outcome.rejected.append((rung, "; ".join(reasons)))
            continue

        # each source's current from the solve that puts it at 0 V
        ground = levels(point, vdd, "ground")
        currents = {}
        for name, level in ground.items():
            reference = "ground" if level == 0.0 else "supply"
            key = f"i({name})"
            if key not in solved[reference].data:
                reasons.append(f"no current for {name}")
                continue
            currents[name] = (level, solved[reference].data[key])
        hold_current = None
        if point.hold_pin:
            _, source = spice.hold_names(point.hold_pin)
            reference = "supply" if point.hold_level else "ground"
            key = f"i({source})"
            if key not in solved[reference].data:
                reasons.append(f"no current for {source}")
            else:
                currents[source] = (vdd if point.hold_level else 0.0, solved[reference].data[key])
                hold_current = -solved[reference].data[key]
        if reasons:
            outcome.rejected.append((rung, "; ".join(reasons)))
            continue

        returned = sum(current for level, current in currents.values() if level == 0.0)
        supplied = -sum(current for level, current in currents.values() if level != 0.0)
        largest = max(abs(current) for _, current in currents.values())
        tolerance = node_count * GMIN * vdd + BALANCE_FRACTION * largest
        if abs(returned - supplied) > tolerance:
            reasons.append(f"currents do not balance ({returned - supplied:.3e} A against {tolerance:.3e} A)")
        if returned <= 0 or supplied <= 0:
            reasons.append(f"delivered power is not positive ({returned:.3e} A returned, {supplied:.3e} A supplied)")
        if not gate_current:
            limit = INPUT_LIMIT * GMIN * vdd
            for pin in point.assignment:
                _, current = currents[spice.source_name(pin)]
                if abs(current) > limit:
                    reasons.append(f"input {pin} carries {current:.3e} A, above {limit:.1e} A")
        if returned < ABSTOL_MARGIN * abstol:
            reasons.append(f"current {returned:.3e} A is under {ABSTOL_MARGIN:g} times abstol")
        if reasons:
            outcome.rejected.append((rung, "; ".join(reasons)))
            continue
        outcome.current = returned
        outcome.power = returned * vdd
        outcome.hold_current = hold_current
        outcome.rung = rung
        return outcome
    return outcome
