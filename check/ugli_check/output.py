# Printed and Markdown results

import json
import os
from pathlib import Path

from . import compare

NOT_SIMULATED = [
    ("Leakage section: gmin change and reltol / abstol columns", "the checker solves at gmin 1e-17 alone, on its own solver ladder"),
    ("Leakage split: channel, junction, GIDL and gate parts, and parts against total", "the checker re-simulates source totals only, and no library value follows from the parts"),
    ("Stack studies: the lecture's model, the device fits, the nand3_1 ratios, node voltages and junction currents, and the subthreshold column", "these are per-device quantities, not source totals, and no library value follows from them"),
    ("Failed points, Simulation cost, Points past the first rung, Manifest and the capacitance spread", "they describe the bench's own run"),
    ("the ring", "the bench writes none yet"),
]
CHECKS = ("leakage", "capacitance", "shipped", "timing")


def scaled(value, scale, digits=5):
    if value is None:
        return "none"
    return f"{value / scale:.{digits}g}"


def signed(value, scale):
    if value is None:
        return "none"
    return f"{value / scale:+.3g}"


def percent(value):
    return "none" if value is None else f"{value:+.2%}"


def status(entry):
    return "pass" if entry.passed else "FAIL"


def line(entry):
    text = (f"{status(entry)} {entry.check} {entry.cell} {entry.item} [{entry.point}]"
            f" written {scaled(entry.written, entry.scale)} {entry.unit}"
            f" checker {scaled(entry.checker, entry.scale)} {entry.unit}"
            f" error {signed(entry.error, entry.scale)} {entry.unit}"
            f" relative {percent(entry.relative)}"
            f" limit {scaled(entry.limit, entry.scale, 3)} {entry.unit}"
            f" ({entry.source})")
    if entry.note:
        text += f" {entry.note}"
    return text


def describe(entry):
    if entry is None:
        return "none"
    return (f"{entry.cell} {entry.item} [{entry.point}]: error {signed(entry.error, entry.scale)} {entry.unit}"
            f" ({percent(entry.relative)}, {entry.usage:.2f} of its limit)")


def worst_table(entries, checks):
    """Worst entries by cell and corner, and for timing by table as well."""
    rows = []
    for check in checks:
        chosen = [entry for entry in entries if entry.check == check]
        cells = []
        for entry in chosen:
            if entry.cell not in cells:
                cells.append(entry.cell)
        for cell in cells + [None]:
            group = [entry for entry in chosen if cell is None or entry.cell == cell]
            if check in ("timing", "unseen") and cell is not None:
                tables = []
                for entry in group:
                    if entry.item not in tables:
                        tables.append(entry.item)
                for table in tables:
                    part = [entry for entry in group if entry.item == table]
                    rows.append((check, f"{cell} {table}", compare.worst_usage(part), compare.worst_relative(part), len(part)))
            rows.append((check, cell or "corner", compare.worst_usage(group), compare.worst_relative(group), len(group)))
    return rows


