#!/usr/bin/env python3
"""Unseen points of every data arc, drawn from the committed index lists"""

import argparse
import hashlib
import math
import random
import sys
import tomllib
from pathlib import Path

DRAWN = 5
ATTEMPTS = 1000
# A drawn point keeps this share of its interval's width from every index value
MARGIN = 0.05
DIGITS = 6


class ListError(Exception):
    pass


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def ascending(values, name):
    if len(values) < 2 or any(not isinstance(item, (int, float)) or not math.isfinite(item) for item in values):
        raise ListError(f"{name} needs at least two finite numbers: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ListError(f"{name} is not strictly ascending: {values}")
    return [float(item) for item in values]


def read_arcs(path):
    """Each arc's cell, pin, output, slews in ns and external loads in pF."""
    try:
        text = path.read_bytes()
    except OSError as error:
        raise ListError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text.decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ListError(f"{path} is not TOML: {error}") from None
    arcs = data.get("arc")
    if not isinstance(arcs, list) or not arcs:
        raise ListError(f"{path} holds no [[arc]]")

    found = []
    for number, arc in enumerate(arcs, 1):
        where = f"{path} arc {number}"
        for key in ("cell", "pin", "output", "slews_ns", "loads_pf"):
            if key not in arc:
                raise ListError(f"{where} has no {key}")
        where = f"{path} {arc['cell']} {arc['pin']} to {arc['output']}"
        z = arc.get("kit_z_pf", 0.0)
        if not isinstance(z, (int, float)) or z < 0:
            raise ListError(f"{where}: kit_z_pf is not a capacitance: {z}")
        slews = ascending(arc["slews_ns"], f"{where} slews_ns")
        loads = [load - z for load in ascending(arc["loads_pf"], f"{where} loads_pf")]
        if loads[0] <= 0:
            raise ListError(f"{where}: the first load less kit_z_pf is not positive ({loads[0]:g} pF)")
        found.append({"cell": arc["cell"], "pin": arc["pin"], "output": arc["output"], "slews": slews, "loads": loads})
    return found, hashlib.sha256(text).hexdigest()


def off_grid(value, axis):
    """Whether a value lies inside the axis and keeps the margin from every index value."""
    if not axis[0] < value < axis[-1]:
        return False
    for low, high in zip(axis, axis[1:]):
        if low < value < high:
            gap = MARGIN * (high - low)
            return value - low > gap and high - value > gap
    return False


def draw(axis, generator):
    """A value spread evenly in the logarithm between the axis ends."""
    low, high = math.log(axis[0]), math.log(axis[-1])
    return rounded(math.exp(low + (high - low) * generator.random()))


def points(arc, seed):
    """The centre of the last interval of both axes, then the drawn points."""
    slews, loads = arc["slews"], arc["loads"]
    found = [(rounded((slews[-2] + slews[-1]) / 2), rounded((loads[-2] + loads[-1]) / 2), "last-interval centre")]
    where = f"{arc['cell']} {arc['pin']} to {arc['output']}"
    if not (off_grid(found[0][0], slews) and off_grid(found[0][1], loads)):
        raise ListError(f"{where}: the centre of the last interval does not round off the grid")

    # Draw each arc from its own seed, so an arc added to the lists leaves the others' points in place
    generator = random.Random(f"{seed}:{arc['cell']}:{arc['pin']}")
    for attempt in range(ATTEMPTS):
        if len(found) == 1 + DRAWN:
            break
        slew, load = draw(slews, generator), draw(loads, generator)
        if off_grid(slew, slews) and off_grid(load, loads) and all(
                (slew, load) != (old_slew, old_load) for old_slew, old_load, _ in found):
            found.append((slew, load, "drawn"))
    if len(found) < 1 + DRAWN:
        raise ListError(f"{where}: {ATTEMPTS} draws gave {len(found) - 1} of {DRAWN} points off the grid")
    return found


def render(arcs, digest, seed, command):
    lines = [
        f"# Generated file, written by {command}",
        "# from the committed index lists. Do not edit it. Run the command again to regenerate it.",
        "# slew_ns is the index slew. load_pf is the external load outside the cell, so a three-state",
        "# table's index is load_pf plus the written capacitance of the output.",
        "",
        f"seed = {seed}",
        f'index_lists_sha256 = "{digest}"',
    ]
    for arc in arcs:
        lines += ["", "[[arc]]", f'cell = "{arc["cell"]}"', f'pin = "{arc["pin"]}"', f'output = "{arc["output"]}"',
                  "points = ["]
        for slew, load, kind in points(arc, seed):
            lines.append(f'  {{ slew_ns = {slew:.{DIGITS}g}, load_pf = {load:.{DIGITS}g}, kind = "{kind}" }},')
        lines.append("]")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--index-lists", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    command = f"tools/unseen_points.py --seed {args.seed} --index-lists {args.index_lists} --out {args.out}"
    try:
        arcs, digest = read_arcs(args.index_lists)
        text = render(arcs, digest, args.seed, command)
    except ListError as error:
        print(f"unseen_points: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"unseen_points: {len(arcs)} arcs, {1 + DRAWN} points each, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
