# Worst-entry picks

from ugli_check import compare


def entries(errors):
    return [compare.power_entry("cell", f"vector {index}", "Y free", 100e-12 * (1 + error), 100e-12, 1.8, "test") for index, error in enumerate(errors)]


def test_worst_relative_in_both_orders():
    print("the larger relative error is picked whichever comes first")
    first = entries([0.01, -0.03])
    second = entries([-0.03, 0.01])
    assert compare.worst_relative(first).item == "vector 1"
    assert compare.worst_relative(second).item == "vector 0"


def test_worst_against_limit_in_both_orders():
    print("the entry nearest its limit is picked whichever comes first")
    small = compare.power_entry("cell", "small", "Y free", 1e-12 + 17e-12, 1e-12, 1.8, "test")
    large = compare.power_entry("cell", "large", "Y free", 1000e-12 * 1.04, 1000e-12, 1.8, "test")
    assert small.usage > large.usage
    assert compare.worst_usage([small, large]).item == "small"
    assert compare.worst_usage([large, small]).item == "small"


def test_worst_skips_entries_without_value():
    print("an entry with no checker value is not picked as the worst, and it fails on its own")
    missing = compare.power_entry("cell", "missing", "Y free", 1e-12, None, 1.8, "test")
    present = entries([0.02])[0]
    assert compare.worst_relative([missing, present]) is present
    assert compare.worst_relative([present, missing]) is present
    assert not missing.passed
