#!/usr/bin/env python3
# Test names of the design review table

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[1]
PREFIX = "design review names:"
TIMEOUT_S = 600

DIRECTIVE = re.compile(r"^( *)\.\.\s+list-table::(.*)$")
BULLET = re.compile(r"^( *)([*+-])( +|$)(.*)$")
OPTION = re.compile(r"^:([\w-]+):\s*(.*)$")
LITERAL = re.compile(r"``(.+?)``")
PYTEST_SPAN = re.compile(r"(?P<file>[^\s:]+\.py)::(?P<name>\S.*)")
CTEST_LINE = re.compile(r"^\s*Test\s+#\d+:\s(.+)$")
NODE_LINE = re.compile(r"^(?P<file>[^\s:][^:]*\.py)::(?P<name>.+)$")


class Failure(Exception):
    pass


class Row:
    def __init__(self, line, cells):
        self.line = line
        self.cells = cells

    def label(self, number):
        first = self.cells[0] if self.cells else ""
        return first or f"row {number} at line {self.line}"


class Table:
    def __init__(self, line, header_rows, widths, rows):
        self.line = line
        self.header_rows = header_rows
        self.widths = widths
        self.rows = rows


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def indent_of(text):
    return len(text) - len(text.lstrip(" "))


def bullet_items(lines, where):
    """Split (line number, text) pairs into the items of one bullet list at the first line's indent."""
    items = []
    base = None
    content_indent = None
    for number, text in lines:
        if not text.strip():
            if items:
                items[-1][1].append((number, ""))
            continue
        match = BULLET.match(text)
        if base is None:
            if not match:
                raise Failure(f"{where} line {number}: expected a bullet item, found {text.strip()!r}")
            base = len(match.group(1))
        if match and len(match.group(1)) == base:
            content_indent = base + 1 + max(len(match.group(3)), 1)
            first = " " * content_indent + match.group(4) if match.group(4) else ""
            items.append((number, [(number, first)]))
            continue
        if indent_of(text) < content_indent:
            raise Failure(f"{where} line {number}: unparsed line {text.strip()!r}")
        items[-1][1].append((number, text))
    return items


def cell_text(lines):
    return " ".join(" ".join(text.split()) for _, text in lines if text.strip())


def parse_table(path, line, lines):
    where = f"{path}:"
    options = {}
    body = []
    in_options = True
    for number, text in lines:
        stripped = text.strip()
        if in_options and stripped:
            option = OPTION.match(stripped)
            if option:
                options[option.group(1)] = option.group(2)
                continue
        if in_options and not stripped and not options:
            continue
        in_options = False
        body.append((number, text))

    try:
        header_rows = int(options.get("header-rows", "0"))
    except ValueError:
        raise Failure(f"{where} line {line}: garbled header-rows {options['header-rows']!r}")
    widths = options.get("widths", "").replace(",", " ").split()
    if not any(text.strip() for _, text in body):
        raise Failure(f"{where} line {line}: the list-table has no rows")

    rows = []
    for number, row_lines in bullet_items(body, where):
        cells = [cell_text(cell_lines) for _, cell_lines in bullet_items(row_lines, where)]
        rows.append(Row(number, cells))
    return Table(line, header_rows, widths, rows)


def read_tables(path):
    """Every list-table of an rst file."""
    if not path.is_file():
        raise Failure(f"{path}: no such file")
    try:
        lines = path.read_text(encoding="utf-8").expandtabs(8).splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot be read ({error})")

    tables = []
    index = 0
    while index < len(lines):
        match = DIRECTIVE.match(lines[index])
        if not match:
            index += 1
            continue
        indent = len(match.group(1))
        end = index + 1
        while end < len(lines) and (not lines[end].strip() or indent_of(lines[end]) > indent):
            end += 1
        body = [(number + 1, lines[number]) for number in range(index + 1, end)]
        tables.append(parse_table(path, index + 1, body))
        index = end
    if not tables:
        raise Failure(f"{path}: no list-table")
    return tables


