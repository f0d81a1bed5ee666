# ugli-check command line

import argparse
import concurrent.futures
import shlex
import sys
import tempfile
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
from . import paths
from . import pending
from . import report as reports
from . import spice
from . import timing
from . import tool_rows
from . import unseen as unseen_points
from .errors import InputError, SimulationError

CHECKS = ("leakage", "capacitance", "shipped", "timing")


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
    corner.add_argument("--unseen", nargs="+", default=None,
                        help="files of unseen points (TOML) that together give every arc its points, required by the timing check")
    corner.add_argument("--json", default=None, help="JSON summary of the timing tables to write")

    point = commands.add_parser("timing-point", help="simulate one delay and transition point in every sensitising side state")
    point.add_argument("--lib", required=True, help="written Liberty (corner, thresholds and the output's capacitance)")
    point.add_argument("--extracted", required=True, help="folder of the extracted cell netlists")
    point.add_argument("--cell", required=True, help="cell name without the kit prefix, for example einvp_1")
    point.add_argument("--pin", required=True, help="the related input pin")
    point.add_argument("--edge", required=True, choices=("rise", "fall"), help="the output's edge (rise for cell_rise and rise_transition)")
    point.add_argument("--slew-ps", required=True, type=float, help="index slew in ps (input_net_transition)")
    point.add_argument("--load-ff", required=True, type=float, help="load in fF: the external load, or with --index-is-total the total net capacitance")
    point.add_argument("--index-is-total", action="store_true", help="the load is the total net capacitance, so the output's written capacitance of --edge is taken off")
    point.add_argument("--work", default=None, help="folder for the deck and log (default: a new temporary folder)")

    rows = commands.add_parser("tool-rows", help="pending rows for the signoff command's failing three-state data arc items")
    rows.add_argument("--signoff-report", required=True, help="JSON report of signoff, for example build/signoff/ugli/report.json")
    rows.add_argument("--lib", required=True, action="append", help="written Liberty; give it once per corner of the items")
    rows.add_argument("--extracted", required=True, help="folder of the extracted cell netlists")
    rows.add_argument("--work", default=None, help="folder for the decks and logs (default: a new temporary folder)")

    rule = commands.add_parser("pending", help="check the pending rows of accuracy items and their tool: reasons")
    rule.add_argument("--pending", required=True, help="signoff/pending")

    timed = commands.add_parser("paths", help="time the listed paths of the mapped test design with OpenSTA and ngspice")
    timed.add_argument("--lib", required=True, help="written Liberty of the timed corner")
    timed.add_argument("--netlist", required=True, help="mapped gate netlist (synth/map.sh --netlist)")
    timed.add_argument("--extracted", required=True, help="folder of the extracted cell netlists")
    timed.add_argument("--paths", required=True, help="path list, for example tests/cases/paths/paths.toml")
    timed.add_argument("--out", required=True, help="Markdown report to write")
    timed.add_argument("--json", required=True, help="JSON summary to write")
    timed.add_argument("--work", default=None, help="folder for the decks and logs (default: beside --out)")
    timed.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (default 1)")
    timed.add_argument("--pending", default=None, help="pending list whose miss:path/<name>/<edge> rows name path edges that are listed misses")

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


