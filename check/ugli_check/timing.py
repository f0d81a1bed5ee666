# Delay and transition transients

import dataclasses
from pathlib import Path

from . import logic
from . import spice

EDGE_START = 0.1e-9
SETTLE_BASE = 2e-9
SETTLE_PER_FARAD = 1e5
# Let the window grow faster with load than the step, because a weak output such as a2111oi_0's rising Y settles slowly
WINDOW_PER_FARAD = 3e5
STEPS_PER_EDGE = 25
SETTLED = 0.01
STARTED = 0.1
OTHER_LOAD = 0.5e-15
# Name the linear solver, because a leakage solve before may have left KLU set
OPTIONS = {"gmin": 1e-15, "reltol": 1e-6, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-18, "itl4": 50, "sparse": True}
EDGES = ("rise", "fall")
TABLE_EDGES = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "transition"),
    "fall_transition": ("fall", "transition"),
}
SENSES = {(True,): "positive_unate", (False,): "negative_unate", (False, True): "non_unate"}
Z_ATTRIBUTES = {
    "rise_capacitance": "so the external load of the cell_rise and rise_transition entries is unknown",
    "fall_capacitance": "so the external load of the cell_fall and fall_transition entries is unknown",
    "capacitance": "so the transient windows, which grow with it, are unknown",
}
# Take two external loads within this share of the index as one point, because each edge's index is written
# to ten digits and the same external load comes back from the two a few parts in 1e10 apart
SAME_LOAD = 1e-6


class MeasureError(Exception):
    pass


@dataclasses.dataclass
class State:
    assignment: dict
    follows: bool

    @property
    def label(self):
        return " ".join(f"{pin}={int(level)}" for pin, level in self.assignment.items()) or "no side input"


@dataclasses.dataclass
class Arc:
    cell: str
    output: str
    related: str
    states: list
    timing: object = None
    z_capacitance: float = None
    z_edges: dict = None

    @property
    def name(self):
        return f"{self.related}-{self.output}"

    def z_of(self, edge):
        return 0.0 if self.z_edges is None else self.z_edges[edge]


@dataclasses.dataclass
class Point:
    slew: float
    external: float
    totals: dict = None

    def total(self, edge):
        return None if self.totals is None else self.totals[edge]

    def label(self, edge):
        text = f"slew {self.slew * 1e12:.4g} ps, "
        if self.totals is None:
            return text + f"external load {self.external * 1e15:.4g} fF"
        return text + f"load {self.totals[edge] * 1e15:.4g} fF ({self.external * 1e15:.4g} fF external)"


@dataclasses.dataclass
class Plan:
    arc: Arc
    tables: dict
    points: list
    unseen: list = dataclasses.field(default_factory=list)
    entries: dict = dataclasses.field(default_factory=dict)

    def point_of(self, name, slew, load):
        return self.entries[(name, slew, load)]


@dataclasses.dataclass
class Trial:
    identifier: str
    arc: Arc
    point: int
    state: State
    ramps: dict
    stops: dict
    step: float

    def solve_name(self, edge):
        return f"{self.identifier}_{edge}"


@dataclasses.dataclass
class Edge:
    delay: float = None
    transition: float = None
    failure: str = None


@dataclasses.dataclass
class Outcome:
    trial: Trial
    edges: dict


# Side states

def states(cell, output, related):
    """Assignments of the other inputs in which the output is driven and follows the related pin."""
    pin = cell.pins[output]
    function = logic.parse(pin.function)
    disabled = logic.parse(pin.three_state) if pin.three_state else None
    others = [name for name in cell.inputs if name != related]
    found = []
    for assignment in logic.assignments(others):
        low = dict(assignment, **{related: False})
        high = dict(assignment, **{related: True})
        if disabled is not None and (logic.evaluate(disabled, low) or logic.evaluate(disabled, high)):
            continue
        before, after = logic.evaluate(function, low), logic.evaluate(function, high)
        if before != after:
            found.append(State(assignment, after))
    return found


def sense_of(state_list):
    return SENSES.get(tuple(sorted({state.follows for state in state_list})))