def citations(row_id, text):
    """The ctest names and pytest node ids that one cell cites."""
    ctest = []
    pytest = []
    for literal in LITERAL.finditer(text):
        content = literal.group(1).strip()
        span = PYTEST_SPAN.fullmatch(content)
        if span:
            pytest.append((span.group("file"), span.group("name")))
        elif "::" in content and ("/" in content.split("::")[0] or ".py" in content):
            raise Failure(f"{row_id}: ``{content}`` is no pytest node id of the form FILE.py::NAME")

    plain = LITERAL.sub(" ", text)
    if "\u201c" in plain or "\u201d" in plain:
        raise Failure(f"{row_id}: a curly double quote in the test column, where a ctest name takes straight quotes")
    if plain.count('"') % 2:
        raise Failure(f"{row_id}: a double quote in the test column is not closed")
    for span in re.findall(r'"([^"]*)"', plain):
        name = " ".join(span.split())
        if not name:
            raise Failure(f"{row_id}: an empty double-quoted name in the test column")
        ctest.append(name)
    return ctest, pytest


def run(command, folder):
    print(f"{PREFIX} run {' '.join(command)} in {folder}", flush=True)
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise Failure(f"cannot run {command[0]}: {error}")
    except subprocess.TimeoutExpired:
        raise Failure(f"{' '.join(command)} did not finish within {TIMEOUT_S} s")


def tail(finished):
    lines = (finished.stdout + finished.stderr).strip().splitlines()
    return " | ".join(lines[-5:]) or "no output"


def ctest_names(folder, ctest):
    if not folder.is_dir():
        raise Failure(f"cmake build folder {folder} does not exist")
    finished = run([ctest, "-N"], folder)
    if finished.returncode != 0:
        raise Failure(f"ctest -N in {folder} exited with {finished.returncode}: {tail(finished)}")
    names = [match.group(1).rstrip() for match in map(CTEST_LINE.match, finished.stdout.splitlines()) if match]
    if not names:
        raise Failure(f"ctest -N in {folder} lists no test")
    return names


def pytest_names(python, paths, root):
    # Name node ids from the project root, so that every path keeps its folders
    command = [python, "-m", "pytest", "--collect-only", "-q", "--rootdir", str(root), "-p", "no:cacheprovider",
               "-p", "no:warnings", *paths]
    finished = run(command, root)
    if finished.returncode == 5:
        raise Failure(f"pytest --collect-only on {' '.join(paths)} lists no test")
    if finished.returncode != 0:
        raise Failure(f"pytest --collect-only on {' '.join(paths)} exited with {finished.returncode}: "
                      f"{tail(finished)}")
    names = [line.strip() for line in finished.stdout.splitlines() if NODE_LINE.match(line.strip())]
    if not names:
        raise Failure(f"pytest --collect-only on {' '.join(paths)} gave no node id that could be read: "
                      f"{tail(finished)}")
    return names


