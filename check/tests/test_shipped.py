# Shipped-leakage gate

import pytest

from ugli_check import compare
from ugli_check import library
from ugli_check import logic
from ugli_check.errors import InputError

CORNER = "tt_025C_1v80"


def vectors(errors, cell="cell"):
    """Vectors whose written value is off the shipped one by the given fractions."""
    return [compare.Vector(cell, f"v{index}", 1e-12 * (1 + error), 1e-12) for index, error in enumerate(errors)]


def test_just_past_and_just_under():
    print("a class median of 50.1% misses, 49.9% passes")
    missing = compare.shipped_gate("static", vectors([0.2, 0.501, 0.9]), None, ["inv_1"], [], CORNER)
    passing = compare.shipped_gate("static", vectors([0.2, 0.499, 0.9]), None, ["inv_1"], [], CORNER)
    assert missing.misses and missing.failures
    assert not passing.misses and not passing.failures
    assert passing.median == pytest.approx(0.499)


def test_unequal_classes_in_both_orders():
    print("with one class past the bound and one inside, only the class past it fails, in either order")
    for static_errors, three_state_errors in (([0.9, 0.95, 1.0], [0.1, 0.2, 0.3]), ([0.1, 0.2, 0.3], [0.9, 0.95, 1.0])):
        static = compare.shipped_gate("static", vectors(static_errors), None, ["inv_1"], [], CORNER)
        three_state = compare.shipped_gate("three-state", vectors(three_state_errors), None, ["einvp_1"], [], CORNER)
        assert bool(static.failures) == (static.median > 0.5)
        assert bool(three_state.failures) == (three_state.median > 0.5)
        assert bool(static.failures) != bool(three_state.failures)


def test_vector_without_shipped_value_fails():
    print("a vector with no shipped value fails rather than being skipped")
    found = vectors([0.1, 0.1]) + [compare.Vector("cell", "v9", 1e-12, None)]
    gate = compare.shipped_gate("static", found, None, ["inv_1"], [], CORNER)
    assert any("no shipped value" in failure for failure in gate.failures)
    assert gate.median is None


def test_vector_without_written_value_fails():
    print("a vector with no written value fails rather than being skipped")
    found = vectors([0.1, 0.1]) + [compare.Vector("cell", "v9", None, 1e-12)]
    gate = compare.shipped_gate("static", found, None, ["inv_1"], [], CORNER)
    assert any("no written value" in failure for failure in gate.failures)


def test_row_for_a_passing_class_fails():
    print("a leak: row for a class that passes fails")
    gate = compare.shipped_gate("static", vectors([0.1, 0.2, 0.3]), 2, [], ["inv_1"], CORNER)
    assert any("yet signoff/pending line 2 lists" in failure for failure in gate.failures)


def test_missing_class_without_row_fails():
    print("a class that misses with no row fails")
    gate = compare.shipped_gate("three-state", vectors([0.7, 0.8, 0.9]), None, ["einvp_1"], [], CORNER)
    assert any("has no row leak:three-state/tt_025C_1v80" in failure for failure in gate.failures)


def test_missing_class_with_row_and_no_groups_passes():
    print("a class that misses, with its row and without its groups, is listed and does not fail")
    gate = compare.shipped_gate("three-state", vectors([0.7, 0.8, 0.9]), 3, [], ["einvp_1"], CORNER)
    assert gate.misses and not gate.failures


def test_groups_must_follow_the_row():
    print("groups written under a row fail, and groups left out without a row fail")
    listed = compare.shipped_gate("static", vectors([0.7, 0.8, 0.9]), 3, ["nand3_1"], [], CORNER)
    unlisted = compare.shipped_gate("static", vectors([0.1, 0.2, 0.3]), None, [], ["nand3_1"], CORNER)
    assert any("yet the library writes leakage for nand3_1" in failure for failure in listed.failures)
    assert any("lacks leakage groups" in failure for failure in unlisted.failures)


def test_pending_rows(cases):
    print("read leak: rows of one corner, and refuse an unknown class")
    assert compare.pending_rows(cases / "pending_static", CORNER) == {"static": 2}
    assert compare.pending_rows(cases / "pending_empty", CORNER) == {}
    with pytest.raises(InputError, match="names no leakage class"):
        compare.pending_rows(cases / "pending_unknown_class", CORNER)
    with pytest.raises(InputError, match="missing"):
        compare.pending_rows(cases / "no_such_pending", CORNER)


def test_kit_when_compared_as_literals(cases):
    print("the kit's when strings match the written ones as literal sets, and an absent vector stays absent")
    values = library.kit_leakage(cases / "kit.lib", ["inv_1", "einvp_1"], "sky130_fd_sc_hd__")
    einvp = values["einvp_1"]
    assert einvp[logic.literals("!A&TE")] == pytest.approx(1.1295e-12)
    assert einvp[logic.literals("!A&!TE")] == pytest.approx(0.4082e-12)
    assert logic.literals("A&!TE") not in einvp
