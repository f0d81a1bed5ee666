# Corner report

import dataclasses
import re
from pathlib import Path

from . import logic
from .errors import InputError

CURRENT_UNITS = {"aA": 1e-18, "fA": 1e-15, "pA": 1e-12, "nA": 1e-9}
POWER_UNITS = {"aW": 1e-18, "fW": 1e-15, "pW": 1e-12, "nW": 1e-9}
REQUIRED = ("Leakage", "Leakage split", "Stack studies", "Pin capacitance")


@dataclasses.dataclass
class Table:
    headings: list
    header: list
    rows: list
    line: int


@dataclasses.dataclass
class Value:
    """One published figure: power in W, or an equivalent supply current in A."""
    cell: str
    when: str
    literals: frozenset
    point: str
    quantity: str
    value: float
    source: str
    hold_current: float = None


@dataclasses.dataclass
class Mean:
    cell: str
    value: float
    vectors: int
    source: str


@dataclasses.dataclass
class Capacitance:
    cell: str
    pin: str
    edge: str
    value: float
    source: str


@dataclasses.dataclass
class Report:
    path: Path
    points: list
    means: dict
    totals: list
    capacitance: list
    skipped: list


def split_row(line):
    cells = line.strip()
    if not (cells.startswith("|") and cells.endswith("|")):
        return None
    return [cell.strip() for cell in cells[1:-1].split("|")]


def sections(lines):
    """Yield (level, title, start, end) for every heading."""
    found = []
    for index, line in enumerate(lines):
        match = re.match(r"^(#+)\s+(.*)$", line)
        if match:
            found.append((len(match.group(1)), match.group(2).strip(), index))
    out = []
    for position, (level, title, start) in enumerate(found):
        end = len(lines)
        for later_level, _, later_start in found[position + 1:]:
            if later_level <= level:
                end = later_start
                break
        out.append((level, title, start, end))
    return out


def tables(lines, start, end):
    heading_stack = []
    out = []
    index = start
    while index < end:
        line = lines[index]
        match = re.match(r"^(#+)\s+(.*)$", line)
        if match:
            level = len(match.group(1))
            heading_stack = [item for item in heading_stack if item[0] < level] + [(level, match.group(2).strip())]
            index += 1
            continue
        header = split_row(line)
        separator = split_row(lines[index + 1]) if index + 1 < end else None
        if header and separator and all(re.fullmatch(r":?-+:?", cell) for cell in separator):
            rows = []
            row_index = index + 2
            while row_index < end:
                row = split_row(lines[row_index])
                if row is None:
                    break
                if len(row) != len(header):
                    raise InputError(f"report line {row_index + 1}: {len(row)} cells under a header of {len(header)}")
                rows.append((row_index + 1, row))
                row_index += 1
            out.append(Table([title for _, title in heading_stack], header, rows, index + 1))
            index = row_index
            continue
        index += 1
    return out


def quantity(text, line):
    text = text.strip()
    match = re.fullmatch(r"([-+0-9.eE]+)", text)
    if not match:
        raise InputError(f"report line {line}: {text!r} is not a number")
    try:
        return float(text)
    except ValueError:
        raise InputError(f"report line {line}: {text!r} is not a number") from None


def column(header, pattern, line, required=True):
    hits = [index for index, name in enumerate(header) if re.fullmatch(pattern, name)]
    if len(hits) > 1:
        raise InputError(f"report line {line}: {len(hits)} columns match {pattern!r}")
    if not hits:
        if required:
            raise InputError(f"report line {line}: no column matching {pattern!r} in {header}")
        return None
    return hits[0]


def point_label(text, line):
    match = re.fullmatch(r"(\w+) (free|at 0|at VDD)", text)
    if not match:
        raise InputError(f"report line {line}: point {text!r} is not '<pin> free', '<pin> at 0' or '<pin> at VDD'")
    return text


def read_leakage(lines, start, end, path, points, means):
    for level, title, cell_start, cell_end in sections(lines[start:end]):
        if level != 3:
            continue
        cell = title.split()[0]
        block = lines[start + cell_start:start + cell_end]
        mean_lines = [line for line in block if line.startswith(("Mean leakage", "No mean leakage"))]
        if len(mean_lines) != 1:
            raise InputError(f"{path}: cell {cell} has {len(mean_lines)} 'Mean leakage' lines")
        # The bench gives no mean over a failed vector, whose point fails the check on its own
        failed = re.fullmatch(r"No mean leakage is given, because (\d+) of (\d+) vectors failed\.", mean_lines[0].strip())
        match = re.fullmatch(r"Mean leakage (\S+) (\w+) over (\d+) vectors\.", mean_lines[0].strip())
        if not failed and (not match or match.group(2) not in POWER_UNITS):
            raise InputError(f"{path}: cell {cell}: garbled line {mean_lines[0].strip()!r}")
        line_number = start + cell_start + block.index(mean_lines[0]) + 1
        if match:
            means[cell] = Mean(cell, quantity(match.group(1), line_number) * POWER_UNITS[match.group(2)], int(match.group(3)), f"report line {line_number}")

        found = tables(lines, start + cell_start, start + cell_end)
        if len(found) != 1:
            raise InputError(f"{path}: cell {cell} has {len(found)} leakage tables")
        table = found[0]
        when_column = column(table.header, "when", table.line)
        point_column = column(table.header, "point", table.line)
        value_column = column(table.header, r"leakage \((\w+)\)", table.line)
        scale = POWER_UNITS.get(re.fullmatch(r"leakage \((\w+)\)", table.header[value_column]).group(1))
        if scale is None:
            raise InputError(f"report line {table.line}: unknown unit in {table.header[value_column]!r}")
        current_column = column(table.header, r"current into \w+ \((\w+)\)", table.line, required=False)
        current_scale = None
        if current_column is not None:
            current_scale = CURRENT_UNITS.get(re.fullmatch(r"current into \w+ \((\w+)\)", table.header[current_column]).group(1))
            if current_scale is None:
                raise InputError(f"report line {table.line}: unknown unit in {table.header[current_column]!r}")
        if not table.rows:
            raise InputError(f"report line {table.line}: leakage table of {cell} has no rows")
        for line_number, row in table.rows:
            when = row[when_column]
            literals = logic.literals(when)
            point = point_label(row[point_column], line_number)
            # The bench prints "failed" for a point it could not solve; such a point has no value
            value = None if row[value_column] in ("", "failed") else quantity(row[value_column], line_number) * scale
            hold_current = None
            if current_column is not None and row[current_column] != "":
                hold_current = quantity(row[current_column], line_number) * current_scale
            if hold_current is not None and not point.endswith(("at 0", "at VDD")):
                raise InputError(f"report line {line_number}: a current into a free output")
            points.append(Value(cell, when, literals, point, "power", value, f"report line {line_number}", hold_current))


