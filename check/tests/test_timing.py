# Timing bounds, side states, library arcs and crossings

import json
from pathlib import Path

import pytest

from ugli_check import cli
from ugli_check import compare
from ugli_check import library
from ugli_check import pending
from ugli_check import spice
from ugli_check import timing
from ugli_check import tool_rows
from ugli_check.errors import InputError

VDD = 1.8
PS = 1e-12
FF = 1e-15
THRESHOLDS = library.Thresholds({"rise": 0.5, "fall": 0.5}, {"rise": 0.5, "fall": 0.5}, {"rise": 0.2, "fall": 0.2}, {"rise": 0.8, "fall": 0.8}, 1.0)

# Z of the test library and the index_2 of its einvp_1 tables, each edge at the same two external loads
Z_RISE = "            rise_capacitance : 0.002903159064;\n"
Z_FALL = "            fall_capacitance : 0.002707463642;\n"
RISE_INDEX = 'index_2("0.003597847711, 0.01209784771");'
FALL_INDEX = 'index_2("0.003402152289, 0.01190215229");'
EXTERNAL = (0.694688647 * FF, 9.194688647 * FF)


def edited(cases, tmp_path, *pairs):
    """The three_state test library with each (old, new, count) applied in turn, written beside the test."""
    text = (cases / "three_state.lib").read_text()
    for old, new, count in pairs:
        assert old in text, old
        if count is not None:
            assert text.count(old) == count, (old, text.count(old))
        text = text.replace(old, new)
    path = tmp_path / "variant.lib"
    path.write_text(text)
    return library.load(path)


def variant(cases, tmp_path, old, new, count=None):
    return edited(cases, tmp_path, (old, new, count))


def swapped(cases, tmp_path):
    """The test library with Z's rise and fall values swapped, so rise_capacitance is the smaller, and each edge's index to match."""
    z = "            rise_capacitance : 0.002707463642;\n            fall_capacitance : 0.002903159064;\n"
    return edited(cases, tmp_path, (Z_RISE + Z_FALL, z, 1), (RISE_INDEX, "SWAPPED", 2), (FALL_INDEX, RISE_INDEX, 2), ("SWAPPED", FALL_INDEX, 2))


def einvp_plan(lib):
    plans, failures, skipped = timing.plan(lib, lib.cells["einvp_1"])
    return plans, failures


def fake_outcomes(plan, figures):
    """Outcomes of every trial from figures[state label](point) -> {edge: (delay, transition)}."""
    outcomes = []
    for trial in timing.trials(plan.arc, plan.points, THRESHOLDS, "T"):
        values = figures[trial.state.label](plan.points[trial.point])
        outcomes.append(timing.Outcome(trial, {edge: timing.Edge(*values[edge]) for edge in timing.EDGES}))
    return outcomes


def entries_for(plan, figures):
    session = cli.Session()
    cli.timing_entries(session, plan, fake_outcomes(plan, figures))
    return session.entries


# Bounds

def test_relative_bound_above_the_floor():
    print("a 100 ps checker value: the limit is 5% (5 ps), above the 2 ps floor")
    checker = 100 * PS
    assert not compare.timing_entry("c", "A-Z cell_rise", "p", checker * 1.051, checker, "test").passed
    assert compare.timing_entry("c", "A-Z cell_rise", "p", checker * 1.049, checker, "test").passed
    assert not compare.timing_entry("c", "A-Z cell_rise", "p", checker * 0.949, checker, "test").passed
    assert compare.timing_entry("c", "A-Z cell_rise", "p", checker * 0.951, checker, "test").passed


def test_floor_bound():
    print("a 30 ps checker value: 5% is 1.5 ps, so the 2 ps floor decides")
    checker = 30 * PS
    assert not compare.timing_entry("c", "A-Z cell_fall", "p", checker + 2.1 * PS, checker, "test").passed
    assert compare.timing_entry("c", "A-Z cell_fall", "p", checker + 1.9 * PS, checker, "test").passed
    assert not compare.timing_entry("c", "A-Z cell_fall", "p", checker - 2.1 * PS, checker, "test").passed
    assert compare.timing_entry("c", "A-Z cell_fall", "p", checker - 1.9 * PS, checker, "test").passed


