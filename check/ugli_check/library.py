# Written Liberty

import dataclasses
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import corner as corners
from . import logic
from .errors import InputError

POWER_UNITS = {"fw": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_AXIS = "input_net_transition"
LOAD_AXIS = "total_output_net_capacitance"
THRESHOLDS = {
    "input": ("input_threshold_pct_rise", "input_threshold_pct_fall"),
    "output": ("output_threshold_pct_rise", "output_threshold_pct_fall"),
    "lower": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
    "upper": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
}


@dataclasses.dataclass
class Leakage:
    when: str
    literals: frozenset
    value: float


@dataclasses.dataclass
class Table:
    """One NLDM table with its axes in seconds and farads, rows by slew."""
    name: str
    template: str
    slews: list = None
    loads: list = None
    values: list = None
    problem: str = None


@dataclasses.dataclass
class Timing:
    related: str
    sense: str
    kind: str
    tables: dict
    problems: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    three_state: str = None
    capacitance: dict = dataclasses.field(default_factory=dict)
    timing: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Cell:
    name: str
    short: str
    pins: dict
    leakage: list
    cell_leakage: float = None

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    @property
    def three_state(self):
        return any(pin.three_state for pin in self.outputs)


@dataclasses.dataclass
class Thresholds:
    """Fractions of VDD by edge ("rise", "fall"), and the slew derate."""
    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    def ramp(self, slew, edge):
        """0 to 100% time of a straight input ramp whose table slew is slew."""
        return slew * self.derate / (self.upper[edge] - self.lower[edge])


@dataclasses.dataclass
class Library:
    path: Path
    name: str
    corner: corners.Corner
    power_unit: float
    capacitance_unit: float
    ramp: float
    smallest_slew: float
    cells: dict
    manifest: dict
    netlists: dict
    time_unit: float = 1e-9
    thresholds: Thresholds = None
    threshold_problem: str = None
    bus_ramp: float = None


def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def number(value, what):
    if isinstance(value, bool):
        raise InputError(f"{what} is not a number: {value!r}")
    if isinstance(value, (int, float)):
        return float(value)
    try:
        return float(text(value))
    except ValueError:
        raise InputError(f"{what} is not a number: {text(value)!r}") from None


def single(group, name, what, required=True):
    found = group.get_attributes(name)
    if len(found) > 1:
        raise InputError(f"{what} has {len(found)} {name} attributes")
    if not found:
        if required:
            raise InputError(f"{what} has no {name}")
        return None
    return found[0]


def unit(value, table, what):
    raw = text(value).strip().lower()
    match = re.fullmatch(r"([0-9.]*)\s*([a-z]+)", raw)
    if not match or match.group(2) not in table:
        raise InputError(f"{what} {text(value)!r} is not a known unit")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * table[match.group(2)]


def numbers(value, what):
    items = value if isinstance(value, list) else [value]
    out = []
    for item in items:
        for piece in text(item).split(","):
            out.append(number(piece.strip(), what))
    return out


def parse_manifest(raw, path):
    start = raw.find("/*")
    end = raw.find("*/", start)
    if start < 0 or end < 0:
        raise InputError(f"{path}: no header comment with the manifest")
    lines = [line.strip().lstrip("*").strip() for line in raw[start + 2:end].splitlines()]
    manifest = {}
    netlists = {}
    section = None
    for line in lines:
        match = re.fullmatch(r"kit (\S+), (\S+) view, corner (\S+), section (\S+), VDD (\S+) V, temperature (\S+) C", line)
        if match:
            manifest.update(zip(("kit", "view", "corner", "section", "vdd", "temperature"), match.groups()))
            continue
        if line.endswith("(SHA-256)"):
            section = line
            continue
        if section == "cell netlists (SHA-256)":
            words = line.split()
            if len(words) == 3 and re.fullmatch(r"[0-9a-f]{64}", words[0]):
                if words[1] in netlists:
                    raise InputError(f"{path}: manifest lists cell {words[1]} twice")
                netlists[words[1]] = (words[0], words[2])
                continue
            section = None
    if "kit" not in manifest:
        raise InputError(f"{path}: the manifest has no kit, view and corner line")
    if not netlists:
        raise InputError(f"{path}: the manifest has no cell netlists (SHA-256) lines")
    return manifest, netlists


def read_table(group, templates, time_unit, capacitance_unit):
    """A table's own axes and values; a problem is kept on the table instead of raised."""
    table = Table(group.group_name, text(group.args[0]) if group.args else "")
    try:
        variables = templates.get(table.template)
        if variables is None:
            raise InputError(f"template {table.template!r} is not defined")
        if sorted(variables) != sorted((SLEW_AXIS, LOAD_AXIS)):
            raise InputError(f"template {table.template} has variables {', '.join(variables)}, not {SLEW_AXIS} and {LOAD_AXIS}")
        first = numbers(single(group, "index_1", "table"), "index_1")
        second = numbers(single(group, "index_2", "table"), "index_2")
        rows = single(group, "values", "table")
        rows = rows if isinstance(rows, list) else [rows]
        if len(rows) != len(first):
            raise InputError(f"values has {len(rows)} rows, index_1 has {len(first)} entries")
        values = []
        for number_of_row, row in enumerate(rows, 1):
            entries = numbers(row, f"values row {number_of_row}")
            if len(entries) != len(second):
                raise InputError(f"values row {number_of_row} has {len(entries)} entries, index_2 has {len(second)}")
            values.append(entries)
        if variables[0] == LOAD_AXIS:
            first, second = second, first
            values = [list(column) for column in zip(*values)]
        table.slews = [item * time_unit for item in first]
        table.loads = [item * capacitance_unit for item in second]
        table.values = [[item * time_unit for item in row] for row in values]
        if any(slew <= 0 for slew in table.slews):
            raise InputError("an index slew is not positive")
    except InputError as error:
        table.problem = str(error)
    return table


def read_timing(group, templates, time_unit, capacitance_unit, what):
    """One timing group per related pin, with the four delay and transition tables."""
    related = single(group, "related_pin", what, required=False)
    sense = single(group, "timing_sense", what, required=False)
    kind = single(group, "timing_type", what, required=False)
    tables = {}
    problems = []
    for name in TABLES:
        found = group.get_groups(name)
        if len(found) > 1:
            problems.append(f"{name} is written {len(found)} times")
        elif found:
            tables[name] = read_table(found[0], templates, time_unit, capacitance_unit)
    out = []
    names = text(related).split() if related is not None else [None]
    for name in names:
        out.append(Timing(name, None if sense is None else text(sense), "combinational" if kind is None else text(kind), dict(tables), list(problems)))
    return out


def read_pin(group, cell_name, templates=None, time_unit=1e-9, capacitance_unit=1e-12):
    name = text(group.args[0]) if group.args else None
    if not name:
        raise InputError(f"cell {cell_name}: a pin has no name")
    what = f"cell {cell_name} pin {name}"
    direction = text(single(group, "direction", what))
    pin = Pin(name, direction)
    function = single(group, "function", what, required=False)
    if function is not None:
        pin.function = text(function)
        logic.parse(pin.function)
    three_state = single(group, "three_state", what, required=False)
    if three_state is not None:
        pin.three_state = text(three_state)
        logic.parse(pin.three_state)
    for attribute in CAPACITANCE_ATTRIBUTES:
        found = single(group, attribute, what, required=False)
        if found is not None:
            pin.capacitance[attribute] = number(found, f"{what} {attribute}")
    for timing_group in group.get_groups("timing"):
        pin.timing.extend(read_timing(timing_group, templates or {}, time_unit, capacitance_unit, f"{what} timing group"))
    return pin


def read_cell(group, prefix, templates=None, time_unit=1e-9, capacitance_unit=1e-12):
    name = text(group.args[0]) if group.args else None
    if not name:
        raise InputError("a cell has no name")
    short = name[len(prefix):] if prefix and name.startswith(prefix) else name
    pins = {}
    for pin_group in group.get_groups("pin"):
        pin = read_pin(pin_group, short, templates, time_unit, capacitance_unit)
        if pin.name in pins:
            raise InputError(f"cell {short} has pin {pin.name} twice")
        pins[pin.name] = pin
    if not any(pin.direction == "output" for pin in pins.values()):
        raise InputError(f"cell {short} has no output pin")
    inputs = [pin.name for pin in pins.values() if pin.direction == "input"]
    leakage = []
    for index, leakage_group in enumerate(group.get_groups("leakage_power")):
        what = f"cell {short} leakage_power group {index + 1}"
        when = single(leakage_group, "when", what)
        when_text = text(when)
        found = logic.literals(when_text)
        pins_named = {pin for pin, _ in found}
        if pins_named != set(inputs):
            raise InputError(f"{what}: when {when_text!r} does not fix exactly the inputs {', '.join(inputs)}")
        value = number(single(leakage_group, "value", what), f"{what} value")
        if any(entry.literals == found for entry in leakage):
            raise InputError(f"{what}: when {when_text!r} is written twice")
        leakage.append(Leakage(when_text, found, value))
    cell = Cell(name, short, pins, leakage)
    total = single(group, "cell_leakage_power", f"cell {short}", required=False)
    if total is not None:
        cell.cell_leakage = number(total, f"cell {short} cell_leakage_power")
    return cell


def ramp_time(library_group, path):
    waveforms = library_group.get_groups("normalized_driver_waveform")
    if len(waveforms) != 1:
        raise InputError(f"{path}: expected one normalized_driver_waveform, found {len(waveforms)}")
    waveform = waveforms[0]
    slews = numbers(single(waveform, "index_1", "driver waveform"), "driver waveform index_1")
    levels = numbers(single(waveform, "index_2", "driver waveform"), "driver waveform index_2")
    rows = single(waveform, "values", "driver waveform")
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise InputError(f"{path}: driver waveform values do not match index_1")
    first = numbers(rows[0], "driver waveform values")
    if len(first) != len(levels) or levels[0] != 0 or levels[-1] != 1:
        raise InputError(f"{path}: driver waveform does not run from 0 to 1")
    smallest = min(slews)
    row = numbers(rows[slews.index(smallest)], "driver waveform values")
    return smallest, row[-1] - row[0]


def largest_ramp(library_group):
    """0 to 100% time of the driver waveform at its largest slew, which drives a three-state output's charge."""
    waveform = library_group.get_groups("normalized_driver_waveform")[0]
    slews = numbers(single(waveform, "index_1", "driver waveform"), "driver waveform index_1")
    row = numbers(single(waveform, "values", "driver waveform")[slews.index(max(slews))], "driver waveform values")
    return row[-1] - row[0]


def read_thresholds(group):
    """The header's thresholds as fractions, or None and the reason when one is missing."""
    try:
        found = {}
        for key, names in THRESHOLDS.items():
            found[key] = {edge: number(single(group, name, "library"), name) / 100 for edge, name in zip(("rise", "fall"), names)}
        derate = number(single(group, "slew_derate_from_library", "library"), "slew_derate_from_library")
    except InputError as error:
        return None, str(error)
    for edge in ("rise", "fall"):
        if not 0 <= found["lower"][edge] < found["upper"][edge] <= 1:
            return None, f"slew thresholds {found['lower'][edge]:.0%} and {found['upper'][edge]:.0%} ({edge}) are not in order"
    if derate <= 0:
        return None, f"slew_derate_from_library {derate:g} is not positive"
    return Thresholds(found["input"], found["output"], found["lower"], found["upper"], derate), None


def straight_ramp(library_group, thresholds, time_unit):
    """Refuse a driver waveform that is not the straight ramp the thresholds give at each of its slews."""
    waveform = library_group.get_groups("normalized_driver_waveform")[0]
    slews = numbers(single(waveform, "index_1", "driver waveform"), "driver waveform index_1")
    levels = numbers(single(waveform, "index_2", "driver waveform"), "driver waveform index_2")
    rows = single(waveform, "values", "driver waveform")
    for slew, row in zip(slews, rows):
        times = numbers(row, "driver waveform values")
        for edge in ("rise", "fall"):
            expected = thresholds.ramp(slew, edge)
            for level, time in zip(levels, times):
                if abs(time - times[0] - level * expected) > 1e-3 * expected:
                    return (f"the driver waveform at slew {slew * time_unit * 1e12:.4g} ps reaches {level:g} of VDD after {(time - times[0]) * time_unit * 1e12:.4g} ps,"
                            f" not on the straight {edge} ramp of {expected * time_unit * 1e12:.4g} ps that the thresholds and derate give")
    return None


def templates_of(library_group):
    found = {}
    for template in library_group.get_groups("lu_table_template"):
        name = text(template.args[0]) if template.args else ""
        variables = []
        for key in ("variable_1", "variable_2", "variable_3"):
            value = single(template, key, f"lu_table_template {name}", required=False)
            if value is not None:
                variables.append(text(value))
        found[name] = tuple(variables)
    return found


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"library {path} is missing")
    raw = path.read_text(errors="replace")
    try:
        group = parse_liberty(raw)
    except Exception as error:
        raise InputError(f"library {path} does not parse: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None
    if group.group_name != "library" or not group.args:
        raise InputError(f"{path}: no library group")
    name = text(group.args[0])

    conditions = group.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise InputError(f"{path}: expected one operating_conditions group, found {len(conditions)}")
    condition = conditions[0]
    corner = corners.from_name(text(condition.args[0]))
    voltage = single(condition, "voltage", "operating_conditions")
    temperature = single(condition, "temperature", "operating_conditions")
    corners.agree(corner, number(voltage, "voltage"), number(temperature, "temperature"), "operating_conditions")
    nominal_voltage = number(single(group, "nom_voltage", "library"), "nom_voltage")
    nominal_temperature = number(single(group, "nom_temperature", "library"), "nom_temperature")
    corners.agree(corner, nominal_voltage, nominal_temperature, "nom_voltage and nom_temperature")

    power_unit = unit(single(group, "leakage_power_unit", "library"), POWER_UNITS, "leakage_power_unit")
    load_unit = single(group, "capacitive_load_unit", "library")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise InputError(f"{path}: capacitive_load_unit is garbled")
    capacitance_unit = number(load_unit[0], "capacitive_load_unit") * unit(load_unit[1], CAPACITANCE_UNITS, "capacitive_load_unit")
    time_unit = unit(single(group, "time_unit", "library"), TIME_UNITS, "time_unit")
    smallest_slew, ramp = ramp_time(group, path)
    smallest_slew *= time_unit
    ramp *= time_unit

    manifest, netlists = parse_manifest(raw, path)
    if manifest["corner"] != corner.name:
        raise InputError(f"{path}: manifest corner {manifest['corner']} differs from operating_conditions {corner.name}")
    if manifest["section"] != corner.section:
        raise InputError(f"{path}: manifest section {manifest['section']} differs from the corner's process letters {corner.section}")
    corners.agree(corner, manifest["vdd"], manifest["temperature"], "manifest")

    thresholds, threshold_problem = read_thresholds(group)
    if thresholds is not None:
        threshold_problem = straight_ramp(group, thresholds, time_unit)
        if threshold_problem:
            thresholds = None
    templates = templates_of(group)

    prefix = name.split("__")[0]
    prefix = prefix[len("ugli_"):] + "__" if prefix.startswith("ugli_") else ""
    cells = {}
    for cell_group in group.get_groups("cell"):
        cell = read_cell(cell_group, prefix, templates, time_unit, capacitance_unit)
        if cell.short in cells:
            raise InputError(f"{path}: cell {cell.short} is written twice")
        cells[cell.short] = cell
    if not cells:
        raise InputError(f"{path}: no cells")
    return Library(path, name, corner, power_unit, capacitance_unit, ramp, smallest_slew, cells, manifest, netlists, time_unit, thresholds, threshold_problem,
                   largest_ramp(group) * time_unit)


def kit_leakage(path, cell_names, prefix):
    """The kit's leakage_power values (W) by cell and when literal set."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"kit library {path} is missing")
    try:
        group = parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        raise InputError(f"kit library {path} does not parse: {type(error).__name__}") from None
    power_unit = unit(single(group, "leakage_power_unit", "kit library"), POWER_UNITS, "kit leakage_power_unit")
    wanted = {prefix + name: name for name in cell_names}
    values = {}
    for cell_group in group.get_groups("cell"):
        full = text(cell_group.args[0]) if cell_group.args else ""
        if full not in wanted:
            continue
        table = {}
        for index, leakage_group in enumerate(cell_group.get_groups("leakage_power")):
            what = f"kit cell {wanted[full]} leakage_power group {index + 1}"
            when = single(leakage_group, "when", what)
            value = number(single(leakage_group, "value", what), f"{what} value")
            table[logic.literals(text(when))] = value * power_unit
        values[wanted[full]] = table
    return values