# Library arcs

def plan(lib, cell):
    """Arcs to simulate, failures found before any simulation, and timing groups left to other tools."""
    plans, failures, skipped = [], [], []
    for pin in cell.outputs:
        kind = "three-state output" if pin.three_state else "output"
        data = [name for name in cell.inputs if name in logic.variables(logic.parse(pin.function))] if pin.function else []
        if not pin.timing:
            failures.append(f"{cell.short} {pin.name}: the library writes no timing group on this {kind}, so no arc can be checked")
            continue
        for timing in pin.timing:
            if timing.kind != "combinational":
                skipped.append(f"{cell.short} {pin.name} related {timing.related or 'none'}, {timing.kind}")
            elif timing.related not in data:
                failures.append(f"{cell.short} {pin.name}: a combinational timing group has related_pin {timing.related or 'none'},"
                                f" which is not an input of {pin.name}'s function {pin.function or 'none'}")
        for related in data:
            groups = [timing for timing in pin.timing if timing.related == related and timing.kind == "combinational"]
            if not groups:
                failures.append(f"{cell.short} {pin.name}: no combinational timing group with related_pin {related}")
            for timing in groups:
                found = arc_plan(lib, cell, pin, timing, failures)
                if found:
                    plans.append(found)
    return plans, failures, skipped


def arc_plan(lib, cell, pin, timing, failures):
    where = f"{cell.short} {timing.related}-{pin.name}"
    if lib.thresholds is None:
        failures.append(f"{where}: the library's thresholds cannot be used ({lib.threshold_problem})")
        return None
    for problem in timing.problems:
        failures.append(f"{where}: {problem}")
    tables = {}
    for name in TABLE_EDGES:
        table = timing.tables.get(name)
        if table is None:
            failures.append(f"{where}: the timing group has no {name} table")
        elif table.problem:
            failures.append(f"{where} {name}: {table.problem}")
        else:
            tables[name] = table
    if pin.three_state:
        lacking = [attribute for attribute in Z_ATTRIBUTES if attribute not in pin.capacitance]
        for attribute in lacking:
            failures.append(f"{where}: the library writes no {attribute} on {pin.name}, {Z_ATTRIBUTES[attribute]}")
        if lacking:
            return None
    state_list = states(cell, pin.name, timing.related)
    if not state_list:
        failures.append(f"{where}: no side state drives {pin.name} and makes it follow {timing.related}")
        return None
    expected = sense_of(state_list)
    if timing.sense is not None and timing.sense != expected:
        failures.append(f"{where}: timing_sense is {timing.sense}, but {pin.name} = {pin.function} makes the arc {expected}")
    if not tables:
        return None

    # A three-state output is a load on its own net, and OpenSTA adds it edge by edge, so each edge's index holds Z's own
    # value for that edge. The mean stays on the arc, because the transient window grows with it.
    arc = Arc(cell.short, pin.name, timing.related, state_list, timing)
    if pin.three_state:
        arc.z_capacitance = pin.capacitance["capacitance"] * lib.capacitance_unit
        arc.z_edges = {edge: pin.capacitance[f"{edge}_capacitance"] * lib.capacitance_unit for edge in EDGES}

    # take one point per distinct slew and external load of the four tables
    found = Plan(arc, tables, [])
    indexed = set()
    for name, table in tables.items():
        edge = TABLE_EDGES[name][0]
        for slew in table.slews:
            for load in table.loads:
                external = load - arc.z_of(edge)
                number = next((number for number, point in enumerate(found.points)
                               if point.slew == slew and abs(point.external - external) <= SAME_LOAD * abs(load)), None)
                if number is None:
                    found.points.append(Point(slew, external, {other: external + arc.z_of(other) for other in EDGES}))
                    number = len(found.points) - 1
                if (number, edge) not in indexed:
                    found.points[number].totals[edge] = load
                    indexed.add((number, edge))
                found.entries[(name, slew, load)] = number
    return found


# Transients

def settle_time(point, arc, per_farad=None):
    load = point.external + (arc.z_capacitance or 0.0)
    return SETTLE_BASE + (WINDOW_PER_FARAD if per_farad is None else per_farad) * load