def test_bounds_through_the_library_entries(cases):
    print("the einvp_1 test tables against checker figures moved just past and just inside each limit")
    lib = library.load(cases / "three_state.lib")
    (plan,), failures = einvp_plan(lib)
    assert failures == []
    written = {}
    for name, table in plan.tables.items():
        edge, quantity = timing.TABLE_EDGES[name]
        for row, slew in enumerate(table.slews):
            for column, load in enumerate(table.loads):
                written[(name, slew, load)] = table.values[row][column]

    def figures_scaled(factor, shift):
        def figures(point):
            out = {}
            for edge in timing.EDGES:
                delay = written[(f"cell_{edge}", point.slew, point.total(edge))]
                transition = written[(f"{edge}_transition", point.slew, point.total(edge))]
                out[edge] = ((delay - shift) / factor, (transition - shift) / factor)
            return out
        return {"TE=1": figures}

    # written 5.1% and 4.9% above the checker; every entry here is above 2 ps * 20
    assert all(value * 0.05 / 1.05 > 2 * PS for key, value in written.items() if key[0] == "cell_rise")
    assert not any(entry.passed for entry in entries_for(plan, figures_scaled(1.051, 0.0)) if entry.item == "A-Z cell_rise")
    assert all(entry.passed for entry in entries_for(plan, figures_scaled(1.049, 0.0)))

    # written 2.1 ps and 1.9 ps above the checker: the floor decides where 5% is under 2 ps
    small = [entry for entry in entries_for(plan, figures_scaled(1.0, 2.1 * PS)) if entry.checker * 0.05 < 2 * PS]
    assert small and not any(entry.passed for entry in small)
    small = [entry for entry in entries_for(plan, figures_scaled(1.0, 1.9 * PS)) if entry.checker * 0.05 < 2 * PS]
    assert small and all(entry.passed for entry in small)


# Side states

def two_state_plan(cases):
    lib = library.load(cases / "three_state.lib")
    (plan,), _ = einvp_plan(lib)
    plan.arc.states = [timing.State({"TE": True}, False), timing.State({"TE": True, "X": False}, False)]
    return plan


@pytest.mark.parametrize("order", ["slow first", "slow second"])
def test_slowest_state_and_its_own_transition(cases, order):
    print(f"two side states, {order}: the slower state gives the delay and its own smaller transition")
    plan = two_state_plan(cases)
    slow = {"rise": (60 * PS, 40 * PS), "fall": (30 * PS, 20 * PS)}
    fast = {"rise": (50 * PS, 70 * PS), "fall": (25 * PS, 35 * PS)}
    labels = [state.label for state in plan.arc.states]
    chosen = dict(zip(labels, (slow, fast) if order == "slow first" else (fast, slow)))
    figures = {label: (lambda point, values=values: values) for label, values in chosen.items()}
    entries = entries_for(plan, figures)
    slow_label = labels[0] if order == "slow first" else labels[1]
    for entry in entries:
        edge, quantity = timing.TABLE_EDGES[entry.item.split()[1]]
        expected = slow[edge][0 if quantity == "delay" else 1]
        assert entry.checker == pytest.approx(expected), entry
        assert entry.point.endswith(f"from {slow_label}")


def test_a_failed_state_fails_the_entry(cases):
    plan = two_state_plan(cases)
    labels = [state.label for state in plan.arc.states]
    outcomes = []
    for trial in timing.trials(plan.arc, plan.points, THRESHOLDS, "T"):
        if trial.state.label == labels[1]:
            edges = {edge: timing.Edge(failure=f"{labels[1]}: the output never crosses") for edge in timing.EDGES}
        else:
            edges = {edge: timing.Edge(90 * PS, 50 * PS) for edge in timing.EDGES}
        outcomes.append(timing.Outcome(trial, edges))
    session = cli.Session()
    cli.timing_entries(session, plan, outcomes)
    assert session.entries and not any(entry.passed for entry in session.entries)
    assert all("never crosses" in entry.note for entry in session.entries)


def test_einvp_states_and_sense(cases):
    lib = library.load(cases / "three_state.lib")
    states = timing.states(lib.cells["einvp_1"], "Z", "A")
    assert [(state.assignment, state.follows) for state in states] == [({"TE": True}, False)]
    assert timing.sense_of(states) == "negative_unate"


# Transients