def total_columns(table):
    """Columns of extracted-view totals, as (index, scale); plain-view columns are returned apart."""
    checked, plain = [], []
    for index, name in enumerate(table.header):
        match = re.fullmatch(r"total(, (extracted|plain))? \((\w+)\)", name)
        if not match:
            continue
        if match.group(3) not in CURRENT_UNITS:
            raise InputError(f"report line {table.line}: unknown unit in {name!r}")
        view = match.group(2)
        if view == "plain" or any("plain" in heading.lower() for heading in table.headings):
            plain.append(name)
        else:
            checked.append((index, CURRENT_UNITS[match.group(3)]))
    return checked, plain


def read_totals(lines, start, end, cells, totals, skipped, section):
    for table in tables(lines, start, end):
        checked, plain = total_columns(table)
        where = " / ".join(table.headings)
        if plain:
            skipped.append((f"{where}: {', '.join(plain)}", "plain-view figures, from which no library is written"))
        if not checked:
            continue
        vector_column = column(table.header, "cell and vector", table.line, required=False)
        cell_column = column(table.header, "cell", table.line, required=False)
        when_column = column(table.header, "when", table.line, required=False)
        point_column = column(table.header, "point", table.line, required=False)
        heading_cell = None
        for heading in reversed(table.headings):
            first = heading.split()[0] if heading.split() else ""
            if first in cells:
                heading_cell = first
                break
        for line_number, row in table.rows:
            if vector_column is not None:
                words = row[vector_column].split()
                if len(words) != 2 or words[0] not in cells:
                    raise InputError(f"report line {line_number}: {row[vector_column]!r} is not '<cell> <when>'")
                cell, when = words
            elif cell_column is not None and when_column is not None:
                cell, when = row[cell_column], row[when_column]
                if cell not in cells:
                    raise InputError(f"report line {line_number}: {cell!r} is not a cell of the library")
            elif when_column is not None and heading_cell:
                cell, when = heading_cell, row[when_column]
            else:
                raise InputError(f"report line {line_number}: a total in {section} names no cell and vector")
            literals = logic.literals(when)
            if point_column is not None:
                point = point_label(row[point_column], line_number)
            elif cells[cell].three_state:
                raise InputError(f"report line {line_number}: a total of three-state cell {cell} names no point")
            else:
                point = f"{cells[cell].outputs[0].name} free"
            for index, scale in checked:
                text = row[index]
                value = None if text in ("", "failed") else quantity(text, line_number) * scale
                totals.append(Value(cell, when, literals, point, "current", value, f"report line {line_number} ({section}, {table.header[index]})"))


def read_capacitance(lines, start, end, values):
    found = tables(lines, start, end)
    if len(found) != 1:
        raise InputError(f"Pin capacitance section has {len(found)} tables")
    table = found[0]
    cell_column = column(table.header, "cell", table.line)
    pin_column = column(table.header, "pin", table.line)
    for edge in ("rise", "fall"):
        index = column(table.header, rf"{edge} \((\w+)\)", table.line)
        unit = re.fullmatch(rf"{edge} \((\w+)\)", table.header[index]).group(1)
        scale = {"fF": 1e-15, "pF": 1e-12}.get(unit)
        if scale is None:
            raise InputError(f"report line {table.line}: unknown unit {unit}")
        for line_number, row in table.rows:
            value = None if row[index] == "" else quantity(row[index], line_number) * scale
            values.append(Capacitance(row[cell_column], row[pin_column], edge, value, f"report line {line_number}"))


def load(path, cells):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"report {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    top = {title: (start, end) for level, title, start, end in sections(lines) if level == 2}
    for name in REQUIRED:
        if name not in top:
            raise InputError(f"report {path} has no '## {name}' section")
    points, means, totals, capacitance = [], {}, [], []
    skipped = []
    start, end = top["Leakage"]
    read_leakage(lines, start + 1, end, path, points, means)
    if not points:
        raise InputError(f"report {path}: the Leakage section holds no points")
    for name in ("Leakage split", "Stack studies"):
        start, end = top[name]
        read_totals(lines, start + 1, end, cells, totals, skipped, name)
    start, end = top["Pin capacitance"]
    read_capacitance(lines, start + 1, end, capacitance)
    return Report(path, points, means, totals, capacitance, skipped)
