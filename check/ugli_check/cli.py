# ugli-check command line

import argparse
import concurrent.futures
import shlex
import sys
import time
from pathlib import Path

from . import capacitance
from . import compare
from . import corner as corners
from . import leakage
from . import logic
from . import library as liberty
from . import netlist as netlists
from . import output
from . import report as reports
from . import spice
from .errors import InputError, SimulationError

CHECKS = ("leakage", "capacitance", "shipped")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="ugli-check", description="Independent checker of UGLI's written Liberty and corner report.")
    commands = parser.add_subparsers(dest="command", required=True)
    corner = commands.add_parser("corner", help="check one corner's library and report with fresh ngspice runs")
    corner.add_argument("--lib", required=True, help="written Liberty of the corner")
    corner.add_argument("--report", required=True, help="corner report (Markdown)")
    corner.add_argument("--extracted", required=True, help="folder of the extracted cell netlists")
    corner.add_argument("--kit-lib", required=True, help="the kit's Liberty of the same corner")
    corner.add_argument("--pending", required=True, help="signoff/pending")
    corner.add_argument("--out", required=True, help="Markdown report to write")
    corner.add_argument("--work", default=None, help="folder for decks and logs (default: beside --out)")
    corner.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (default 1)")
    corner.add_argument("--only", default=",".join(CHECKS), help="comma list of checks to run: " + ", ".join(CHECKS))
    corner.add_argument("--cells", default=None, help="comma list of cells to simulate (default: every cell of the library)")
    args = parser.parse_args(argv)
    args.argv = list(argv)
    return args


class Session:
    def __init__(self):
        self.failures = []
        self.entries = []
        self.notes = []
        self.not_checked = []
        self.gates = []
        self.runs = []

    def fail(self, check, message):
        line = f"FAIL {check}: {message}"
        self.failures.append(line)
        print(line, flush=True)


def cell_job(cell, net, lib, models, gate_current, checks, work):
    """Render and run one cell's deck, then evaluate its points and transients."""
    corner = lib.corner
    holdable = [pin.name for pin in cell.outputs if pin.three_state]
    leakage_points = leakage.points(cell) if "leakage" in checks else []
    states = capacitance.states(cell) if "capacitance" in checks else []
    solves = leakage.solves(cell, leakage_points, corner, "L") + capacitance.solves(cell, states, corner, lib.ramp, "C")
    deck = spice.render(cell.short, net, corner, models, cell.inputs, [pin.name for pin in cell.outputs], holdable, solves)
    print(f"run {cell.short}: {len(leakage_points)} leakage points ({sum(1 for solve in solves if solve.analysis == 'op')} operating points), {len(states)} capacitance transients", flush=True)
    run = spice.run(deck, Path(work) / cell.short, cell.short)

    node_count = len(net.nodes) + len(holdable)
    outcomes = []
    for index, point in enumerate(leakage_points):
        outcome = leakage.evaluate(point, run.results, corner, "L", index, node_count, gate_current)
        if run.failure and outcome.power is None:
            outcome.rejected.append(("process", run.failure))
        outcomes.append(outcome)
    charges = []
    for index, state in enumerate(states):
        charge = capacitance.evaluate(state, run.results.get(f"C{index}"), corner.vdd)
        if run.failure and charge.failure:
            charge.failure += f" ({run.failure})"
        charges.append(charge)
    print(f"done {cell.short}: {run.seconds:.1f} s, log {run.log}", flush=True)
    return cell.short, run, outcomes, charges


def vector_power(outcomes):
    """The Liberty value of each vector: the larger of the two holds of a disabled output."""
    table = {}
    for outcome in outcomes:
        table.setdefault(outcome.point.literals, []).append(outcome)
    values = {}
    for literals, group in table.items():
        if any(outcome.power is None for outcome in group):
            values[literals] = None
        else:
            values[literals] = max(outcome.power for outcome in group)
    return values


def failure_text(outcome):
    return " | ".join(f"{rung}: {reason}" for rung, reason in outcome.rejected) or "no value"


def missing_note(published, outcome, field, unpublished):
    """Why an entry cannot be compared, or an empty string when both sides have a value."""
    if published is None:
        return unpublished
    if outcome is None:
        return "fails: the checker has no such point"
    if getattr(outcome, field) is None:
        return "fails: " + failure_text(outcome)
    return ""