def test_each_input_edge_is_its_own_solve(cases):
    print("each trial gives a rising solve from A at 0 V and a falling one from A at VDD, each with its own stop and waveform")
    lib = library.load(cases / "three_state.lib")
    (plan,), _ = einvp_plan(lib)

    # unequal 10-90% and 20-80% spans give the two edges unequal ramps, so unequal stops
    thresholds = library.Thresholds(THRESHOLDS.input, THRESHOLDS.output, {"rise": 0.2, "fall": 0.1}, {"rise": 0.8, "fall": 0.9}, 1.0)
    trial_list = timing.trials(plan.arc, plan.points, thresholds, "T")
    solve_list = timing.solves(lib.cells["einvp_1"], trial_list, plan.points, VDD)
    assert len(solve_list) == 2 * len(trial_list) == 8
    files = set()
    for trial, rising, falling in zip(trial_list, solve_list[0::2], solve_list[1::2]):
        stops = {}
        for solve, edge, old, new in ((rising, "rise", 0.0, VDD), (falling, "fall", VDD, 0.0)):
            source = solve.sources["v_a"]
            print(f"{solve.identifier}: dc {source.dc:g} V, pulse {source.pulse}, {solve.analysis}")
            assert solve.identifier == f"{trial.identifier}_{edge}"
            assert source.dc == old and source.pulse[:3] == (old, new, timing.EDGE_START)
            assert source.pulse[3] == pytest.approx(trial.ramps[edge])
            stops[edge] = float(solve.analysis.split()[2])
            assert stops[edge] == pytest.approx(timing.EDGE_START + trial.ramps[edge] + timing.settle_time(plan.points[trial.point], plan.arc))

            # the ramp must not return to the old level inside the window
            assert timing.EDGE_START + source.pulse[3] + source.pulse[5] > stops[edge]
            files.add(solve.measures[-1].split()[1])
        assert stops == pytest.approx(trial.stops)
        assert stops["fall"] < stops["rise"]
    assert len(files) == len(solve_list)


def test_a_missing_solve_fails_its_own_edge(cases, tmp_path):
    print("with only the rising solve's output and waveform present, the falling input's output edge fails and the other is measured")
    lib = library.load(cases / "three_state.lib")
    (plan,), _ = einvp_plan(lib)
    trial = timing.trials(plan.arc, plan.points, lib.thresholds, "T")[0]
    bends = [timing.EDGE_START, timing.EDGE_START + trial.ramps["rise"], timing.EDGE_START + 20 * PS, timing.EDGE_START + 120 * PS]
    times = sorted(set(bends + [index * trial.stops["rise"] / 400 for index in range(401)]))
    inputs = ramp(times, *bends[:2], 0.0, VDD)
    outputs = ramp(times, *bends[2:], VDD, 0.0)
    lines = [" time v(a) v(z)"] + [f" {time!r} {first!r} {second!r}" for time, first, second in zip(times, inputs, outputs)]
    (tmp_path / f"{trial.solve_name('rise')}.txt").write_text("\n".join(lines) + "\n")
    results = {trial.solve_name("rise"): spice.Result(trial.solve_name("rise"), [], {}, True)}
    outcome = timing.evaluate(trial, results, tmp_path, VDD, lib.thresholds)
    print(outcome.edges)
    assert outcome.edges["fall"].failure is None and outcome.edges["fall"].delay > 0
    assert outcome.edges["rise"].failure == "TE=1, falling input: no output for this transient"


# Library arcs

def test_negative_external_load_fails(cases, tmp_path):
    print("indexes below Z's rise_capacitance of 2.903 fF and fall_capacitance of 2.707 fF fail their entries instead of being clamped")
    lib = edited(cases, tmp_path, (RISE_INDEX, 'index_2("0.002, 0.01209784771");', 2), (FALL_INDEX, 'index_2("0.001804304578, 0.01190215229");', 2))
    (plan,), failures = einvp_plan(lib)
    assert failures == []
    negative = [point for point in plan.points if point.external < 0]
    assert len(negative) == 2 and all(point.external == pytest.approx(-0.903159064 * FF) for point in negative)
    assert all(trial.point not in [plan.points.index(point) for point in negative] for trial in timing.trials(plan.arc, plan.points, lib.thresholds, "T"))
    entries = entries_for(plan, {"TE=1": lambda point: {edge: (50 * PS, 40 * PS) for edge in timing.EDGES}})
    rise = [entry for entry in entries if not entry.passed and entry.note.startswith("fails: the index 2 fF is less than Z's written rise_capacitance 2.903 fF")]
    fall = [entry for entry in entries if not entry.passed and entry.note.startswith("fails: the index 1.804 fF is less than Z's written fall_capacitance 2.707 fF")]
    assert len(rise) == 4 and len(fall) == 4
    assert {entry.item.split()[1] for entry in rise} == {"cell_rise", "rise_transition"}
    assert {entry.item.split()[1] for entry in fall} == {"cell_fall", "fall_transition"}
    print(rise[0].note)
    print(fall[0].note)