def emit(session, args, lib, command, seconds, checks, gate_current):
    corner = lib.corner.name if lib else "unknown corner"
    entries = session.entries
    entry_failures = [entry for entry in entries if not entry.passed]

    # every entry
    for entry in entries:
        print(line(entry))

    # worst entries
    print()
    print(f"worst entries at {corner}")
    worst = worst_table(entries, [check for check in ("leakage", "capacitance", "timing", "unseen") if check in checks or (check == "unseen" and "timing" in checks)])
    for check, cell, by_limit, by_relative, count in worst:
        print(f"  {check} {cell} ({count} entries): worst against its limit {describe(by_limit)}; worst relative error {describe(by_relative)}")

    # shipped gate
    for gate in session.gates:
        for vector in gate.vectors:
            error = "none" if vector.error is None else f"{vector.error:.1%}"
            print(f"shipped {gate.name} {vector.cell} {vector.when}: written {scaled(vector.written, 1e-12)} pW, shipped {scaled(vector.shipped, 1e-12)} pW, |error| {error}")
    for gate in session.gates:
        median = "none" if gate.median is None else f"{gate.median:.1%}"
        row = f"row on line {gate.row}" if gate.row else "no row"
        print(f"shipped {gate.name} at {corner}: median {median} over {len(gate.vectors)} vectors (bound {compare.SHIPPED_BOUND:.0%}), signoff/pending {row}")

    # not checked
    for what, why in session.not_checked + NOT_SIMULATED:
        print(f"not checked: {what} ({why})")
    for check in CHECKS:
        if check not in checks:
            print(f"not run: the {check} check (--only)")

    total_seconds = sum(run.seconds for _, run in session.runs)
    other = [failure for failure in session.failures]
    failed = len(entry_failures) + len(other)
    for failure in other:
        print(failure)
    for entry in entry_failures:
        print(line(entry))

    medians = ", ".join(f"{gate.name} {'none' if gate.median is None else f'{gate.median:.1%}'}" for gate in session.gates) or "not run"
    leak_worst = compare.worst_relative([entry for entry in entries if entry.check == "leakage"])
    cap_worst = compare.worst_relative([entry for entry in entries if entry.check == "capacitance"])
    timing_worst = compare.worst_relative([entry for entry in entries if entry.check == "timing"])
    unseen_worst = compare.worst_relative([entry for entry in entries if entry.check == "unseen"])
    summary = (f"ugli-check {corner}: {len(entries)} entries, {len(entries) - len(entry_failures)} passed, {len(entry_failures)} failed, {len(other)} other failures;"
               f" worst leakage relative error {percent(leak_worst.relative) if leak_worst else 'none'},"
               f" worst capacitance error {percent(cap_worst.relative) if cap_worst else 'none'},"
               f" worst timing error {percent(timing_worst.relative) if timing_worst else 'none'},"
               f" worst unseen-point error {percent(unseen_worst.relative) if unseen_worst else 'none'};"
               f" shipped medians {medians};"
               f" {len(session.runs)} ngspice processes, {total_seconds:.0f} s of ngspice, {seconds:.0f} s wall;"
               f" {'PASS' if failed == 0 else 'FAIL'}")
    markdown(session, args, lib, command, seconds, checks, worst, summary, gate_current)
    if getattr(args, "json", None):
        summary_json(session, args, lib, command, failed == 0)
    print(summary, flush=True)
    return 0 if failed == 0 else 1


def entry_table(entries):
    out = ["| result | check | cell | item | point | written | checker | error | relative | limit | unit | source |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        note = f" {entry.note}" if entry.note else ""
        out.append(f"| {status(entry)} | {entry.check} | {entry.cell} | {entry.item} | {entry.point} | {scaled(entry.written, entry.scale)} | {scaled(entry.checker, entry.scale)} | {signed(entry.error, entry.scale)} | {percent(entry.relative)} | {scaled(entry.limit, entry.scale, 3)} | {entry.unit} | {entry.source}{note} |")
    return out


def figure(value, scale):
    return None if value is None else round(value / scale, 6)


def summary_json(session, args, lib, command, passed):
    """One row per kind and table of the timing entries, with its worst entry, for the bench's corner report."""
    groups = {}
    for entry in session.entries:
        if entry.detail is None:
            continue
        key = (entry.detail["kind"], entry.cell, entry.detail["arc"], entry.detail["table"])
        groups.setdefault(key, []).append(entry)
    tables = []
    for (kind, cell, arc, table), group in groups.items():
        chosen = compare.worst_against_limit(group)
        detail = chosen.detail
        tables.append({
            "kind": kind, "cell": cell, "arc": arc, "table": table, "count": len(group),
            "failed": sum(1 for entry in group if not entry.passed),
            "worst": {
                "slew_ps": figure(detail["slew"], 1e-12), "load_ff": figure(detail["total"], 1e-15), "external_ff": figure(detail["external"], 1e-15),
                "state": detail["state"],
                "written_ps": figure(chosen.written, 1e-12), "checker_ps": figure(chosen.checker, 1e-12), "error_ps": figure(chosen.error, 1e-12),
                "relative": None if chosen.relative is None else round(chosen.relative, 6), "limit_ps": figure(chosen.limit, 1e-12),
                "passed": chosen.passed,
            },
        })
    summary = {"command": portable(command), "corner": lib.corner.name if lib else None, "library": args.lib, "passed": passed, "tables": tables}
    path = Path(args.json)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(summary, indent=1) + "\n")
    temporary.replace(path)


def portable(text):
    """Name paths under the PDK root by $PDK_ROOT, so that the report names no path of this machine."""
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    return str(text).replace(root + "/", "$PDK_ROOT/") if root else str(text)


