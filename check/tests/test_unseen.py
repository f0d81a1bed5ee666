# Unseen points: the file, the index, the bounds, the worst pick and the JSON summary

import dataclasses
import json

import pytest

from ugli_check import cli
from ugli_check import compare
from ugli_check import library
from ugli_check import output
from ugli_check import timing
from ugli_check import unseen
from ugli_check.errors import InputError

PS = 1e-12
THRESHOLDS = library.Thresholds({"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5}, {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)


def attached(cases, name, cells=("einvp_1", "inv_1")):
    """Plans of the three_state test library with the points of one case file hung on them."""
    lib = library.load(cases / "three_state.lib")
    plans = {cell: timing.plan(lib, lib.cells[cell])[0] for cell in cells}
    points = unseen.load(cases / name)
    failures, skipped = unseen.attach(points, plans, lib, list(cells), set(cells))
    for line in failures + skipped:
        print(line)
    return plans, failures, skipped


def entries_for(plan, figures):
    """Unseen entries of a plan whose every side state gives figures(unseen) -> {edge: (delay, transition)}."""
    outcomes = []
    for trial in timing.trials(plan.arc, [item.point for item in plan.unseen], THRESHOLDS, "U"):
        values = figures(plan.unseen[trial.point])
        outcomes.append(timing.Outcome(trial, {edge: timing.Edge(*values[edge]) for edge in timing.EDGES}))
    session = cli.Session()
    cli.unseen_entries(session, plan, outcomes)
    return session.entries


# The index and the lookup

def test_points_of_the_three_state_arc(cases):
    print("Z's rise_capacitance (2.903159064 fF) or fall_capacitance (2.707463642 fF) is added to the external load, and each table is looked up at its own index")
    plans, failures, _ = attached(cases, "unseen_einvp_1.toml", cells=("einvp_1",))
    assert failures == []
    (plan,) = plans["einvp_1"]
    centre, drawn = plan.unseen
    assert centre.point.external == pytest.approx(4.944688647e-15)
    assert centre.point.totals == pytest.approx({"rise": 7.847847711e-15, "fall": 7.652152289e-15})
    assert drawn.point.external == pytest.approx(2e-15)
    assert drawn.point.totals == pytest.approx({"rise": 4.903159064e-15, "fall": 4.707463642e-15})

    # the centre of the one interval is the mean of the four entries
    for name, table in plan.tables.items():
        mean = sum(sum(row) for row in table.values) / 4
        print(f"{name}: interpolated {centre.expected[name] / PS:.4f} ps, mean of the entries {mean / PS:.4f} ps")
        assert centre.expected[name] == pytest.approx(mean, rel=1e-9)


def test_static_point_takes_the_load_as_index(cases):
    print("on inv_1's 1 by 1 table the index is the external load itself, with nothing added")
    lib = library.load(cases / "three_state.lib")
    (plan,) = timing.plan(lib, lib.cells["inv_1"])[0]
    found, problem = unseen.prepare(plan, unseen.Given("inv_1", "A", "Y", 20 * PS, 3e-15, "drawn"))
    print(problem)
    assert found is None and problem.endswith("the load index 0.003 pF lies on an index_2 value of cell_rise, so the point is not unseen")


def edge_plan(z_rise, z_fall):
    """An einvp_1 arc with a 3 by 3 cell_rise and cell_fall, each indexed at external loads of 1, 4 and 10 fF plus its own edge's Z."""
    slews = [0.01e-9, 0.05e-9, 0.2e-9]
    externals = [1e-15, 4e-15, 10e-15]
    rise = [[10, 20, 40], [15, 28, 55], [30, 50, 90]]
    fall = [[8, 16, 33], [12, 22, 47], [25, 41, 76]]
    tables = {
        "cell_rise": library.Table("cell_rise", "del_1_3_3", slews, [load + z_rise for load in externals], [[value * PS for value in row] for row in rise]),
        "cell_fall": library.Table("cell_fall", "del_1_3_3", slews, [load + z_fall for load in externals], [[value * PS for value in row] for row in fall]),
    }
    arc = timing.Arc("einvp_1", "Z", "A", [timing.State({"TE": True}, False)], None, (z_rise + z_fall) / 2, {"rise": z_rise, "fall": z_fall})
    return timing.Plan(arc, tables, [])


@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
def test_rise_and_fall_tables_at_their_own_index(order):
    print(f"Z's {order}: slew 80 ps and 8.2 fF external lie in the last interval of both axes, and each table is read at 8.2 fF plus its own Z")
    z_rise, z_fall = (3e-15, 2e-15) if order == "rise larger" else (2e-15, 3e-15)
    plan = edge_plan(z_rise, z_fall)
    found, problem = unseen.prepare(plan, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 8.2e-15, "drawn"))
    assert problem is None
    assert found.point.external == pytest.approx(8.2e-15)
    assert found.point.totals == pytest.approx({"rise": 8.2e-15 + z_rise, "fall": 8.2e-15 + z_fall})

    # the slew is 0.2 and each index 0.7 of the way across the last interval, whose four corners all differ
    rise = 0.8 * 0.3 * 28 + 0.2 * 0.3 * 50 + 0.8 * 0.7 * 55 + 0.2 * 0.7 * 90
    fall = 0.8 * 0.3 * 22 + 0.2 * 0.3 * 41 + 0.8 * 0.7 * 47 + 0.2 * 0.7 * 76
    print(f"cell_rise {found.expected['cell_rise'] / PS:.4f} ps (expected {rise:.4f}), cell_fall {found.expected['cell_fall'] / PS:.4f} ps (expected {fall:.4f})")
    assert (rise, fall) == pytest.approx((53.12, 44.70))
    assert found.expected["cell_rise"] == pytest.approx(rise * PS, rel=1e-9)
    assert found.expected["cell_fall"] == pytest.approx(fall * PS, rel=1e-9)

    # the other edge's Z would move each lookup by a sixth of the interval
    swapped = timing.Plan(dataclasses.replace(plan.arc, z_edges={"rise": z_fall, "fall": z_rise}), plan.tables, [])
    other, _ = unseen.prepare(swapped, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 8.2e-15, "drawn"))
    assert abs(other.expected["cell_rise"] - found.expected["cell_rise"]) > 1 * PS
    assert abs(other.expected["cell_fall"] - found.expected["cell_fall"]) > 1 * PS