def test_missing_z_capacitance_fails(cases, tmp_path):
    lib = variant(cases, tmp_path, "            capacitance : 0.002805311353;\n", "")
    plans, failures = einvp_plan(lib)
    print(failures)
    assert plans == []
    assert any("writes no capacitance on Z" in failure for failure in failures)


@pytest.mark.parametrize("edge", timing.EDGES)
def test_missing_edge_capacitance_fails(cases, tmp_path, edge):
    print(f"Z without {edge}_capacitance fails its arc, and so does a garbled value")
    line = {"rise": Z_RISE, "fall": Z_FALL}[edge]
    lib = variant(cases, tmp_path, line, "", 1)
    plans, failures = einvp_plan(lib)
    print(failures)
    assert plans == []
    assert failures == [f"einvp_1 A-Z: the library writes no {edge}_capacitance on Z,"
                        f" so the external load of the cell_{edge} and {edge}_transition entries is unknown"]
    with pytest.raises(InputError, match=f"pin Z {edge}_capacitance is not a number"):
        variant(cases, tmp_path, line, line.replace("0.002", "0.0x2"), 1)


def test_garbled_values_row_fails(cases, tmp_path):
    lib = variant(cases, tmp_path, 'values("0.054807, 0.18871"', 'values("0.054807, 0.18B71"')
    (plan,), failures = einvp_plan(lib)
    print(failures)
    assert failures == ["einvp_1 A-Z cell_rise: values row 1 is not a number: '0.18B71'"]
    assert sorted(plan.tables) == ["cell_fall", "fall_transition", "rise_transition"]


def test_short_values_row_fails(cases, tmp_path):
    lib = variant(cases, tmp_path, '"0.036770, 0.085045");', '"0.036770");')
    _, failures = einvp_plan(lib)
    assert failures == ["einvp_1 A-Z cell_fall: values row 2 has 1 entries, index_2 has 2"]


def test_missing_table_fails(cases, tmp_path):
    text = (cases / "three_state.lib").read_text()
    start = text.index('                fall_transition ("del_1_2_2")')
    end = text.index("}", start) + 2
    lib = variant(cases, tmp_path, text[start:end], "")
    (plan,), failures = einvp_plan(lib)
    assert failures == ["einvp_1 A-Z: the timing group has no fall_transition table"]
    assert "fall_transition" not in plan.tables


def test_flipped_sense_fails(cases, tmp_path):
    lib = variant(cases, tmp_path, 'timing_sense : "negative_unate";', 'timing_sense : "positive_unate";', 2)
    _, failures = einvp_plan(lib)
    assert failures == ["einvp_1 A-Z: timing_sense is positive_unate, but Z = (!A) makes the arc negative_unate"]


def test_no_timing_group_fails(cases, tmp_path, capsys):
    print("a three-state cell without a timing group on Z is a failure, not a pass of zero entries")
    text = (cases / "three_state.lib").read_text()
    start = text.index("            timing () {")
    end = text.index("\n            }\n", text.index('fall_transition ("del_1_2_2")')) + len("\n            }\n")
    lib = variant(cases, tmp_path, text[start:end], "")
    plans, failures = einvp_plan(lib)
    assert plans == [] and failures == ["einvp_1 Z: the library writes no timing group on this three-state output, so no arc can be checked"]
    argv = ["corner", "--lib", str(tmp_path / "variant.lib"), "--report", str(cases / "inv_1.md"),
            "--extracted", str(cases / "extracted"), "--kit-lib", str(cases / "kit.lib"),
            "--pending", str(cases / "pending_empty"), "--out", str(tmp_path / "check.md"), "--only", "timing",
            "--cells", "einvp_1", "--unseen", str(cases / "unseen_einvp_1.toml"), "--json", str(tmp_path / "check.json")]
    code = cli.main(argv)
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert "FAIL timing: einvp_1 Z: the library writes no timing group on this three-state output, so no arc can be checked" in lines
    assert "FAIL unseen: einvp_1 A-Z: the library has no combinational arc from A to Z, so its 2 unseen points have no arc" in lines
    assert not any(line.startswith("run ") for line in lines)
    summary = json.loads((tmp_path / "check.json").read_text())
    assert summary["passed"] is False and summary["tables"] == []


