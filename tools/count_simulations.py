#!/usr/bin/env python3
# Simulation counts of one corner

import argparse
import json
import sys
from pathlib import Path

STACK_CELLS = ["inv_1", "nand2_1", "nand3_1", "nor4_1"]
CELL_COUNTS = ["op_count", "tran_count", "timing_transients", "cache_hits", "cache_rejected", "circuit_loads",
               "timing_resets"]
DEVICE_COUNTS = ["sweeps", "cache_hits", "cache_rejected", "circuit_loads"]


class CountError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as file:
            return json.load(file)
    except OSError as error:
        raise CountError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise CountError(f"{path} is not JSON: {error}")


def counts_of(record, fields, name, problems):
    """The record's counts, adding a problem for each field that is absent or not a whole number."""
    counts = {}
    for field in fields:
        value = record.get(field)
        if field not in record:
            if field == "timing_resets":
                problems.append(f"{name} gives no count of resets before timing points")
            else:
                problems.append(f"{name} gives no {field} count")
        elif type(value) is not int or value < 0:
            problems.append(f"{name} gives {field} {json.dumps(value)}, which is not a count")
        else:
            counts[field] = value
    return counts


def read_cells(path, view, problems):
    """One (name, counts) pair per cell record of a shard."""
    shard = read_json(path)
    cells = shard.get("cells") if isinstance(shard, dict) else None
    if not isinstance(cells, list) or not cells:
        problems.append(f"{path} holds no cell records")
        return []

    workers = []
    for record in cells:
        if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
            problems.append(f"{path} holds a cell record without a cell name")
            continue
        name = view + record["cell"]
        workers.append((name, counts_of(record, CELL_COUNTS, name, problems)))
    return workers


def read_devices(path, problems):
    """The stack devices' counts and the failures of their sweeps."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise CountError(f"no stack device sweeps: {error}")
    try:
        study = json.loads(text)
    except ValueError as error:
        raise CountError(f"{path} is not JSON: {error}")
    if not isinstance(study, dict):
        raise CountError(f"{path} holds no stack devices record")

    name = "the stack devices record"
    counts = counts_of(study, DEVICE_COUNTS, name, problems)
    if type(study.get("ok")) is not bool:
        problems.append(f"{name} gives no ok flag")
    devices = study.get("devices")
    if not isinstance(devices, list) or not all(isinstance(device, dict) for device in devices):
        problems.append(f"{name} gives no list of devices")
        return counts, []

    failures = [f"{device.get('device', 'a device')}: {device.get('failure') or 'no reason given'}"
                for device in devices if device.get("ok") is not True]
    if study.get("ok") is False and not failures:
        failures.append("the record is not ok and names no failed device")
    return counts, failures


def worker_problems(name, loads, analyses, rejected, mode):
    # A cold worker loads its circuit once when it runs an analysis and never when the cache holds every point
    if mode == "cold":
        if loads != (1 if analyses else 0):
            return [f"{name} made {loads} circuit loads for {analyses} analyses"]
        return []
    problems = []
    if loads or analyses:
        problems.append(f"{name} made {loads} circuit loads and {analyses} analyses from a warm cache")
    if rejected:
        problems.append(f"{name} rejected {rejected} cache entries")
    return problems


def count(mode, results, plain, devices):
    """The summary line and the list of broken rules."""
    if mode not in ("cold", "warm"):
        raise CountError(f"no count mode {mode}, only cold and warm")

    # Find the shards
    paths = sorted(Path(results).glob("*.json"))
    plain_paths = sorted(Path(plain).glob("*.json"))
    if not paths:
        raise CountError(f"no shard results in {results}")
    if len(plain_paths) != len(STACK_CELLS):
        raise CountError(f"{len(plain_paths)} plain-view shards in {plain}, and the stack studies need "
                         "inv_1, nand2_1, nand3_1 and nor4_1")
    if [path.stem for path in plain_paths] != STACK_CELLS:
        raise CountError(f"the plain-view shards in {plain} are {', '.join(path.stem for path in plain_paths)}, "
                         "and the stack studies need inv_1, nand2_1, nand3_1 and nor4_1")
    print(f"counting {len(paths)} shards in {results}, {len(plain_paths)} in {plain} and the device sweeps in "
          f"{devices}, {mode} mode", file=sys.stderr)

    # Read every record before counting, so that a missing count is never taken as zero
    missing = []
    cells = []
    for path in paths:
        cells += read_cells(path, "", missing)
    for path in plain_paths:
        cells += read_cells(path, "plain ", missing)
    study, device_failures = read_devices(devices, missing)
    if missing:
        raise CountError("ERROR: " + "; ".join(missing))

    # Check the cell workers
    wrong = []
    failed = 0
    for name, counts in cells:
        problems = worker_problems(name, counts["circuit_loads"], counts["op_count"] + counts["tran_count"],
                                   counts["cache_rejected"], mode)
        if counts["timing_resets"]:
            problems.append(f"{name} reset its circuit before {counts['timing_resets']} timing points")
        failed += bool(problems)
        wrong += problems

    # Check the stack device worker
    problems = worker_problems("the stack devices", study["circuit_loads"], study["sweeps"],
                               study["cache_rejected"], mode)
    failed += bool(problems)
    wrong += problems
    if device_failures:
        wrong.append("a stack device sweep failed: " + "; ".join(device_failures))

    # Sum the workers
    def total(field):
        return sum(counts[field] for _, counts in cells)

    workers = len(cells) + 1
    summary = (f"{len(paths)} cells and {len(plain_paths)} in the plain view, "
               f"{total('circuit_loads') + study['circuit_loads']} circuit loads, {total('op_count')} operating points, "
               f"{total('tran_count')} transients ({total('timing_transients')} of them timing), "
               f"{study['sweeps']} device sweeps, {total('cache_hits') + study['cache_hits']} cache hits, "
               f"{total('cache_rejected') + study['cache_rejected']} cache entries rejected, "
               f"{workers - failed} of {workers} workers as expected")
    return summary, wrong


def main():
    parser = argparse.ArgumentParser(description="Check and sum the circuit loads, analyses and cache hits "
                                                 "of one corner's workers.")
    parser.add_argument("--mode", required=True, help="cold or warm")
    parser.add_argument("results", help="folder of the corner's shards")
    parser.add_argument("plain", help="folder of the plain view's stack shards")
    parser.add_argument("devices", help="the stack devices' sweeps")
    arguments = parser.parse_args()

    try:
        summary, wrong = count(arguments.mode, arguments.results, arguments.plain, arguments.devices)
    except CountError as error:
        sys.exit(str(error))
    print(summary)
    if wrong:
        sys.exit("ERROR: " + "; ".join(wrong))


if __name__ == "__main__":
    main()