def markdown(session, args, lib, command, seconds, checks, worst, summary, gate_current):
    corner = lib.corner.name if lib else "unknown corner"
    out = []
    out.append(f"# Independent check of {corner}")
    out.append("")
    out.append(f"This report was generated by `{portable(command)}`. It read the library `{args.lib}`, the report `{args.report}`, the netlists in `{args.extracted}`, the kit library `{portable(args.kit_lib)}` and the pending list `{args.pending}`.")
    if lib:
        out.append(f"Every checker value comes from the checker's own `ngspice -b` runs, one process per cell, at section {lib.corner.section}, {lib.corner.vdd:g} V and {lib.corner.temperature:g} C.")
        if gate_current is not None:
            out.append("The input-current rule was applied, because no card sets igcmod or igbmod." if not gate_current else "The input-current rule was not applied, because a card models gate current.")
    out.append("")
    out.append(summary)
    out.append("")

    failures = session.failures + [line(entry) for entry in session.entries if not entry.passed]
    out.append("## Failures")
    out.append("")
    if failures:
        out.extend(f"- {failure}" for failure in failures)
    else:
        out.append("No entry failed.")
    out.append("")

    if session.gates:
        out.append("## Shipped leakage")
        out.append("")
        out.append("| class | vectors | median of \\|written - shipped\\| / shipped | bound | pending row | result |")
        out.append("|---|---|---|---|---|---|")
        for gate in session.gates:
            median = "none" if gate.median is None else f"{gate.median:.1%}"
            result = "fail" if gate.failures else ("miss, listed" if gate.misses else "pass")
            out.append(f"| {gate.name} | {len(gate.vectors)} | {median} | {compare.SHIPPED_BOUND:.0%} | {'line ' + str(gate.row) if gate.row else 'none'} | {result} |")
        out.append("")
        out.append("Written is the report's published value of the vector (the larger Z hold of a disabled output), and shipped is the kit's leakage_power of the same `when`.")
        out.append("")
        out.append("| class | cell | when | written (pW) | shipped (pW) | \\|error\\| |")
        out.append("|---|---|---|---|---|---|")
        for gate in session.gates:
            for vector in gate.vectors:
                error = "none" if vector.error is None else f"{vector.error:.1%}"
                out.append(f"| {gate.name} | {vector.cell} | {vector.when} | {scaled(vector.written, 1e-12)} | {scaled(vector.shipped, 1e-12)} | {error} |")
        out.append("")

    if worst:
        out.append("## Worst entries")
        out.append("")
        out.append("| check | cell | entries | worst against its limit | worst relative error |")
        out.append("|---|---|---|---|---|")
        for check, cell, by_limit, by_relative, count in worst:
            out.append(f"| {check} | {cell} | {count} | {describe(by_limit)} | {describe(by_relative)} |")
        out.append("")

    if session.runs:
        out.append("## ngspice runs")
        out.append("")
        out.append("| cell | seconds | deck | log | status |")
        out.append("|---|---|---|---|---|")
        for name, run in sorted(session.runs):
            out.append(f"| {name} | {run.seconds:.1f} | `{run.deck}` | `{run.log}` | {run.failure or 'ok'} |")
        out.append("")

    out.append("## Not checked")
    out.append("")
    for what, why in session.not_checked + NOT_SIMULATED:
        out.append(f"- {what}: {why}.")
    for check in CHECKS:
        if check not in checks:
            out.append(f"- The {check} check was not run (--only).")
    out.append("")

    # Timing entries run to thousands, so the report keeps the failed ones and the log keeps them all
    timed = ("timing", "unseen")
    passed_timing = sum(1 for entry in session.entries if entry.check in timed and entry.passed)
    out.append("## Entries")
    out.append("")
    if passed_timing:
        out.append(f"The {passed_timing} timing and unseen entries that passed are printed in the run's log, not here, and the worst of each table is given under Worst entries.")
        out.append("")
    out.extend(entry_table([entry for entry in session.entries
                            if entry.check != "unseen" and (entry.check != "timing" or not entry.passed)]))
    out.append("")

    unseen = [entry for entry in session.entries if entry.check == "unseen" and not entry.passed]
    if "timing" in checks:
        out.append("## Unseen points")
        out.append("")
        out.append(f"Each point of {' and '.join(f'`{path}`' for path in getattr(args, 'unseen', None) or [])} is looked up in the arc's four tables as OpenSTA interpolates them (written), and simulated in every side state (checker).")
        out.append("")
        out.extend(entry_table(unseen) if unseen else ["No unseen point failed."])
        out.append("")

    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text("\n".join(out))
    temporary.replace(path)