@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
def test_refusals_at_each_tables_own_index(order):
    print(f"Z's {order}: a point on an external load of the index lists is refused, and so is one past the last")
    z_rise, z_fall = (3e-15, 2e-15) if order == "rise larger" else (2e-15, 3e-15)
    plan = edge_plan(z_rise, z_fall)
    _, problem = unseen.prepare(plan, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 4e-15, "drawn"))
    print(problem)
    assert problem.endswith(f"the load index {(4e-15 + z_rise) / unseen.LOAD_UNIT:.9g} pF lies on an index_2 value of cell_rise, so the point is not unseen")
    _, problem = unseen.prepare(plan, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 10.01e-15, "drawn"))
    print(problem)
    assert f"the load index {(10.01e-15 + z_rise) / unseen.LOAD_UNIT:.9g} pF lies outside cell_rise's index_2" in problem

    # with cell_rise gone, the same points are refused on cell_fall at its own index
    del plan.tables["cell_rise"]
    _, problem = unseen.prepare(plan, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 4e-15, "drawn"))
    assert problem.endswith(f"the load index {(4e-15 + z_fall) / unseen.LOAD_UNIT:.9g} pF lies on an index_2 value of cell_fall, so the point is not unseen")
    _, problem = unseen.prepare(plan, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 10.01e-15, "drawn"))
    assert f"the load index {(10.01e-15 + z_fall) / unseen.LOAD_UNIT:.9g} pF lies outside cell_fall's index_2" in problem
    found, problem = unseen.prepare(plan, unseen.Given("einvp_1", "A", "Z", 0.08e-9, 9.99e-15, "drawn"))
    assert problem is None and list(found.expected) == ["cell_fall"]


# Bounds