def cell_job(cell, net, lib, models, gate_current, checks, work, plans=()):
    """Render and run one cell's deck, then evaluate its points and transients."""
    corner = lib.corner
    holdable = [pin.name for pin in cell.outputs if pin.three_state]
    leakage_points = leakage.points(cell) if "leakage" in checks else []
    states = capacitance.states(cell) if "capacitance" in checks else []
    timing_solves, grouped = timing.prepare(cell, timing.jobs(plans), lib) if "timing" in checks else ([], [])
    solves = leakage.solves(cell, leakage_points, corner, "L") + capacitance.solves(cell, states, corner, lib.ramp, "C", lib.bus_ramp, lib.thresholds) + timing_solves
    deck = spice.render(cell.short, net, corner, models, cell.inputs, [pin.name for pin in cell.outputs], holdable, solves)
    print(f"run {cell.short}: {len(leakage_points)} leakage points ({sum(1 for solve in solves if solve.analysis == 'op')} operating points),"
          f" {len(states)} capacitance transients, {len(timing_solves)} timing transients", flush=True)
    folder = Path(work) / cell.short
    run = spice.run(deck, folder, cell.short)

    node_count = len(net.nodes) + len(holdable)
    outcomes = []
    for index, point in enumerate(leakage_points):
        outcome = leakage.evaluate(point, run.results, corner, "L", index, node_count, gate_current)
        if run.failure and outcome.power is None:
            outcome.rejected.append(("process", run.failure))
        outcomes.append(outcome)
    charges = []
    for index, state in enumerate(states):
        charge = capacitance.evaluate(state, run.results.get(f"C{index}"), corner.vdd, lib.thresholds)
        if run.failure and charge.failure:
            charge.failure += f" ({run.failure})"
        charges.append(charge)
    arcs = timing.collect(grouped, run, folder, lib)
    print(f"done {cell.short}: {run.seconds:.1f} s, log {run.log}", flush=True)
    return cell.short, run, outcomes, charges, arcs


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
            # an input is written at its largest state, a three-state output with its driver off at its largest rise and mean fall
            rises = [charge.rise for charge in group]
            falls = [charge.fall for charge in group]
            rise = max(rises)
            fall = sum(falls) / len(falls) if group[0].state.bus else max(falls)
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


def timing_detail(kind, arc, table, point, state):
    edge = timing.TABLE_EDGES[table][0]
    return {"kind": kind, "arc": arc.name, "table": table, "slew": point.slew, "total": point.total(edge), "external": point.external, "state": state}


def timing_entries(session, plan, outcomes):
    """Every entry of an arc's tables against the slowest side state at its point."""
    arc = plan.arc
    grouped = timing.by_point(outcomes)
    for name, table in plan.tables.items():
        edge, quantity = timing.TABLE_EDGES[name]
        for row, slew in enumerate(table.slews):
            for column, load in enumerate(table.loads):
                index = plan.point_of(name, slew, load)
                point = plan.points[index]
                checker, state, note = timing.figure(arc, point, grouped.get(index, []), edge, quantity)
                label = point.label(edge) + (f", from {state}" if state else "")
                session.entries.append(compare.timing_entry(arc.cell, f"{arc.name} {name}", label, table.values[row][column], checker, "library", note,
                                                            detail=timing_detail("entries", arc, name, point, state)))


def unseen_entries(session, plan, outcomes):
    """Each unseen point's interpolated tables against the slowest side state at that point."""
    arc = plan.arc
    grouped = timing.by_point(outcomes)
    for index, unseen in enumerate(plan.unseen):
        for name, written in unseen.expected.items():
            edge, quantity = timing.TABLE_EDGES[name]
            checker, state, note = timing.figure(arc, unseen.point, grouped.get(index, []), edge, quantity)
            label = f"{unseen.point.label(edge)}, {unseen.given.kind}" + (f", from {state}" if state else "")
            session.entries.append(compare.timing_entry(arc.cell, f"{arc.name} {name}", label, written, checker, "interpolated", note,
                                                        check="unseen", detail=timing_detail("unseen", arc, name, unseen.point, state)))


def pending_rule(session, path):
    print(f"read pending list {path}", flush=True)
    try:
        judged = pending.check(path)
    except InputError as error:
        session.fail("pending", str(error))
        return
    for row, problem in judged:
        if problem:
            session.fail("pending", f"{path} line {row.line}: {row.key}: {problem}")
    accuracy = sum(1 for row, _ in judged if pending.accuracy(row.key))
    print(f"pending rule: {len(judged)} rows, {accuracy} of them accuracy items, {sum(1 for _, problem in judged if problem)} break the rule", flush=True)


