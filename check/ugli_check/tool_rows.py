# Pending rows for the signoff command's three-state arc items

import dataclasses
import json
import re
from pathlib import Path

from . import logic
from .errors import InputError

ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<arc>[^/]+)/(?P<edge>rise|fall)(?P<rest>/.*)?$")
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLEW = re.compile(rf"\bat slew {NUMBER} ps\b")
LOAD = re.compile(rf"\bload {NUMBER} fF\b")
TABLE = re.compile(rf"\bthe table gives {NUMBER} ps\b")
NGSPICE = re.compile(rf"\bngspice {NUMBER} ps\b")
REASON = "the command puts the whole index outside Z as external load, so it times Z's own capacitance twice (R20)"


@dataclasses.dataclass
class Item:
    name: str
    cell: str
    corner: str
    quantity: str
    related: str
    output: str
    edge: str
    slew: float
    load: float
    table: float
    command: float


def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"signoff report {path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"signoff report {path} is not JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise InputError(f"signoff report {path} has no arcs check")
    items = checks["arcs"].get("items") if isinstance(checks["arcs"], dict) else None
    if not isinstance(items, list):
        raise InputError(f"signoff report {path}: the arcs check has no list of items")
    return items


def figure(pattern, text, what, name):
    match = pattern.search(text)
    if not match:
        raise InputError(f"item {name}: the text gives no {what}: {text!r}")
    return float(match.group(1))


def command_figure(item, table, name):
    """The command's ngspice figure: the one in the text, else the end of ngspice_ps furthest from the table."""
    match = NGSPICE.search(item.get("text", ""))
    if match:
        return float(match.group(1))
    values = item.get("ngspice_ps")
    if isinstance(values, list) and values and all(isinstance(value, (int, float)) for value in values):
        return max(values, key=lambda value: abs(value - table))
    raise InputError(f"item {name}: neither the text nor ngspice_ps gives the command's ngspice figure")


def three_state_data_arc(lib, cell_name, related, output):
    cell = lib.cells.get(cell_name)
    if cell is None:
        return None
    pin = cell.pins.get(output)
    if pin is None or not pin.three_state or not pin.function:
        return None
    if related not in logic.variables(logic.parse(pin.function)):
        return None
    return cell


def select(items, libraries, prefix):
    """Failing items on three-state data arcs, parsed; (items, skipped lines, problems)."""
    chosen, skipped, problems = [], [], []
    for raw in items:
        name = str(raw.get("name", "")) if isinstance(raw, dict) else ""
        match = ITEM.match(name)
        if not match:
            continue
        status = raw.get("status")
        arc = match.group("arc").split("~")[0]
        related, _, output = arc.partition("-")
        cell_name = match.group("cell").removeprefix(prefix)
        corner = match.group("corner")
        lib = libraries.get(corner)
        if lib is None:
            if status == "fail":
                problems.append(f"item {name} is at corner {corner}, and no --lib of that corner was given")
            continue
        if cell_name not in lib.cells:
            if status == "fail":
                problems.append(f"item {name}: cell {cell_name} is not in {lib.path}")
            continue
        if three_state_data_arc(lib, cell_name, related, output) is None:
            skipped.append(f"skip {name}: not a data arc of a three-state cell")
            continue
        if status == "pass":
            continue
        if status != "fail":
            problems.append(f"item {name} has status {status!r}, so the command gave no figure to set a row on")
            continue
        text = str(raw.get("text", ""))
        try:
            table = raw.get("table_ps")
            if not isinstance(table, (int, float)):
                table = figure(TABLE, text, "table figure", name)
            chosen.append(Item(
                name, cell_name, corner, match.group("kind"), related, output, match.group("edge"),
                figure(SLEW, text, "slew", name) * 1e-12, figure(LOAD, text, "load", name) * 1e-15,
                float(table) * 1e-12, command_figure(raw, float(table), name) * 1e-12,
            ))
        except InputError as error:
            problems.append(str(error))
    return chosen, skipped, problems


def row(item, external, checker):
    relative = (item.table - checker) / checker
    return (f"ugli:arcs:{item.name}  tool: {REASON}; at slew {item.slew * 1e12:.4g} ps and index {item.load * 1e15:.4g} fF"
            f" the table gives {item.table * 1e12:.4g} ps and the command's ngspice {item.command * 1e12:.4g} ps;"
            f" the checker at the index less Z's {item.edge}_capacitance ({external * 1e15:.4g} fF external) gives {checker * 1e12:.4g} ps"
            f" ({relative:+.1%} from the table)")