def test_static_arc_takes_the_index_as_external_load(cases, tmp_path):
    print("inv_1 Y writes no capacitance, and its arc is planned with the external load equal to the index")
    lib = library.load(cases / "three_state.lib")
    assert "capacitance" not in lib.cells["inv_1"].pins["Y"].capacitance
    plans, failures, skipped = timing.plan(lib, lib.cells["inv_1"])
    assert failures == [] and skipped == []
    (plan,) = plans
    assert plan.arc.name == "A-Y" and plan.arc.z_capacitance is None and plan.arc.z_edges is None
    assert [(point.slew, point.totals, point.external) for point in plan.points] == [(pytest.approx(10 * PS), pytest.approx({"rise": 3e-15, "fall": 3e-15}), pytest.approx(3e-15))]

    # a written Y capacitance is not taken off, because Y is no load on its own net
    text = (cases / "three_state.lib").read_text()
    anchor = '            function : "(!A)";\n            related_power_pin'
    assert text.count(anchor) == 1
    lib = variant(cases, tmp_path, anchor, anchor.replace("\n", "\n            capacitance : 0.002;\n", 1))
    (plan,), failures, _ = timing.plan(lib, lib.cells["inv_1"])
    assert failures == [] and plan.points[0].external == pytest.approx(3e-15)

    # the three-state arc still takes Z's rise_capacitance and fall_capacitance off their own indexes
    (plan,), _ = einvp_plan(lib)
    assert sorted(round((point.total("rise") - point.external) * 1e15, 6) for point in plan.points) == [2.903159] * 4
    assert sorted(round((point.total("fall") - point.external) * 1e15, 6) for point in plan.points) == [2.707464] * 4


@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
def test_rise_and_fall_entries_share_their_external_load(cases, tmp_path, order):
    print(f"Z's {order}: the entries of one column of all four tables share one point at 0.6947 or 9.195 fF external")
    lib = library.load(cases / "three_state.lib") if order == "rise larger" else swapped(cases, tmp_path)
    z = lib.cells["einvp_1"].pins["Z"].capacitance
    assert (z["rise_capacitance"] > z["fall_capacitance"]) == (order == "rise larger")
    (plan,), failures = einvp_plan(lib)
    assert failures == []
    rise, fall = plan.tables["cell_rise"], plan.tables["cell_fall"]
    assert rise.loads != fall.loads

    # compare each column's point with the external load of the old shared index (3.5 and 12 fF less 2.805311353 fF)
    for slew in rise.slews:
        for column, external in enumerate(EXTERNAL):
            number = plan.point_of("cell_rise", slew, rise.loads[column])
            point = plan.points[number]
            print(f"point {number}: {point.label('rise')} and {point.label('fall')}")
            assert plan.point_of("rise_transition", slew, rise.loads[column]) == number
            assert plan.point_of("cell_fall", slew, fall.loads[column]) == number
            assert plan.point_of("fall_transition", slew, fall.loads[column]) == number
            assert point.external == pytest.approx(external, rel=1e-9)
            assert point.totals == {"rise": rise.loads[column], "fall": fall.loads[column]}

            # keep the window on Z's mean capacitance
            assert timing.settle_time(point, plan.arc) == pytest.approx(timing.SETTLE_BASE + timing.WINDOW_PER_FARAD * (external + 2.805311353 * FF))

    # one trial per slew and external load, not one per table index
    assert len(plan.points) == len(rise.slews) * len(EXTERNAL) == 4
    assert len(timing.trials(plan.arc, plan.points, lib.thresholds, "T")) == 4


@pytest.mark.parametrize("share, count", [(0.99, 4), (1.01, 6)])
def test_external_loads_merge_within_the_tolerance(cases, tmp_path, share, count):
    print(f"the fall tables' last index moved by {share} of the merge tolerance gives {count} points")
    moved = 0.01190215229 * (1 + share * timing.SAME_LOAD)
    lib = variant(cases, tmp_path, FALL_INDEX, f'index_2("0.003402152289, {moved:.10g}");', 2)
    (plan,), failures = einvp_plan(lib)
    assert failures == []
    assert len(plan.points) == count
    rise, fall = plan.tables["cell_rise"], plan.tables["cell_fall"]
    for slew in rise.slews:
        first = plan.points[plan.point_of("cell_rise", slew, rise.loads[1])]
        second = plan.points[plan.point_of("cell_fall", slew, fall.loads[1])]
        print(f"{first.label('rise')}; {second.label('fall')}")
        assert (first is second) == (share < 1)
        assert second.total("fall") == fall.loads[1] and first.total("rise") == rise.loads[1]