def cell_netlist(lib, name, extracted):
    """The cell's netlist after its digest matches the manifest."""
    cell = lib.cells[name]
    path = Path(extracted) / f"{lib.name.split('__')[0].removeprefix('ugli_')}__{name}.spice"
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
    return net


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
    if "timing" in checks and not args.unseen:
        session.fail("input", "the timing check needs --unseen, the files of unseen points that it judges besides the table entries")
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

    # report, which only the leakage, capacitance and shipped checks compare
    report = None
    if any(check in checks for check in ("leakage", "capacitance", "shipped")):
        print(f"read report {args.report}", flush=True)
        try:
            report = reports.load(args.report, lib.cells)
            session.not_checked.extend(report.skipped)
        except InputError as error:
            session.fail("input", str(error))
    else:
        print(f"not read: report {args.report} (no check selected by --only compares it)", flush=True)
        session.not_checked.append((f"the corner report {args.report}", "no check selected by --only compares it"))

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

    pending_rule(session, args.pending)

    # netlists against the manifest
    wanted = [item.strip() for item in args.cells.split(",")] if args.cells else list(lib.cells)
    jobs = []
    for name in wanted:
        if name not in lib.cells:
            session.fail("input", f"cell {name} is not in the library")
            continue
        cell = lib.cells[name]
        try:
            net = cell_netlist(lib, name, args.extracted)
        except InputError as error:
            session.fail("input", str(error))
            continue
        jobs.append((cell, net))

    # timing arcs
    plans = {}
    if "timing" in checks:
        for cell, _ in jobs:
            found, failures, skipped = timing.plan(lib, cell)
            plans[cell.short] = found
            for failure in failures:
                session.fail("timing", failure)
            for what in skipped:
                session.not_checked.append((f"timing of {what}", "not re-simulated by the checker yet; the command `signoff run` samples it"))

        # unseen points, hung on their arcs' plans
        try:
            files = []
            for path in args.unseen:
                print(f"read unseen points {path}", flush=True)
                files.append(unseen_points.load(path))
                print(f"unseen points {path}: seed {files[-1].seed}, index lists SHA-256 {files[-1].digest or 'none'},"
                      f" {len(files[-1].arcs)} arcs, {files[-1].count} points", flush=True)
            points = unseen_points.merge(files)
            failures, skipped = unseen_points.attach(points, plans, lib, wanted, set(plans))
            for failure in failures:
                session.fail("unseen", failure)
            for what in skipped:
                session.not_checked.append((what, "the cell is not among --cells"))
        except InputError as error:
            session.fail("input", str(error))
        for cell, _ in jobs:
            found = plans[cell.short]
            if found:
                print(f"timing {cell.short}: " + ", ".join(f"{plan.arc.name} {len(plan.points)} points and {len(plan.unseen)} unseen points in {len(plan.arc.states)} side states" for plan in found), flush=True)

    # simulate
    simulate = [check for check in checks if check in ("leakage", "capacitance", "timing")]
    work = Path(args.work) if args.work else Path(args.out).with_suffix("") / "run"
    results = {}
    runnable = [(cell, net) for cell, net in jobs if "leakage" in simulate or "capacitance" in simulate or plans.get(cell.short)]

    # start the costliest decks first, so the last process to finish is a short one
    def cost(job):
        cell, net = job
        transients = sum((len(plan.points) + len(plan.unseen)) * len(plan.arc.states) for plan in plans.get(cell.short, []))
        transients += len(capacitance.states(cell)) if "capacitance" in simulate else 0
        transients += len(leakage.points(cell)) if "leakage" in simulate else 0
        return len(net.transistors) * transients
    runnable.sort(key=cost, reverse=True)
    if simulate and runnable:
        try:
            spice.tool()
        except SimulationError as error:
            session.fail("input", str(error))
            return finish(session, args, lib, command, started, checks)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(cell_job, cell, net, lib, models, gate_current, simulate, work, plans.get(cell.short, [])) for cell, net in runnable]
            for future in concurrent.futures.as_completed(futures):
                try:
                    name, run, outcomes, charges, arcs = future.result()
                except (InputError, SimulationError) as error:
                    session.fail("input", str(error))
                    continue
                results[name] = (outcomes, charges, arcs)
                session.runs.append((name, run))

    # compare
    for cell, _ in jobs:
        if cell.short not in results:
            continue
        outcomes, charges, arcs = results[cell.short]
        if "leakage" in checks:
            leakage_entries(session, lib, report, cell, outcomes)
        if "capacitance" in checks:
            capacitance_entries(session, lib, report, cell, charges)
        if "timing" in checks:
            for plan, grid, unseen in timing.split(plans.get(cell.short, []), arcs):
                timing_entries(session, plan, grid)
                unseen_entries(session, plan, unseen)
    if "shipped" in checks and kit_values is not None:
        shipped_entries(session, lib, report, kit_values, rows)
    return finish(session, args, lib, command, started, checks, gate_current)


