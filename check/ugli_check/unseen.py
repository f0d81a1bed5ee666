# Unseen points between table entries

import dataclasses
import math
from pathlib import Path

from . import files
from . import interpolate
from . import timing
from .errors import InputError

# Take a point within 0.01% of an index value as lying on it, because the file and the library both round to six digits
ON_INDEX = 1e-4
SLEW_UNIT = 1e-9
LOAD_UNIT = 1e-12


@dataclasses.dataclass
class Given:
    """One point of the file, in seconds and farads."""
    cell: str
    pin: str
    output: str
    slew: float
    load: float
    kind: str

    @property
    def where(self):
        return f"{self.cell} {self.pin}-{self.output} point slew {self.slew / SLEW_UNIT:g} ns, load {self.load / LOAD_UNIT:g} pF ({self.kind})"


@dataclasses.dataclass
class Unseen:
    given: Given
    point: timing.Point
    expected: dict


@dataclasses.dataclass
class PointFile:
    path: Path
    seed: int
    digest: str
    arcs: dict
    problems: list

    @property
    def count(self):
        return sum(len(points) for points in self.arcs.values())


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_point(item, arc_text, number):
    """A Given from one inline table, or the reason it cannot be read."""
    where = f"{arc_text} point {number}"
    if not isinstance(item, dict):
        return None, f"{where} is not a table"
    missing = [key for key in ("slew_ns", "load_pf", "kind") if key not in item]
    if missing:
        return None, f"{where} has no {' and no '.join(missing)}"
    slew, load, kind = item["slew_ns"], item["load_pf"], item["kind"]
    if not finite(slew) or slew <= 0:
        return None, f"{where}: slew_ns {slew!r} is not a positive number"
    if not finite(load) or load < 0:
        return None, f"{where}: load_pf {load!r} is not a number of at least 0"
    if not isinstance(kind, str) or not kind:
        return None, f"{where}: kind {kind!r} is not a name"
    return (slew * SLEW_UNIT, load * LOAD_UNIT, kind), None


def load(path):
    """The unseen points by (cell, pin, output); a garbled arc or point is kept as a problem."""
    path = Path(path)
    data = files.read_toml(path, "unseen points")
    seed = data.get("seed")
    digest = data.get("index_lists_sha256")
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool)):
        raise InputError(f"unseen points {path}: seed {seed!r} is not an integer")
    if digest is not None and not isinstance(digest, str):
        raise InputError(f"unseen points {path}: index_lists_sha256 {digest!r} is not text")
    arcs = data.get("arc")
    if not isinstance(arcs, list) or not arcs:
        raise InputError(f"unseen points {path} hold no [[arc]] tables")

    found, problems = {}, []
    for number, arc in enumerate(arcs, 1):
        names = [arc.get(key) for key in ("cell", "pin", "output")] if isinstance(arc, dict) else [None]
        if not all(isinstance(name, str) and name for name in names):
            problems.append(f"{path.name} arc {number} does not name its cell, pin and output")
            continue
        key = tuple(names)
        arc_text = f"{path.name} arc {number} ({key[0]} {key[1]}-{key[2]})"
        if key in found:
            problems.append(f"{arc_text} is listed twice")
            continue
        points = arc.get("points")
        if not isinstance(points, list) or not points:
            problems.append(f"{arc_text} has no points")
            found[key] = []
            continue
        found[key] = []
        for index, item in enumerate(points, 1):
            values, problem = read_point(item, arc_text, index)
            if problem:
                problems.append(problem)
            else:
                found[key].append(Given(*key, *values))
    return PointFile(path, seed, digest, found, problems)


def merge(files):
    """One PointFile of several, each arc holding the points of every file in their order."""
    if not files:
        raise InputError("no file of unseen points is given")
    arcs, problems = {}, []
    for found in files:
        problems.extend(found.problems)
        for key, given in found.arcs.items():
            arcs.setdefault(key, []).extend(given)
    first = files[0]
    return PointFile(Path(" and ".join(str(found.path) for found in files)), first.seed, first.digest, arcs, problems)


def on_index(value, axis):
    return any(abs(value - item) <= ON_INDEX * abs(item) for item in axis)


def prepare(plan, given):
    """The point to simulate and each table's interpolated value, or the reason the point is refused."""
    arc = plan.arc
    totals = {edge: given.load + arc.z_of(edge) for edge in timing.EDGES}
    expected = {}
    for name, table in plan.tables.items():
        total = totals[timing.TABLE_EDGES[name][0]]
        index = f"load index {total / LOAD_UNIT:.9g} pF"
        if on_index(given.slew, table.slews):
            return None, f"{given.where}: the slew lies on an index_1 value of {name}, so the point is not unseen"
        if on_index(total, table.loads):
            return None, f"{given.where}: the {index} lies on an index_2 value of {name}, so the point is not unseen"
        if not table.slews[0] <= given.slew <= table.slews[-1]:
            return None, (f"{given.where}: the slew lies outside {name}'s index_1 ({table.slews[0] / SLEW_UNIT:g} to {table.slews[-1] / SLEW_UNIT:g} ns),"
                          " and the checker never extrapolates")
        if not table.loads[0] <= total <= table.loads[-1]:
            return None, (f"{given.where}: the {index} lies outside {name}'s index_2 ({table.loads[0] / LOAD_UNIT:g} to {table.loads[-1] / LOAD_UNIT:g} pF),"
                          " and the checker never extrapolates")
        try:
            expected[name] = interpolate.bilinear(table.slews, table.loads, table.values, given.slew, total)
        except InputError as error:
            return None, f"{given.where}, {index}, {name}: {error}"
    return Unseen(given, timing.Point(given.slew, given.load, totals), expected), None


def attach(points, plans, lib, simulated, planned):
    """Hang each point on its arc's plan; returns failures and arcs left unchecked.

    simulated names the cells chosen for simulation, and planned the cells whose arcs were planned.
    """
    failures = list(points.problems)
    skipped = []
    by_arc = {(plan.arc.cell, plan.arc.related, plan.arc.output): plan for cell_plans in plans.values() for plan in cell_plans}

    # arcs of the file
    for key, given in points.arcs.items():
        cell, pin, output = key
        text = f"{cell} {pin}-{output}"
        if cell not in lib.cells:
            failures.append(f"{text}: the library has no cell {cell}, so its {len(given)} unseen points have no arc")
            continue
        if not has_arc(lib.cells[cell], pin, output):
            failures.append(f"{text}: the library has no combinational arc from {pin} to {output}, so its {len(given)} unseen points have no arc")
            continue
        if cell not in simulated:
            skipped.append(f"{len(given)} unseen points of {text}")
            continue
        if cell not in planned:
            failures.append(f"{text}: cell {cell} is not simulated (its input failure is above), so its {len(given)} unseen points are not checked")
            continue
        plan = by_arc.get(key)
        if plan is None:
            failures.append(f"{text}: the arc could not be planned (its timing failure is above), so its {len(given)} unseen points are not checked")
            continue
        for item in given:
            unseen, problem = prepare(plan, item)
            if problem:
                failures.append(problem)
            else:
                plan.unseen.append(unseen)

    # arcs of the library
    for key, plan in by_arc.items():
        if not points.arcs.get(key):
            failures.append(f"{key[0]} {key[1]}-{key[2]}: the arc has no unseen point in {points.path}")
    return failures, skipped


def has_arc(cell, pin, output):
    found = cell.pins.get(output)
    if found is None or found.direction != "output":
        return False
    return any(group.related == pin and group.kind == "combinational" for group in found.timing)