def trials(arc, points, thresholds, prefix, step_factor=1.0):
    """One trial per point and side state, each with a transient per input edge; points with a negative external load get none."""
    out = []
    for index, point in enumerate(points):
        if point.external < 0:
            continue
        ramps = {edge: thresholds.ramp(point.slew, edge) for edge in EDGES}
        settle = settle_time(point, arc)
        stops = {edge: EDGE_START + ramps[edge] + settle for edge in EDGES}
        step = (max(ramps.values()) + settle_time(point, arc, SETTLE_PER_FARAD)) / STEPS_PER_EDGE * step_factor
        for state in arc.states:
            identifier = f"{prefix}{len(out)}"
            out.append(Trial(identifier, arc, index, state, ramps, stops, step))
    return out


def edge_source(edge, vdd, ramp, stop):
    """A source at the old level, both in DC and at time zero, with one ramp to the new level that never returns before stop."""
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return spice.Source(old, (old, new, EDGE_START, ramp, ramp, 2 * stop, 4 * stop))


def solves(cell, trial_list, points, vdd):
    out = []
    holdable = [pin.name for pin in cell.outputs if pin.three_state]
    for trial in trial_list:
        # rails, side inputs, holders and loads, the same for both edges
        common = {}
        for rail in spice.RAILS:
            common[spice.source_name(rail)] = spice.Source(vdd if rail in spice.SUPPLIES else 0.0)
        for pin in cell.inputs:
            if pin != trial.arc.related:
                common[spice.source_name(pin)] = spice.Source(vdd if trial.state.assignment[pin] else 0.0)
        holds = {}
        for pin in holdable:
            resistor, source = spice.hold_names(pin)
            common[source] = spice.Source(0.0)
            holds[resistor] = spice.OPEN_OHMS
        loads = {}
        for output in cell.outputs:
            loads[spice.load_name(output.name)] = points[trial.point].external if output.name == trial.arc.output else OTHER_LOAD

        for edge in EDGES:
            # Start every edge from the operating point with the related input at its old level, because
            # the internal nodes of a series stack drift for microseconds after an earlier edge
            sources = dict(common)
            sources[spice.source_name(trial.arc.related)] = edge_source(edge, vdd, trial.ramps[edge], trial.stops[edge])
            name = trial.solve_name(edge)
            out.append(spice.Solve(
                identifier=name,
                analysis=f"tran {spice.number(trial.step)} {spice.number(trial.stops[edge])} 0 {spice.number(trial.step)}",
                options=dict(OPTIONS),
                sources=sources, holds=dict(holds), loads=dict(loads),
                vectors=[],
                measures=[
                    "set wr_singlescale",
                    "set wr_vecnames",
                    f"wrdata {name}.txt v({trial.arc.related.lower()}) v({trial.arc.output.lower()})",
                ],
            ))
    return out


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no waveform {path.name}")
    times, inputs, outputs = [], [], []
    lines = path.read_text(errors="replace").splitlines()
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        try:
            time, first, second = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"waveform {path.name} has an unparsed line {line.strip()!r}") from None
        times.append(time)
        inputs.append(first)
        outputs.append(second)
    if len(times) < 2:
        raise MeasureError(f"waveform {path.name} holds fewer than two points")
    return times, inputs, outputs


# Crossings

def value_at(times, values, time):
    if time <= times[0]:
        return values[0]
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / span
    return values[-1]


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] at which values pass level in the given sense, or None."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            time = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
            if start <= time <= stop:
                return time
    return None


def sense_word(rising):
    return "rising" if rising else "falling"