def finish(session, args, lib, command, started, checks, gate_current=None):
    seconds = time.monotonic() - started
    return output.emit(session, args, lib, command, seconds, checks, gate_current)


def work_folder(args, name):
    if args.work:
        return Path(args.work)
    folder = Path(tempfile.mkdtemp(prefix=f"ugli-check-{name}-"))
    print(f"work folder {folder}", flush=True)
    return folder


def point_setup(lib_path, extracted, cell_name):
    """Library, models and netlist of one cell for the point modes."""
    lib = liberty.load(lib_path)
    if lib.thresholds is None:
        raise InputError(f"the library's thresholds cannot be used ({lib.threshold_problem})")
    models = corners.model_library(lib.manifest["kit"])
    corners.check_section(models, lib.corner.section)
    if cell_name not in lib.cells:
        raise InputError(f"cell {cell_name} is not in {lib_path}")
    return lib, models, cell_netlist(lib, cell_name, extracted)


def timing_point(args):
    def fail(message):
        print(f"FAIL timing-point: {message}", flush=True)
        return 1

    try:
        lib, models, net = point_setup(args.lib, args.extracted, args.cell)
        spice.tool()
        cell = lib.cells[args.cell]
        arc = timing.point_arc(lib, cell, args.pin)
    except (InputError, SimulationError, timing.MeasureError) as error:
        return fail(str(error))
    load = args.load_ff * 1e-15
    point = timing.Point(args.slew_ps * 1e-12, load)
    if args.index_is_total:
        z = edge_z(arc, args.edge)
        if z is None:
            return fail(f"the library writes no {args.edge}_capacitance on {arc.output}, so the index cannot be taken as the total net capacitance")
        point = timing.Point(args.slew_ps * 1e-12, load - z, {args.edge: load})
        if point.external < 0:
            return fail(f"the index {args.load_ff:g} fF is less than {arc.output}'s written {args.edge}_capacitance {z * 1e15:.4g} fF")
    print(f"simulate {cell.short} {arc.name} {args.edge} at {point.label(args.edge)} in {len(arc.states)} side states", flush=True)
    run, found = timing.simulate(lib, cell, net, models, [(arc, [point])], work_folder(args, cell.short))
    outcomes = found[0]
    for outcome in outcomes:
        edge = outcome.edges[args.edge]
        if edge.failure:
            print(f"  {outcome.trial.state.label}: {edge.failure}")
        else:
            print(f"  {outcome.trial.state.label}: delay {edge.delay * 1e12:.4f} ps, transition {edge.transition * 1e12:.4f} ps")
    chosen, failure = timing.slowest(outcomes, args.edge)
    if chosen is None:
        return fail(failure)
    edge = chosen.edges[args.edge]
    print(f"{cell.short} {arc.name} {args.edge} at {point.label(args.edge)}: delay {edge.delay * 1e12:.4f} ps, transition {edge.transition * 1e12:.4f} ps,"
          f" from {chosen.trial.state.label} (the slowest of {len(outcomes)} side states); ngspice {run.seconds:.1f} s, log {run.log}", flush=True)
    return 0


def edge_z(arc, edge):
    """The output's written capacitance of one edge, or None."""
    return (arc.z_edges or {}).get(edge)