def scaled_figures(factor, shift):
    """Checker figures that put every interpolated value at factor times the checker value plus shift."""
    def figures(item):
        out = {}
        for edge in timing.EDGES:
            delay = (item.expected[f"cell_{edge}"] - shift) / factor
            transition = (item.expected[f"{edge}_transition"] - shift) / factor
            out[edge] = (delay, transition)
        return out
    return figures


def test_bounds(cases):
    print("interpolated values 5.1% and 4.9% from the checker where 5% is above 2 ps, and 2.1 ps and 1.9 ps where it is below")
    plans, _, _ = attached(cases, "unseen_einvp_1.toml", cells=("einvp_1",))
    (plan,) = plans["einvp_1"]
    large = lambda entries: [entry for entry in entries if entry.checker * 0.05 > 2.1 * PS]
    small = lambda entries: [entry for entry in entries if entry.checker * 0.05 < 1.9 * PS]

    past = large(entries_for(plan, scaled_figures(1.051, 0.0)))
    inside = large(entries_for(plan, scaled_figures(1.049, 0.0)))
    assert past and inside
    for entry in past[:1] + inside[:1]:
        print(output.line(entry))
    assert not any(entry.passed for entry in past) and all(entry.passed for entry in inside)
    assert all(output.line(entry).startswith("FAIL unseen einvp_1 A-Z") for entry in past)

    past = small(entries_for(plan, scaled_figures(1.0, 2.1 * PS)))
    inside = small(entries_for(plan, scaled_figures(1.0, 1.9 * PS)))
    assert past and inside
    for entry in past[:1] + inside[:1]:
        print(output.line(entry))
    assert not any(entry.passed for entry in past) and all(entry.passed for entry in inside)
    assert all(output.line(entry).startswith("pass unseen einvp_1 A-Z") for entry in inside)


def test_a_failed_state_fails_the_unseen_entry(cases):
    plans, _, _ = attached(cases, "unseen_einvp_1.toml", cells=("einvp_1",))
    (plan,) = plans["einvp_1"]
    outcomes = []
    for trial in timing.trials(plan.arc, [item.point for item in plan.unseen], THRESHOLDS, "U"):
        outcomes.append(timing.Outcome(trial, {edge: timing.Edge(failure="TE=1: the output never crosses") for edge in timing.EDGES}))
    session = cli.Session()
    cli.unseen_entries(session, plan, outcomes)
    assert len(session.entries) == 8 and not any(entry.passed for entry in session.entries)


# Worst pick

def entry(written, checker):
    return compare.timing_entry("c", "A-Y cell_rise", "p", written * PS, checker * PS, "interpolated", check="unseen")


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_worst_against_limit(order):
    print(f"unequal errors, {order}: the larger error over its limit is picked")
    better, worse = entry(103, 100), entry(104, 100)
    pair = [worse, better] if order == "worse first" else [better, worse]
    assert compare.worst_against_limit(pair) is worse


@pytest.mark.parametrize("order", ["larger relative first", "larger relative second"])
def test_worst_tie_broken_by_relative_error(order):
    print(f"equal errors below the 2 ps floor, {order}: the larger relative error is picked")
    smaller, larger = entry(21, 20), entry(11, 10)
    assert smaller.usage == larger.usage
    pair = [larger, smaller] if order == "larger relative first" else [smaller, larger]
    assert compare.worst_against_limit(pair) is larger


def test_worst_entry_without_figure_ranks_first():
    failed = compare.timing_entry("c", "A-Y cell_rise", "p", 100 * PS, None, "interpolated", "fails: no value", check="unseen")
    for pair in ([failed, entry(200, 100)], [entry(200, 100), failed]):
        assert compare.worst_against_limit(pair) is failed


# The file

def test_missing_file(cases):
    with pytest.raises(InputError, match="unseen points .*no_such.toml is missing"):
        unseen.load(cases / "no_such.toml")


def test_garbled_toml(cases):
    with pytest.raises(InputError, match="unseen_garbled.toml does not parse as TOML"):
        unseen.load(cases / "unseen_garbled.toml")