def edge_figures(times, inputs, outputs, vdd, thresholds, start, stop, input_edge, output_edge):
    """Delay and transition of one output edge inside one window, or MeasureError."""
    input_rising = input_edge == "rise"
    output_rising = output_edge == "rise"
    window = f"between {start * 1e9:.4g} and {stop * 1e9:.4g} ns"

    # find the input edge
    input_level = thresholds.input[input_edge] * vdd
    input_time = crossing(times, inputs, input_level, input_rising, start, stop)
    if input_time is None:
        if crossing(times, inputs, input_level, not input_rising, start, stop) is not None:
            raise MeasureError(f"the input edge is {sense_word(not input_rising)} {window}, where a {sense_word(input_rising)} edge was driven")
        raise MeasureError(f"the input never crosses {input_level:.3g} V {window}")
    rail = 0.0 if input_rising else vdd
    level = value_at(times, inputs, start)
    if abs(level - rail) > STARTED * vdd:
        raise MeasureError(f"the input stands at {level:.3g} V at {start * 1e9:.4g} ns, not at {rail:g} V before its {sense_word(input_rising)} edge")

    # find the output edge and its transition
    output_level = thresholds.output[output_edge] * vdd
    output_time = crossing(times, outputs, output_level, output_rising, start, stop)
    if output_time is None:
        raise MeasureError(f"the output never crosses {output_level:.3g} V {sense_word(output_rising)} {window}")
    rail = 0.0 if output_rising else vdd
    level = value_at(times, outputs, start)
    if abs(level - rail) > STARTED * vdd:
        raise MeasureError(f"the output stands at {level:.3g} V at {start * 1e9:.4g} ns, not at {rail:g} V before its {sense_word(output_rising)} edge")
    lower = thresholds.lower[output_edge] * vdd
    upper = thresholds.upper[output_edge] * vdd
    first, second = (lower, upper) if output_rising else (upper, lower)
    first_time = crossing(times, outputs, first, output_rising, start, stop)
    second_time = None if first_time is None else crossing(times, outputs, second, output_rising, first_time, stop)
    if second_time is None:
        raise MeasureError(f"the output does not pass {lower:.3g} V and {upper:.3g} V {sense_word(output_rising)} {window}")

    # require the output to settle before the window ends
    final = vdd if output_rising else 0.0
    level = value_at(times, outputs, stop)
    if abs(level - final) > SETTLED * vdd:
        raise MeasureError(f"the output stands at {level:.4g} V at {stop * 1e9:.4g} ns, not within {SETTLED:.0%} of VDD of {final:g} V, so the window is too short")
    return output_time - input_time, (second_time - first_time) / thresholds.derate


def solve_problem(result, failure=None):
    """Why one transient's output cannot be measured, or None."""
    problem = None
    if result is None:
        problem = "no output for this transient"
    else:
        messages = [line for line in result.messages if line.lower().startswith("error") or "too small" in line.lower() or "aborted" in line.lower()]
        if messages:
            problem = "ngspice: " + messages[0]
        elif not result.complete:
            problem = "the transient did not finish"
    if problem and failure:
        problem += f" ({failure})"
    return problem


def evaluate(trial, results, folder, vdd, thresholds, failure=None):
    """Both output edges of one trial, each from the transient of its own input edge."""
    outcome = Outcome(trial, {})
    edges = {True: ("rise", "fall"), False: ("fall", "rise")}[trial.state.follows]
    for input_edge, output_edge in zip(EDGES, edges):
        name = trial.solve_name(input_edge)
        where = f"{trial.state.label}, {sense_word(input_edge == 'rise')} input"
        problem = solve_problem(results.get(name), failure)
        if problem:
            outcome.edges[output_edge] = Edge(failure=f"{where}: {problem}")
            continue
        try:
            waveform = read_waveform(Path(folder) / f"{name}.txt")
            delay, transition = edge_figures(*waveform, vdd, thresholds, EDGE_START, trial.stops[input_edge], input_edge, output_edge)
            outcome.edges[output_edge] = Edge(delay, transition)
        except MeasureError as error:
            outcome.edges[output_edge] = Edge(failure=f"{where}: {error}")
    return outcome


def slowest(outcomes, output_edge):
    """The side state with the largest delay of this output edge and its own figures; (None, reason) when any state failed."""
    failed = [outcome.edges[output_edge].failure for outcome in outcomes if outcome.edges[output_edge].failure]
    if failed:
        return None, "; ".join(failed)
    if not outcomes:
        return None, "no side state was simulated"
    chosen = outcomes[0]
    for outcome in outcomes[1:]:
        if outcome.edges[output_edge].delay > chosen.edges[output_edge].delay:
            chosen = outcome
    return chosen, None