def test_group_on_a_pin_outside_the_function_fails(cases, tmp_path):
    print("a combinational group related to TE, which Z's function (!A) does not read, fails, and so does A without a group")
    text = (cases / "three_state.lib").read_text()
    first = text.index('related_pin : "A";')
    path = tmp_path / "variant.lib"
    path.write_text(text[:first] + 'related_pin : "TE";' + text[first + len('related_pin : "A";'):])
    plans, failures = einvp_plan(library.load(path))
    assert plans == []
    assert failures == ["einvp_1 Z: a combinational timing group has related_pin TE, which is not an input of Z's function (!A)",
                        "einvp_1 Z: no combinational timing group with related_pin A"]


def test_negative_static_index_fails(cases, tmp_path):
    lib = variant(cases, tmp_path, 'index_2("0.0030000000");', 'index_2("-0.0030000000");', 4)
    (plan,), failures, _ = timing.plan(lib, lib.cells["inv_1"])
    assert failures == []
    entries = entries_for(plan, {"no side input": lambda point: {edge: (50 * PS, 40 * PS) for edge in timing.EDGES}})
    print(entries[0].note)
    assert len(entries) == 4 and all(not entry.passed and entry.note == "fails: the load index -3 fF is negative" for entry in entries)


def test_thresholds_from_the_header(cases, tmp_path):
    print("the ramp follows the header's thresholds and derate, and a waveform off that ramp is refused")
    lib = library.load(cases / "three_state.lib")
    assert lib.thresholds.ramp(10 * PS, "rise") == pytest.approx(10 * PS / 0.6)
    lib = variant(cases, tmp_path, "slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;")
    assert lib.thresholds is None and "not on the straight rise ramp" in lib.threshold_problem
    _, failures = einvp_plan(lib)
    assert failures and "thresholds cannot be used" in failures[0]


# Crossings

def ramp(times, start, stop, low, high):
    out = []
    for time in times:
        if time <= start:
            out.append(low)
        elif time >= stop:
            out.append(high)
        else:
            out.append(low + (high - low) * (time - start) / (stop - start))
    return out


TIMES = [index * 0.1e-9 for index in range(41)]


def test_known_crossing():
    print("input 1 to 2 ns rising, output 1.5 to 2.5 ns falling: delay 0.5 ns, 20 to 80% transition 0.6 ns")
    inputs = ramp(TIMES, 1e-9, 2e-9, 0.0, VDD)
    outputs = ramp(TIMES, 1.5e-9, 2.5e-9, VDD, 0.0)
    delay, transition = timing.edge_figures(TIMES, inputs, outputs, VDD, THRESHOLDS, 0.0, 4e-9, "rise", "fall")
    assert delay == pytest.approx(0.5e-9)
    assert transition == pytest.approx(0.6e-9)
    assert timing.crossing([0.0, 1.0], [0.0, 1.0], 0.25, True, 0.0, 1.0) == pytest.approx(0.25)
    assert timing.crossing([0.0, 1.0], [0.0, 1.0], 0.25, False, 0.0, 1.0) is None


def test_output_that_never_crosses():
    inputs = ramp(TIMES, 1e-9, 2e-9, 0.0, VDD)
    outputs = [VDD] * len(TIMES)
    with pytest.raises(timing.MeasureError, match="the output never crosses 0.9 V falling"):
        timing.edge_figures(TIMES, inputs, outputs, VDD, THRESHOLDS, 0.0, 4e-9, "rise", "fall")


def test_input_edge_of_the_wrong_sense():
    inputs = ramp(TIMES, 1e-9, 2e-9, VDD, 0.0)
    outputs = ramp(TIMES, 1.5e-9, 2.5e-9, 0.0, VDD)
    with pytest.raises(timing.MeasureError, match="the input edge is falling .* where a rising edge was driven"):
        timing.edge_figures(TIMES, inputs, outputs, VDD, THRESHOLDS, 0.0, 4e-9, "rise", "rise")


def test_output_not_settled():
    inputs = ramp(TIMES, 1e-9, 2e-9, 0.0, VDD)
    outputs = ramp(TIMES, 1.5e-9, 4.5e-9, VDD, 0.0)
    with pytest.raises(timing.MeasureError, match="the window is too short"):
        timing.edge_figures(TIMES, inputs, outputs, VDD, THRESHOLDS, 0.0, 4e-9, "rise", "fall")