def names_from_file(path, kind):
    try:
        names = [line.strip() for line in path.read_text(encoding="utf-8").splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{kind} names file {path} cannot be read ({error})")
    if not names:
        raise Failure(f"{kind} names file {path} lists no test")
    return names


def pytest_found(file, name, nodes):
    cited = f"{file}::{name}"
    if cited in nodes:
        return True
    if "[" in name:
        return False
    return any(node.startswith(cited + "[") for node in nodes)


def arguments():
    parser = argparse.ArgumentParser(description="Check the test names that the last column of every list-table "
                                     "of an rst file cites against ctest -N and pytest --collect-only.")
    ctest = parser.add_mutually_exclusive_group(required=True)
    ctest.add_argument("--ctest-dir", type=Path, help="cmake build folder in which ctest -N runs")
    ctest.add_argument("--ctest-names", type=Path, help="file of ctest names, one a line, instead of ctest -N")
    pytest = parser.add_mutually_exclusive_group(required=True)
    pytest.add_argument("--pytest-paths", nargs="+", help="test paths for pytest --collect-only, from --root")
    pytest.add_argument("--pytest-names", type=Path, help="file of pytest node ids, one a line, instead of pytest")
    parser.add_argument("--python", default=sys.executable, help="Python that runs pytest (default: this one)")
    parser.add_argument("--ctest", default="ctest", help="ctest program (default: ctest)")
    parser.add_argument("--root", type=Path, default=PROJECT,
                        help="folder that cited test files are named from (default: the project)")
    parser.add_argument("document", type=Path, help="rst file with list-tables")
    return parser.parse_args()


def main():
    options = arguments()
    root = options.root.resolve()
    failures = []

    # Read the tables
    try:
        tables = read_tables(options.document)
    except Failure as failure:
        print(f"FAIL {failure}")
        print(f"{PREFIX} FAIL")
        return 1
    row_count = sum(len(table.rows) - table.header_rows for table in tables)
    print(f"{PREFIX} read {options.document}, {plural(len(tables), 'list-table')} with "
          f"{plural(row_count, 'row')} below their headers")

    # Take the last column of each row
    cited_ctest = []
    cited_pytest = []
    for table in tables:
        if table.header_rows >= 1:
            columns = len(table.rows[0].cells)
        elif table.widths and table.widths != ["auto"]:
            columns = len(table.widths)
        else:
            columns = max(len(row.cells) for row in table.rows)
        for number, row in enumerate(table.rows[table.header_rows:], start=table.header_rows + 1):
            row_id = row.label(number)
            if len(row.cells) != columns:
                failures.append(f"{row_id} (line {row.line}): {len(row.cells)} columns where the table at line "
                                f"{table.line} has {columns}, so the row has no last column")
                continue
            try:
                ctest, pytest = citations(row_id, row.cells[-1])
            except Failure as failure:
                failures.append(str(failure))
                continue
            cited_ctest += [(row_id, name) for name in ctest]
            cited_pytest += [(row_id, file, name) for file, name in pytest]
    if not cited_ctest and not cited_pytest:
        failures.append(f"{options.document}: the tables cite no test")

    # Collect the test names
    ctest_set = None
    try:
        if options.ctest_names:
            ctest_set = set(names_from_file(options.ctest_names, "ctest"))
            print(f"{PREFIX} {options.ctest_names} lists {len(ctest_set)} ctest names")
        else:
            ctest_set = set(ctest_names(options.ctest_dir, options.ctest))
            print(f"{PREFIX} ctest -N in {options.ctest_dir} lists {len(ctest_set)} cases")
    except Failure as failure:
        failures.append(str(failure))
    pytest_set = None
    try:
        if options.pytest_names:
            pytest_set = set(names_from_file(options.pytest_names, "pytest"))
            print(f"{PREFIX} {options.pytest_names} lists {len(pytest_set)} pytest node ids")
        else:
            python = os.path.abspath(options.python) if os.sep in options.python else options.python
            pytest_set = set(pytest_names(python, options.pytest_paths, root))
            print(f"{PREFIX} pytest --collect-only on {' '.join(options.pytest_paths)} lists "
                  f"{len(pytest_set)} tests")
    except Failure as failure:
        failures.append(str(failure))

    # Look every cited name up
    ctest_found = 0
    if ctest_set is not None:
        for row_id, name in cited_ctest:
            if name in ctest_set:
                ctest_found += 1
            else:
                failures.append(f'{row_id}: ctest case "{name}" is no test of ctest -N')
    pytest_found_count = 0
    for row_id, file, name in cited_pytest:
        if not (root / file).is_file():
            failures.append(f"{row_id}: ``{file}::{name}`` names {file}, which does not exist under {root}")
        elif pytest_set is not None:
            if pytest_found(file, name, pytest_set):
                pytest_found_count += 1
            else:
                failures.append(f"{row_id}: pytest test ``{file}::{name}`` is not collected by pytest")

    for failure in failures:
        print(f"FAIL {failure}")
    ctest_outcome = f"found {ctest_found}" if ctest_set is not None else "not looked up"
    pytest_outcome = f"found {pytest_found_count}" if pytest_set is not None else "not looked up"
    print(f"{PREFIX} ctest names cited {len(cited_ctest)}, {ctest_outcome}; "
          f"pytest names cited {len(cited_pytest)}, {pytest_outcome}")
    print(f"{PREFIX} {'FAIL' if failures else 'PASS'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