def point_arc(lib, cell, related, output=None):
    """The arc from an input to the output that follows it, for a single point outside the library's tables."""
    if related not in cell.inputs:
        raise MeasureError(f"{cell.short} has no input {related}")
    candidates = [pin for pin in cell.outputs if pin.function and related in logic.variables(logic.parse(pin.function))]
    if output is not None:
        candidates = [pin for pin in candidates if pin.name == output]
    if not candidates:
        raise MeasureError(f"{cell.short}: no output's function depends on {related}")
    if len(candidates) > 1:
        raise MeasureError(f"{cell.short}: the functions of {', '.join(pin.name for pin in candidates)} depend on {related}, so name one output")
    pin = candidates[0]
    state_list = states(cell, pin.name, related)
    if not state_list:
        raise MeasureError(f"{cell.short}: no side state drives {pin.name} and makes it follow {related}")
    written = pin.capacitance.get("capacitance")
    edges = {edge: pin.capacitance[f"{edge}_capacitance"] * lib.capacitance_unit for edge in EDGES if f"{edge}_capacitance" in pin.capacitance}
    return Arc(cell.short, pin.name, related, state_list, None, None if written is None else written * lib.capacitance_unit, edges or None)


def prepare(cell, jobs, lib, step_factor=1.0):
    """Solves of several (arc, points) jobs for one deck, and the trials of each job; a job may name its own step factor third."""
    solve_list, grouped = [], []
    for number, job in enumerate(jobs):
        arc, points = job[:2]
        trial_list = trials(arc, points, lib.thresholds, f"T{number}_", job[2] if len(job) > 2 else step_factor)
        solve_list += solves(cell, trial_list, points, lib.corner.vdd)
        grouped.append(trial_list)
    return solve_list, grouped


def collect(grouped, run, folder, lib):
    return [[evaluate(trial, run.results, folder, lib.corner.vdd, lib.thresholds, run.failure) for trial in trial_list] for trial_list in grouped]


def simulate(lib, cell, net, models, jobs, folder, step_factor=1.0):
    """Run (arc, points) jobs of one cell in one ngspice process; outcomes by job."""
    solve_list, grouped = prepare(cell, jobs, lib, step_factor)
    holdable = [pin.name for pin in cell.outputs if pin.three_state]
    deck = spice.render(cell.short, net, lib.corner, models, cell.inputs, [pin.name for pin in cell.outputs], holdable, solve_list)
    run = spice.run(deck, folder, cell.short)
    return run, collect(grouped, run, folder, lib)


def jobs(plans):
    """Two jobs per arc, its grid points and then its unseen points."""
    out = []
    for plan in plans:
        out.append((plan.arc, plan.points))
        out.append((plan.arc, [unseen.point for unseen in plan.unseen]))
    return out


def split(plans, outcomes):
    """(plan, grid outcomes, unseen outcomes) from the outcomes of jobs(plans)."""
    return [(plan, outcomes[2 * index], outcomes[2 * index + 1]) for index, plan in enumerate(plans)]


def figure(arc, point, outcomes, edge, quantity):
    """The checker's value at one point, the side state that gives it, and why there is none."""
    if point.external < 0:
        total = point.total(edge)
        if arc.z_edges is None:
            return None, None, f"fails: the load index {total * 1e15:.4g} fF is negative"
        return None, None, (f"fails: the index {total * 1e15:.4g} fF is less than {arc.output}'s written {edge}_capacitance {arc.z_of(edge) * 1e15:.4g} fF,"
                            f" so the external load would be {point.external * 1e15:.4g} fF")
    chosen, failure = slowest(outcomes, edge)
    if chosen is None:
        return None, None, "fails: " + failure
    return getattr(chosen.edges[edge], quantity), chosen.trial.state.label, ""


def by_point(outcomes):
    table = {}
    for outcome in outcomes:
        table.setdefault(outcome.trial.point, []).append(outcome)
    return table