def test_missing_waveform(tmp_path):
    with pytest.raises(timing.MeasureError, match="ngspice wrote no waveform"):
        timing.read_waveform(tmp_path / "T0.txt")
    (tmp_path / "T1.txt").write_text(" time v(a) v(z)\n 0 0 1.8\n 1e-12 0 nan?\n")
    with pytest.raises(timing.MeasureError, match="unparsed line"):
        timing.read_waveform(tmp_path / "T1.txt")


# Rows for the signoff command

def test_items_of_the_report(cases):
    print("of four items, only the failing three-state data arc is taken; the static cell is skipped")
    lib = library.load(cases / "three_state.lib")
    items = tool_rows.load_report(cases / "signoff_report.json")
    chosen, skipped, problems = tool_rows.select(items, {lib.corner.name: lib}, "sky130_fd_sc_hd__")
    assert problems == []
    assert skipped == ["skip sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/fall: not a data arc of a three-state cell"]
    (item,) = chosen
    assert (item.cell, item.related, item.output, item.edge, item.quantity) == ("einvp_1", "A", "Z", "fall", "delay")
    assert item.slew == pytest.approx(23.05 * PS) and item.load == pytest.approx(4.507e-15)
    assert item.table == pytest.approx(34.1 * PS) and item.command == pytest.approx(49.74 * PS)


def test_unparsed_item_text_fails(cases, tmp_path):
    report = json.loads((cases / "signoff_report.json").read_text())
    report["checks"]["arcs"]["items"][1]["text"] = "the table gives 34.1 ps at a slew of 23 ps; ngspice 49.74 ps"
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    lib = library.load(cases / "three_state.lib")
    chosen, _, problems = tool_rows.select(tool_rows.load_report(path), {lib.corner.name: lib}, "sky130_fd_sc_hd__")
    assert chosen == []
    assert len(problems) == 1 and "gives no slew" in problems[0]


