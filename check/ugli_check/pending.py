# Pending-row rule

import dataclasses
import re
from pathlib import Path

from .errors import InputError

ACCURACY = ("ugli:arcs:", "ugli:reference", "unseen:", "path:")
OTHER_KINDS = ("brief:", "leak:", "miss:", "arc:", "ugli:liberty:")
UNITS = ("fs", "ps", "ns", "us", "aF", "fF", "pF", "%", "mV", "V", "fA", "pA", "nA", "uA", "mA", "fW", "pW", "nW", "uW", "mW", "ohm", "kohm", "MHz", "GHz")
FIGURE = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?\s*(?:" + "|".join(re.escape(unit) for unit in sorted(UNITS, key=len, reverse=True)) + r")(?![A-Za-z])")


@dataclasses.dataclass
class Row:
    line: int
    key: str
    reason: str


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"pending list {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, _, reason = stripped.partition(" ")
        rows.append(Row(number, key, reason.strip()))
    return rows


def has_figure(reason, word):
    """True when some use of word is followed, before the next semicolon, by a number with a unit."""
    for match in re.finditer(rf"\b{word}\b", reason):
        clause = reason[match.end():].split(";", 1)[0]
        if FIGURE.search(clause):
            return True
    return False


def accuracy(key):
    return key.startswith(ACCURACY)


def judge(row):
    """Why a row breaks the rule, or None when it keeps it."""
    if not row.reason:
        return "the row gives no reason"
    if row.key.startswith(OTHER_KINDS):
        return None
    tool = row.reason.startswith("tool:")
    if accuracy(row.key) and not tool:
        return "an accuracy item needs a reason that starts with tool:"
    if tool:
        missing = [word for word in ("command", "checker") if not has_figure(row.reason, word)]
        if missing:
            return "the tool: reason gives no figure with a unit after " + " or ".join(f'"{word}"' for word in missing)
    return None


def check(path):
    """Every row with its problem, or None for a row that keeps the rule."""
    return [(row, judge(row)) for row in read(path)]