def leakage_entries(session, lib, report, cell, outcomes):
    vdd = lib.corner.vdd
    by_point = {(outcome.point.literals, outcome.point.label): outcome for outcome in outcomes}
    vectors = vector_power(outcomes)
    whens = {outcome.point.literals: outcome.point.when for outcome in outcomes}

    # library groups
    for group in cell.leakage:
        checker = vectors.get(group.literals)
        note = "" if checker is not None else "fails: the checker has no value for this vector"
        if group.literals not in vectors:
            note = "fails: the when matches no vector of the cell"
        session.entries.append(compare.power_entry(cell.short, group.when, "library", group.value * lib.power_unit, checker, vdd, "library leakage_power", note))
    if cell.cell_leakage is not None:
        values = list(vectors.values())
        checker = None if any(value is None for value in values) else sum(values) / len(values)
        session.entries.append(compare.power_entry(cell.short, "cell_leakage_power", "library", cell.cell_leakage * lib.power_unit, checker, vdd, "library cell_leakage_power", "" if checker is not None else "fails: a vector has no checker value"))

    if report is None:
        return

    # report points
    published = set()
    for value in (item for item in report.points if item.cell == cell.short):
        key = (value.literals, value.point)
        published.add(key)
        outcome = by_point.get(key)
        note = missing_note(value.value, outcome, "power", "fails: the report gives no value (a failed point)")
        if not note:
            note = f"checker {outcome.rung}"
        checker = outcome.power if outcome else None
        session.entries.append(compare.power_entry(cell.short, value.when, value.point, value.value, checker, vdd, value.source, note))
        if value.hold_current is not None or (outcome and outcome.point.hold_pin and value.value is not None):
            checker_current = outcome.hold_current if outcome else None
            hold_note = "" if value.hold_current is not None else "fails: the report gives no current into the output"
            if checker_current is None and not hold_note:
                hold_note = "fails: the checker has no value for this point"
            session.entries.append(compare.current_entry(cell.short, value.when, f"{value.point}, current into {value.point.split()[0]}", value.hold_current, checker_current, value.source, unit="pA", note=hold_note))
    for outcome in outcomes:
        if (outcome.point.literals, outcome.point.label) not in published:
            session.entries.append(compare.power_entry(cell.short, outcome.point.when, outcome.point.label, None, outcome.power, vdd, "report Leakage section", "fails: the report does not publish this point"))

    mean = report.means.get(cell.short)
    if mean is None:
        session.entries.append(compare.power_entry(cell.short, "mean leakage", "report", None, None, vdd, "report Leakage section", "fails: the report gives no mean leakage"))
    else:
        values = list(vectors.values())
        checker = None if any(value is None for value in values) else sum(values) / len(values)
        note = "" if checker is not None else "fails: a vector has no checker value"
        if mean.vectors != len(values):
            note = f"fails: the report counts {mean.vectors} vectors, the cell has {len(values)}"
        session.entries.append(compare.power_entry(cell.short, f"mean leakage over {mean.vectors} vectors", "report", mean.value, checker, vdd, mean.source, note))

    # split and stack totals
    for total in (item for item in report.totals if item.cell == cell.short):
        outcome = by_point.get((total.literals, total.point))
        note = missing_note(total.value, outcome, "current", "fails: the report gives no value")
        checker = outcome.current if outcome else None
        session.entries.append(compare.current_entry(cell.short, total.when, total.point, total.value, checker, total.source, note=note))


def capacitance_entries(session, lib, report, cell, charges):
    pins = {}
    for charge in charges:
        pins.setdefault(charge.state.pin, []).append(charge)
    for pin_name, group in pins.items():
        failed = [charge for charge in group if charge.failure or charge.rise is None]
        if failed:
            rise = fall = mean = None
            note = "fails: " + "; ".join(f"{charge.state.label}: {charge.failure}" for charge in failed)
        else:
            rise = max(charge.rise for charge in group)
            fall = max(charge.fall for charge in group)
            mean = (rise + fall) / 2
            note = ""
        states = f"{len(group)} side states"
        pin = cell.pins[pin_name]
        for attribute, checker in (("capacitance", mean), ("rise_capacitance", rise), ("fall_capacitance", fall)):
            written = pin.capacitance.get(attribute)
            entry_note = note
            if written is None and not note:
                entry_note = f"fails: the library writes no {attribute}"
            session.entries.append(compare.capacitance_entry(cell.short, f"{pin_name} {attribute}", states, None if written is None else written * lib.capacitance_unit, checker, "library", entry_note))
        if report is None:
            continue
        for edge, checker in (("rise", rise), ("fall", fall)):
            found = [item for item in report.capacitance if item.cell == cell.short and item.pin == pin_name and item.edge == edge]
            written = found[0].value if found else None
            entry_note = note
            if not found and not note:
                entry_note = "fails: the report's Pin capacitance table has no such row"
            elif written is None and not note:
                entry_note = "fails: the report gives no value"
            session.entries.append(compare.capacitance_entry(cell.short, f"{pin_name} {edge}", states, written, checker, found[0].source if found else "report", entry_note))


def shipped_entries(session, lib, report, kit_values, rows):
    corner = lib.corner.name
    for name in compare.CLASSES:
        three_state = name == "three-state"
        vectors = []
        for cell in lib.cells.values():
            if cell.three_state != three_state:
                continue
            published = {}
            for value in report.points if report else []:
                if value.cell != cell.short:
                    continue
                published.setdefault(value.literals, []).append(value.value)
            kit = kit_values.get(cell.short, {})
            for assignment in logic.assignments(cell.inputs):
                literals = frozenset(assignment.items())
                when = logic.when_text(assignment, cell.inputs)
                holds = published.get(literals)
                written = None if not holds or any(value is None for value in holds) else max(holds)
                vectors.append(compare.Vector(cell.short, when, written, kit.get(literals)))
        gate = compare.shipped_gate(name, vectors, rows.get(name), compare.leakage_written(lib.cells, three_state), compare.leakage_lacking(lib.cells, three_state), corner)
        session.gates.append(gate)
        for failure in gate.failures:
            session.fail("shipped", failure)