def test_file_without_arcs(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("seed = 17\n")
    with pytest.raises(InputError, match="hold no \\[\\[arc\\]\\] tables"):
        unseen.load(path)


def test_point_without_slew(cases):
    plans, failures, _ = attached(cases, "unseen_no_slew.toml", cells=("einvp_1",))
    assert failures == ["unseen_no_slew.toml arc 1 (einvp_1 A-Z) point 2 has no slew_ns"]
    assert len(plans["einvp_1"][0].unseen) == 1


def test_point_outside_the_table(cases):
    plans, failures, _ = attached(cases, "unseen_outside.toml", cells=("einvp_1",))
    assert failures == [
        "einvp_1 A-Z point slew 0.06 ns, load 0.002 pF (drawn): the slew lies outside cell_rise's index_1 (0.01 to 0.0531329 ns), and the checker never extrapolates",
        "einvp_1 A-Z point slew 0.02 ns, load 0.0005 pF (drawn): the load index 0.00340315906 pF lies outside cell_rise's index_2 (0.00359785 to 0.0120978 pF),"
        " and the checker never extrapolates",
    ]
    assert plans["einvp_1"][0].unseen == []


def test_point_on_an_index_value(cases):
    plans, failures, _ = attached(cases, "unseen_on_index.toml", cells=("einvp_1",))
    assert failures == [
        "einvp_1 A-Z point slew 0.0531329 ns, load 0.002 pF (drawn): the slew lies on an index_1 value of cell_rise, so the point is not unseen",
        "einvp_1 A-Z point slew 0.02 ns, load 0.00919469 pF (drawn): the load index 0.0120978477 pF lies on an index_2 value of cell_rise, so the point is not unseen",
    ]
    assert plans["einvp_1"][0].unseen == []


def test_arc_of_the_library_without_points(cases):
    _, failures, _ = attached(cases, "unseen_einvp_1.toml")
    assert failures == [f"inv_1 A-Y: the arc has no unseen point in {cases / 'unseen_einvp_1.toml'}"]


def test_points_of_arcs_the_library_lacks(cases):
    _, failures, _ = attached(cases, "unseen_other_arcs.toml", cells=("einvp_1",))
    assert failures == [
        "einvp_1 TE-Z: the library has no combinational arc from TE to Z, so its 1 unseen points have no arc",
        "nand2_1 A-Y: the library has no cell nand2_1, so its 1 unseen points have no arc",
    ]


def test_points_of_two_files_join_on_their_arc(cases):
    print("the second file's point follows the first file's two on einvp_1 A to Z; the seed is the first file's")
    lib = library.load(cases / "three_state.lib")
    plans = {"einvp_1": timing.plan(lib, lib.cells["einvp_1"])[0]}
    points = unseen.merge([unseen.load(cases / "unseen_einvp_1.toml"), unseen.load(cases / "unseen_second.toml")])
    assert points.seed == 1 and points.count == 3
    failures, _ = unseen.attach(points, plans, lib, ["einvp_1"], {"einvp_1"})
    assert failures == []
    (plan,) = plans["einvp_1"]
    assert [item.given.kind for item in plan.unseen] == ["last-interval centre", "drawn", "between both lists"]
    assert plan.unseen[2].point.totals == pytest.approx({"rise": 6e-15 + 2.903159064e-15, "fall": 6e-15 + 2.707463642e-15})


def test_merge_keeps_each_files_problems(cases):
    files = [unseen.load(cases / "unseen_no_slew.toml"), unseen.load(cases / "unseen_second.toml")]
    points = unseen.merge(files)
    assert points.problems == ["unseen_no_slew.toml arc 1 (einvp_1 A-Z) point 2 has no slew_ns"]
    assert points.count == 2


def test_merge_of_no_file_fails():
    with pytest.raises(InputError, match="no file of unseen points"):
        unseen.merge([])


def test_points_of_a_cell_left_out_by_cells(cases):
    _, failures, skipped = attached(cases, "unseen_einvp_1.toml", cells=())
    assert failures == [] and skipped == ["2 unseen points of einvp_1 A-Z"]


# Command line

def corner(cases, tmp_path, capsys, *extra):
    argv = ["corner", "--lib", str(cases / "three_state.lib"), "--report", str(cases / "inv_1.md"), "--extracted", str(cases / "extracted"),
            "--kit-lib", str(cases / "kit.lib"), "--pending", str(cases / "pending_empty"), "--out", str(tmp_path / "check.md"),
            "--only", "timing", *map(str, extra)]
    code = cli.main(argv)
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def test_timing_without_unseen_fails(cases, tmp_path, capsys):
    code, lines = corner(cases, tmp_path, capsys)
    print("\n".join(lines[:3]))
    assert code == 1
    assert "FAIL input: the timing check needs --unseen, the files of unseen points that it judges besides the table entries" in lines


def test_missing_second_file_on_the_command_line(cases, tmp_path, capsys):
    code, lines = corner(cases, tmp_path, capsys, "--cells", "nocell", "--unseen", cases / "unseen_einvp_1.toml", cases / "no_such.toml")
    assert code == 1
    assert f"FAIL input: unseen points {cases / 'no_such.toml'} is missing" in lines
    assert not any(line.startswith("run ") for line in lines)


def test_garbled_second_file_on_the_command_line(cases, tmp_path, capsys):
    code, lines = corner(cases, tmp_path, capsys, "--cells", "nocell", "--unseen", cases / "unseen_einvp_1.toml", cases / "unseen_garbled.toml")
    assert code == 1
    assert any(line.startswith("FAIL input: ") and "unseen_garbled.toml does not parse as TOML" in line for line in lines)


def test_missing_file_on_the_command_line(cases, tmp_path, capsys):
    code, lines = corner(cases, tmp_path, capsys, "--cells", "nocell", "--unseen", cases / "no_such.toml")
    assert code == 1
    assert f"FAIL input: unseen points {cases / 'no_such.toml'} is missing" in lines
    assert not any(line.startswith("run ") for line in lines)


# JSON summary

def test_json_summary(cases, tmp_path):
    print("one row per kind and table, whose worst entry is the largest error over its limit; written when entries fail")
    plans, _, _ = attached(cases, "unseen_einvp_1.toml", cells=("einvp_1",))
    (plan,) = plans["einvp_1"]
    session = cli.Session()
    session.entries += entries_for(plan, scaled_figures(1.0, 0.0))
    session.entries += entries_for(plan, lambda item: scaled_figures(1.0, 0.0 if item.given.kind == "drawn" else 3 * PS)(item))
    session.entries[0].detail = dict(session.entries[0].detail, kind="entries")
    args = type("Args", (), {"lib": "three_state.lib", "json": str(tmp_path / "check.json")})()
    lib = library.load(cases / "three_state.lib")
    output.summary_json(session, args, lib, "check/ugli-check corner --only timing", False)
    summary = json.loads((tmp_path / "check.json").read_text())
    print(json.dumps(summary["tables"][1], indent=1))
    assert list(summary) == ["command", "corner", "library", "passed", "tables"]
    assert summary["corner"] == "tt_025C_1v80" and summary["library"] == "three_state.lib" and summary["passed"] is False
    assert [(row["kind"], row["table"], row["count"]) for row in summary["tables"]] == [
        ("entries", "cell_rise", 1), ("unseen", "cell_fall", 4), ("unseen", "rise_transition", 4), ("unseen", "fall_transition", 4), ("unseen", "cell_rise", 3)]
    row = summary["tables"][1]
    assert list(row) == ["kind", "cell", "arc", "table", "count", "failed", "worst"]
    assert list(row["worst"]) == ["slew_ps", "load_ff", "external_ff", "state", "written_ps", "checker_ps", "error_ps", "relative", "limit_ps", "passed"]
    worst = row["worst"]
    assert row["failed"] == 1 and worst["passed"] is False
    assert worst["error_ps"] == pytest.approx(3.0) and worst["slew_ps"] == pytest.approx(31.56645) and worst["load_ff"] == pytest.approx(7.652152)
    assert worst["external_ff"] == pytest.approx(4.944689) and worst["state"] == "TE=1"
