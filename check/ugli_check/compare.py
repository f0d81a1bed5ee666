# Bounds, worst entries and the shipped-leakage gate

import dataclasses
import math
import re
import statistics
from pathlib import Path

from .errors import InputError

RELATIVE_BOUND = 0.05
CURRENT_FLOOR = 10e-12
CAPACITANCE_BOUND = 0.05
TIMING_BOUND = 0.05
TIMING_FLOOR = 2e-12
SHIPPED_BOUND = 0.50
CLASSES = ("static", "three-state")


@dataclasses.dataclass
class Entry:
    check: str
    cell: str
    item: str
    point: str
    written: float
    checker: float
    unit: str
    scale: float
    limit: float = None
    source: str = ""
    note: str = ""
    detail: dict = None

    @property
    def error(self):
        if self.written is None or self.checker is None:
            return None
        return self.written - self.checker

    @property
    def relative(self):
        if self.error is None or self.checker == 0:
            return None
        return self.error / self.checker

    @property
    def usage(self):
        """Error as a fraction of its limit; above 1 fails."""
        if self.error is None or not self.limit:
            return None
        return abs(self.error) / self.limit

    @property
    def passed(self):
        return self.usage is not None and self.usage <= 1.0 and not self.note.startswith("fails")


def leakage_limit(checker, floor):
    return max(RELATIVE_BOUND * abs(checker), floor)


def power_entry(cell, item, point, written, checker, vdd, source, note=""):
    entry = Entry("leakage", cell, item, point, written, checker, "pW", 1e-12, source=source, note=note)
    if checker is not None:
        entry.limit = leakage_limit(checker, CURRENT_FLOOR * vdd)
    return entry


def current_entry(cell, item, point, written, checker, source, unit="fA", note=""):
    scale = {"fA": 1e-15, "pA": 1e-12}[unit]
    entry = Entry("leakage", cell, item, point, written, checker, unit, scale, source=source, note=note)
    if checker is not None:
        entry.limit = leakage_limit(checker, CURRENT_FLOOR)
    return entry


def capacitance_entry(cell, item, point, written, checker, source, note=""):
    entry = Entry("capacitance", cell, item, point, written, checker, "fF", 1e-15, source=source, note=note)
    if checker is not None:
        entry.limit = CAPACITANCE_BOUND * abs(checker)
    return entry


def timing_limit(checker):
    return max(TIMING_BOUND * abs(checker), TIMING_FLOOR)


def timing_entry(cell, item, point, written, checker, source, note="", check="timing", detail=None):
    entry = Entry(check, cell, item, point, written, checker, "ps", 1e-12, source=source, note=note, detail=detail)
    if checker is not None:
        entry.limit = timing_limit(checker)
    return entry


def worst(entries, key):
    """First entry with the greatest key, skipping entries whose key is None."""
    best = None
    best_value = None
    for entry in entries:
        value = key(entry)
        if value is None:
            continue
        if best is None or value > best_value:
            best, best_value = entry, value
    return best


def worst_usage(entries):
    return worst(entries, lambda entry: entry.usage)


def worst_relative(entries):
    return worst(entries, lambda entry: None if entry.relative is None else abs(entry.relative))


def worst_against_limit(entries):
    """The entry with the largest error over its limit, the larger relative error breaking a tie.

    An entry without a figure ranks above every other, because it fails and has no error to weigh.
    """
    def key(entry):
        usage = math.inf if entry.usage is None else entry.usage
        relative = math.inf if entry.relative is None else abs(entry.relative)
        return usage, relative
    return worst(entries, key)


# Pending list

def pending_rows(path, corner):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"pending list {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        identifier = stripped.split()[0]
        match = re.fullmatch(r"leak:([^/]+)/([^/]+)", identifier)
        if not match or match.group(2) != corner:
            continue
        if match.group(1) not in CLASSES:
            raise InputError(f"{path} line {number}: {identifier} names no leakage class (static, three-state)")
        rows[match.group(1)] = number
    return rows


@dataclasses.dataclass
class Vector:
    cell: str
    when: str
    written: float
    shipped: float

    @property
    def error(self):
        if self.written is None or self.shipped is None or self.shipped == 0:
            return None
        return abs(self.written - self.shipped) / self.shipped


@dataclasses.dataclass
class ClassGate:
    name: str
    vectors: list
    median: float = None
    row: int = None
    failures: list = dataclasses.field(default_factory=list)

    @property
    def misses(self):
        return self.median is not None and self.median > SHIPPED_BOUND


def shipped_gate(name, vectors, row, written, lacking, corner):
    """Judge one class from its vectors, its pending row and the cells whose leakage is or is not written."""
    gate = ClassGate(name, vectors, row=row)
    if not vectors:
        gate.failures.append(f"class {name} has no cells in the library")
    for vector in vectors:
        if vector.written is None:
            gate.failures.append(f"{vector.cell} {vector.when}: no written value")
        if vector.shipped is None:
            gate.failures.append(f"{vector.cell} {vector.when}: no shipped value")
        elif vector.shipped == 0:
            gate.failures.append(f"{vector.cell} {vector.when}: shipped value is 0")
    if not gate.failures:
        gate.median = statistics.median(vector.error for vector in vectors)
        if gate.misses and row is None:
            gate.failures.append(f"class {name} median {gate.median:.1%} is past {SHIPPED_BOUND:.0%} and signoff/pending has no row leak:{name}/{corner}")
        if not gate.misses and row is not None:
            gate.failures.append(f"class {name} median {gate.median:.1%} is within {SHIPPED_BOUND:.0%}, yet signoff/pending line {row} lists leak:{name}/{corner}")

    # groups written exactly when no row names the class
    if row is not None and written:
        gate.failures.append(f"class {name} is listed on signoff/pending, yet the library writes leakage for {', '.join(written)}")
    if row is None and lacking:
        gate.failures.append(f"class {name} has no pending row, yet the library lacks leakage groups or cell_leakage_power of {', '.join(lacking)}")
    return gate


def leakage_written(cells, three_state):
    """Cells of one class that hold any leakage_power group or cell_leakage_power."""
    return [cell.short for cell in cells.values() if cell.three_state == three_state and (cell.leakage or cell.cell_leakage is not None)]


def leakage_lacking(cells, three_state):
    """Cells of one class that lack a vector's group or cell_leakage_power."""
    lacking = []
    for cell in cells.values():
        if cell.three_state != three_state:
            continue
        if cell.cell_leakage is None or len(cell.leakage) != 2 ** len(cell.inputs):
            lacking.append(cell.short)
    return lacking