def rows_from_report(args):
    failures = []

    def fail(message):
        failures.append(message)
        print(f"FAIL tool-rows: {message}", flush=True)

    try:
        items = tool_rows.load_report(args.signoff_report)
        libraries = {}
        for path in args.lib:
            lib = liberty.load(path)
            if lib.corner.name in libraries:
                raise InputError(f"two libraries of corner {lib.corner.name}")
            libraries[lib.corner.name] = lib
    except InputError as error:
        fail(str(error))
        return 1
    prefix = next(iter(libraries.values())).name.split("__")[0].removeprefix("ugli_") + "__"
    chosen, skipped, problems = tool_rows.select(items, libraries, prefix)
    for line in skipped:
        print(line, flush=True)
    for problem in problems:
        fail(problem)
    print(f"read {len(items)} arcs items: {len(chosen)} failing items on three-state data arcs", flush=True)

    # one ngspice process per cell and corner
    groups = {}
    for item in chosen:
        groups.setdefault((item.corner, item.cell), []).append(item)
    work = work_folder(args, "rows") if groups else None
    printed = 0
    for (corner, cell_name), group in groups.items():
        lib = libraries[corner]
        try:
            if lib.thresholds is None:
                raise InputError(f"{lib.path}: the library's thresholds cannot be used ({lib.threshold_problem})")
            models = corners.model_library(lib.manifest["kit"])
            corners.check_section(models, lib.corner.section)
            net = cell_netlist(lib, cell_name, args.extracted)
            spice.tool()
            cell = lib.cells[cell_name]
            jobs = []
            for item in group:
                arc = timing.point_arc(lib, cell, item.related, item.output)
                z = edge_z(arc, item.edge)
                if z is None:
                    raise InputError(f"{cell_name}: the library writes no {item.edge}_capacitance on {item.output}, which item {item.name} needs")
                jobs.append((arc, [timing.Point(item.slew, item.load - z, {item.edge: item.load})]))
        except (InputError, SimulationError, timing.MeasureError) as error:
            fail(str(error))
            continue
        print(f"simulate {cell_name} at {corner}: {len(group)} points", flush=True)
        run, found = timing.simulate(lib, cell, net, models, jobs, work / f"{corner}-{cell_name}")
        for item, (arc, points), outcomes in zip(group, jobs, found):
            point = points[0]
            if point.external < 0:
                fail(f"item {item.name}: the index {item.load * 1e15:.4g} fF is less than {item.output}'s written {item.edge}_capacitance {edge_z(arc, item.edge) * 1e15:.4g} fF")
                continue
            chosen_state, failure = timing.slowest(outcomes, item.edge)
            if chosen_state is None:
                fail(f"item {item.name}: {failure}")
                continue
            edge = chosen_state.edges[item.edge]
            checker = edge.delay if item.quantity == "delay" else edge.transition
            line = tool_rows.row(item, point.external, checker)
            print(line, flush=True)
            printed += 1
            problem = pending.judge(pending.Row(0, *line.split("  ", 1)))
            if problem:
                fail(f"item {item.name}: the row breaks the pending rule: {problem}")
            if abs(item.table - checker) > compare.timing_limit(checker):
                fail(f"item {item.name}: the table's {item.table * 1e12:.4g} ps is outside 5% or 2 ps of the checker's {checker * 1e12:.4g} ps too, so the miss is not the command's alone")
    print(f"tool-rows: {printed} rows, {len(failures)} failures; {'PASS' if not failures else 'FAIL'}", flush=True)
    return 1 if failures else 0


def pending_only(args):
    session = Session()
    pending_rule(session, args.pending)
    print(f"pending: {'PASS' if not session.failures else 'FAIL'}", flush=True)
    return 1 if session.failures else 0


def main(argv=None):
    args = arguments(sys.argv[1:] if argv is None else argv)
    if args.command == "corner":
        return check_corner(args)
    if args.command == "timing-point":
        return timing_point(args)
    if args.command == "tool-rows":
        return rows_from_report(args)
    if args.command == "pending":
        return pending_only(args)
    if args.command == "paths":
        return paths.check(args, cell_netlist)
    return 2
