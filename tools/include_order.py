#!/usr/bin/env python3
# Order of the source rooms

import argparse
import re
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
TOP_ROOM = "main.cpp"
SOURCE_SUFFIXES = {".c", ".cc", ".cpp", ".cxx", ".h", ".hh", ".hpp"}

INCLUDE = re.compile(r"\s*#\s*include\b(.*)")
QUOTED = re.compile(r'\s*"([^"]+)"\s*(//.*|/\*.*)?')
ANGLED = re.compile(r"\s*<[^<>]+>\s*(//.*|/\*.*)?")
ROOM_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_.]*")


class OrderError(Exception):
    pass


def table_cells(line):
    text = line.strip()
    if not text.startswith("|"):
        return None
    return [cell.strip() for cell in text.strip("|").split("|")]


def read_rooms(layout):
    """The rooms bottom up, from the table of the layout page whose first column is Room."""
    try:
        lines = layout.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise OrderError(f"cannot read the layout page {layout}: {error}")

    rooms, places, header = [], {}, None
    for number, line in enumerate(lines, 1):
        cells = table_cells(line)
        if header is None:
            if cells and cells[0].lower() == "room":
                header = number
            continue
        if cells is None:
            break
        if all(cell and set(cell) <= set("-:") for cell in cells):
            continue

        # Take the room's name from its first cell, as `kit` or `kit/`
        name = cells[0].strip("`").rstrip("/")
        if not ROOM_NAME.fullmatch(name):
            raise OrderError(f"{layout}:{number}: garbled room name {cells[0]!r}")
        if name in places:
            raise OrderError(f"{layout}:{number}: room {name} is listed again, first at line {places[name]}")
        places[name] = number
        rooms.append(name)

    if header is None:
        raise OrderError(f"{layout} has no table of rooms (a table whose first column is Room)")
    if not rooms:
        raise OrderError(f"{layout}:{header}: the table of rooms has no rows")
    if rooms[-1] != TOP_ROOM:
        raise OrderError(f"{layout}:{places[rooms[-1]]}: the top room is {rooms[-1]}, not {TOP_ROOM}")
    return rooms


def room_of_file(relative):
    if len(relative.parts) == 1:
        return relative.name if relative.name == TOP_ROOM else None
    return relative.parts[0]


def room_of_include(target):
    parts = target.split("/")
    return parts[0] if len(parts) > 1 else None


def check(source, rooms):
    """Every problem of the tree, and the counts of files and includes read."""
    if not source.exists():
        raise OrderError(f"missing source folder {source}")
    if not source.is_dir():
        raise OrderError(f"source folder {source} is not a folder")
    files = sorted(path for path in source.rglob("*") if path.is_file() and path.suffix in SOURCE_SUFFIXES)
    if not files:
        raise OrderError(f"source folder {source} holds no C or C++ file")

    rank = {room: index for index, room in enumerate(rooms)}
    problems, includes = [], 0
    for path in files:
        relative = path.relative_to(source)
        shown = source / relative
        room = room_of_file(relative)
        if room not in rank:
            problems.append(f"{shown}: lies in {room or 'no room'}, which the table of rooms does not list")
            continue
        try:
            lines = path.read_text(encoding="utf-8").splitlines()
        except (OSError, UnicodeDecodeError) as error:
            problems.append(f"{shown}: cannot read: {error}")
            continue

        # Check each include against the file's own room
        for number, line in enumerate(lines, 1):
            directive = INCLUDE.fullmatch(line)
            if not directive:
                continue
            if ANGLED.fullmatch(directive.group(1)):
                continue
            quoted = QUOTED.fullmatch(directive.group(1))
            if not quoted:
                problems.append(f"{shown}:{number}: cannot parse the include line: {line.strip()}")
                continue
            includes += 1
            target = quoted.group(1)
            target_room = room_of_include(target)
            if target_room not in rank:
                problems.append(f"{shown}:{number}: room {room} includes {target} of "
                                f"{'no room' if target_room is None else 'the unknown room ' + target_room}")
            elif rank[target_room] > rank[room]:
                problems.append(f"{shown}:{number}: room {room} includes {target} of the higher room {target_room}")
    return problems, len(files), includes


def main():
    parser = argparse.ArgumentParser(description="Check that every include of the sources runs down the rooms")
    parser.add_argument("source", nargs="?", type=Path, default=PROJECT / "src", help="source folder (default src)")
    parser.add_argument("--layout", type=Path, default=PROJECT / "doc" / "source_layout.md",
                        help="page with the table of rooms (default doc/source_layout.md)")
    arguments = parser.parse_args()

    try:
        print(f"reading the rooms from {arguments.layout}")
        rooms = read_rooms(arguments.layout)
        print(f"rooms bottom up: {', '.join(rooms)}")
        print(f"checking the includes under {arguments.source}")
        problems, files, includes = check(arguments.source, rooms)
    except OrderError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    if problems:
        counted = "1 problem" if len(problems) == 1 else f"{len(problems)} problems"
        print(f"{counted} in {files} files with {includes} includes", file=sys.stderr)
        return 1
    print(f"include order holds: {files} files, {includes} includes, {len(rooms)} rooms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