def check_corner(args):
    session = Session()
    started = time.monotonic()
    checks = [item.strip() for item in args.only.split(",") if item.strip()]
    unknown = [item for item in checks if item not in CHECKS]
    command = "check/ugli-check " + " ".join(shlex.quote(item) for item in args.argv)
    if unknown:
        session.fail("input", f"unknown check {', '.join(unknown)} in --only (choose from {', '.join(CHECKS)})")
        return finish(session, args, None, command, started, checks)
    if args.jobs < 1:
        session.fail("input", "--jobs must be at least 1")
        return finish(session, args, None, command, started, checks)

    # library and corner
    print(f"read library {args.lib}", flush=True)
    try:
        lib = liberty.load(args.lib)
        models = corners.model_library(lib.manifest["kit"])
        corners.check_section(models, lib.corner.section)
        if lib.manifest["view"] != "extracted":
            raise InputError(f"library was written from the {lib.manifest['view']} view, and the checker reads the extracted netlists")
        gate_current = corners.gate_current_modelled(models, lib.corner.section)
    except InputError as error:
        session.fail("input", str(error))
        return finish(session, args, None, command, started, checks)
    print(f"corner {lib.corner.name}: section {lib.corner.section}, VDD {lib.corner.vdd:g} V, {lib.corner.temperature:g} C, models {models}", flush=True)

    # report
    report = None
    print(f"read report {args.report}", flush=True)
    try:
        report = reports.load(args.report, lib.cells)
        session.not_checked.extend(report.skipped)
    except InputError as error:
        session.fail("input", str(error))

    # kit Liberty and pending list
    kit_values, rows = {}, {}
    if "shipped" in checks:
        print(f"read kit library {args.kit_lib}", flush=True)
        try:
            prefix = lib.name.split("__")[0].removeprefix("ugli_") + "__"
            kit_values = liberty.kit_leakage(args.kit_lib, list(lib.cells), prefix)
            rows = compare.pending_rows(args.pending, lib.corner.name)
        except InputError as error:
            session.fail("input", str(error))
            kit_values = None

    # netlists against the manifest
    wanted = [item.strip() for item in args.cells.split(",")] if args.cells else list(lib.cells)
    jobs = []
    for name in wanted:
        if name not in lib.cells:
            session.fail("input", f"cell {name} is not in the library")
            continue
        cell = lib.cells[name]
        path = Path(args.extracted) / f"{lib.name.split('__')[0].removeprefix('ugli_')}__{name}.spice"
        try:
            if name not in lib.netlists:
                raise InputError(f"the manifest has no netlist digest for {name}")
            expected, _ = lib.netlists[name]
            if not path.is_file():
                raise InputError(f"netlist {path} is missing")
            found = netlists.digest(path)
            if found != expected:
                raise InputError(f"netlist {path} has SHA-256 {found}, the library's manifest gives {expected}")
            net = netlists.read(path, cell.name)
            missing = [pin for pin in cell.pins if pin not in net.ports]
            if missing:
                raise InputError(f"netlist {path} lacks the pins {', '.join(missing)}")
        except InputError as error:
            session.fail("input", str(error))
            continue
        jobs.append((cell, net))

    # simulate
    simulate = [check for check in checks if check in ("leakage", "capacitance")]
    work = Path(args.work) if args.work else Path(args.out).with_suffix("") / "run"
    results = {}
    if simulate and jobs:
        try:
            spice.tool()
        except SimulationError as error:
            session.fail("input", str(error))
            return finish(session, args, lib, command, started, checks)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(cell_job, cell, net, lib, models, gate_current, simulate, work) for cell, net in jobs]
            for future in concurrent.futures.as_completed(futures):
                try:
                    name, run, outcomes, charges = future.result()
                except (InputError, SimulationError) as error:
                    session.fail("input", str(error))
                    continue
                results[name] = (outcomes, charges)
                session.runs.append((name, run))

    # compare
    for cell, _ in jobs:
        if cell.short not in results:
            continue
        outcomes, charges = results[cell.short]
        if "leakage" in checks:
            leakage_entries(session, lib, report, cell, outcomes)
        if "capacitance" in checks:
            capacitance_entries(session, lib, report, cell, charges)
    if "shipped" in checks and kit_values is not None:
        shipped_entries(session, lib, report, kit_values, rows)
    return finish(session, args, lib, command, started, checks, gate_current)


def finish(session, args, lib, command, started, checks, gate_current=None):
    seconds = time.monotonic() - started
    return output.emit(session, args, lib, command, seconds, checks, gate_current)


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    if args.command == "corner":
        return check_corner(args)
    return 2