def test_report_without_arcs_fails(cases, tmp_path, capsys):
    report = json.loads((cases / "signoff_report.json").read_text())
    del report["checks"]["arcs"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(InputError, match="has no arcs check"):
        tool_rows.load_report(path)
    code = cli.main(["tool-rows", "--signoff-report", str(path), "--lib", str(cases / "three_state.lib"), "--extracted", str(cases / "extracted")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert any(line.startswith("FAIL tool-rows") and "has no arcs check" in line for line in lines)


def fake_simulation(monkeypatch, figures):
    """Stand-ins for the kit and ngspice that keep every job and give each side state the same (delay, transition)."""
    jobs = []

    def simulate(lib, cell, net, models, job_list, folder, step_factor=1.0):
        jobs.extend(job_list)
        found = []
        for arc, points in job_list:
            trial_list = timing.trials(arc, points, lib.thresholds, "T")
            found.append([timing.Outcome(trial, {edge: timing.Edge(*figures) for edge in timing.EDGES}) for trial in trial_list])
        return spice.Run(Path(folder) / "deck.sp", Path(folder) / "deck.log", {}, 0.0), found

    monkeypatch.setattr(cli.corners, "model_library", lambda kit: Path("sky130.lib.spice"))
    monkeypatch.setattr(cli.corners, "check_section", lambda models, section: None)
    monkeypatch.setattr(cli.spice, "tool", lambda: ("stdbuf", "ngspice"))
    monkeypatch.setattr(cli.timing, "simulate", simulate)
    return jobs


def item_report(cases, tmp_path, edge, load):
    """The small signoff report with its failing einvp_1 item moved to one edge and one load index."""
    report = json.loads((cases / "signoff_report.json").read_text())
    item = report["checks"]["arcs"]["items"][1]
    item["name"] = item["name"].replace("/fall", f"/{edge}")
    item["text"] = item["text"].replace("load 4.507 fF", f"load {load} fF")
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


# index 4.507 fF less Z's rise_capacitance 2.903159064 fF or fall_capacitance 2.707463642 fF
ROW_EXTERNAL = {"rise": 1.603840936, "fall": 1.799536358}


@pytest.mark.parametrize("edge", timing.EDGES)
def test_tool_rows_take_the_items_edge_off(cases, tmp_path, monkeypatch, capsys, edge):
    print(f"a {edge} item at index 4.507 fF is simulated at the index less Z's {edge}_capacitance, which its row names")
    jobs = fake_simulation(monkeypatch, (34.1 * PS, 30 * PS))
    path = item_report(cases, tmp_path, edge, 4.507)
    code = cli.main(["tool-rows", "--signoff-report", str(path), "--lib", str(cases / "three_state.lib"), "--extracted", str(cases / "extracted"),
                     "--work", str(tmp_path / "rows")])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 0
    ((arc, (point,)),) = jobs
    other = "rise" if edge == "fall" else "fall"
    assert point.external == pytest.approx(ROW_EXTERNAL[edge] * FF, rel=1e-9)
    assert abs(point.external - ROW_EXTERNAL[other] * FF) > 0.1 * FF
    (row,) = [line for line in lines if line.startswith("ugli:arcs:")]
    assert row.startswith(f"ugli:arcs:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/{edge}  tool: ")
    assert f"the checker at the index less Z's {edge}_capacitance ({ROW_EXTERNAL[edge]:.4g} fF external) gives 34.1 ps" in row
    assert pending.judge(pending.Row(1, *row.split("  ", 1))) is None


@pytest.mark.parametrize("edge", timing.EDGES)
def test_tool_rows_index_between_the_two_z_values(cases, tmp_path, monkeypatch, capsys, edge):
    print(f"an index of 2.8 fF lies below Z's rise_capacitance and above its fall_capacitance, so only the rise item fails on it ({edge} item)")
    fake_simulation(monkeypatch, (34.1 * PS, 30 * PS))
    path = item_report(cases, tmp_path, edge, 2.8)
    code = cli.main(["tool-rows", "--signoff-report", str(path), "--lib", str(cases / "three_state.lib"), "--extracted", str(cases / "extracted"),
                     "--work", str(tmp_path / "rows")])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    failure = (f"FAIL tool-rows: item sky130_fd_sc_hd__einvp_1/tt_025C_1v80/delay/A-Z/rise: the index 2.8 fF is less than"
               " Z's written rise_capacitance 2.903 fF")
    assert (failure in lines) == (edge == "rise")
    assert code == (1 if edge == "rise" else 0)
    if edge == "fall":
        assert any("the checker at the index less Z's fall_capacitance (0.09254 fF external)" in line for line in lines)


# index 3.5 fF less Z's rise_capacitance or fall_capacitance
POINT_EXTERNAL = {"rise": 0.596840936, "fall": 0.792536358}


@pytest.mark.parametrize("edge", timing.EDGES)
def test_timing_point_takes_the_edges_z_off_a_total_index(cases, tmp_path, monkeypatch, capsys, edge):
    print(f"timing-point --edge {edge} --index-is-total at 3.5 fF simulates the index less Z's {edge}_capacitance")
    jobs = fake_simulation(monkeypatch, (40 * PS, 30 * PS))
    code = cli.main(["timing-point", "--lib", str(cases / "three_state.lib"), "--extracted", str(cases / "extracted"), "--cell", "einvp_1",
                     "--pin", "A", "--edge", edge, "--slew-ps", "10", "--load-ff", "3.5", "--index-is-total", "--work", str(tmp_path / "point")])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert code == 0
    ((arc, (point,)),) = jobs
    other = "rise" if edge == "fall" else "fall"
    assert point.external == pytest.approx(POINT_EXTERNAL[edge] * FF, rel=1e-9)
    assert abs(point.external - POINT_EXTERNAL[other] * FF) > 0.1 * FF
    assert f"einvp_1 A-Z {edge} at slew 10 ps, load 3.5 fF ({POINT_EXTERNAL[edge]:.4g} fF external): delay 40.0000 ps" in lines[-1]


def test_timing_point_without_the_edges_z_fails(cases, tmp_path, monkeypatch, capsys):
    print("without Z's fall_capacitance, --edge fall --index-is-total fails and --edge rise still runs")
    jobs = fake_simulation(monkeypatch, (40 * PS, 30 * PS))
    variant(cases, tmp_path, Z_FALL, "", 1)
    argv = ["timing-point", "--lib", str(tmp_path / "variant.lib"), "--extracted", str(cases / "extracted"), "--cell", "einvp_1",
            "--pin", "A", "--slew-ps", "10", "--load-ff", "3.5", "--index-is-total", "--work", str(tmp_path / "point")]
    assert cli.main(argv + ["--edge", "fall"]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert [line for line in lines if line.startswith("FAIL")] == [
        "FAIL timing-point: the library writes no fall_capacitance on Z, so the index cannot be taken as the total net capacitance"]
    assert jobs == []
    assert cli.main(argv + ["--edge", "rise"]) == 0
    assert len(jobs) == 1
