"""Tests of the unseen-point generator"""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tools" / "unseen_points.py"
CASES = ROOT / "tests" / "cases" / "unseen"
COMMITTED = CASES / "points.toml"

sys.path.insert(0, str(ROOT / "tools"))
import unseen_points  # noqa: E402


def generate(tmp_path, lists, seed=17, name="points.toml"):
    out = tmp_path / name
    result = subprocess.run([sys.executable, str(SCRIPT), "--seed", str(seed), "--index-lists", str(lists),
                             "--out", str(out)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, out


def read(path):
    return {(arc["cell"], arc["pin"]): arc["points"] for arc in tomllib.loads(path.read_text())["arc"]}


def test_the_committed_points_follow_the_committed_index_lists(tmp_path):
    print("generating the points again from data/index_lists.toml with the committed seed")
    seed = tomllib.loads(COMMITTED.read_text())["seed"]
    result, out = generate(tmp_path, ROOT / "data" / "index_lists.toml", seed)
    assert result.returncode == 0
    fresh = out.read_text().replace(str(out), "tests/cases/unseen/points.toml")
    fresh = fresh.replace(str(ROOT / "data" / "index_lists.toml"), "data/index_lists.toml")
    assert fresh == COMMITTED.read_text(), "run tools/unseen_points.py again after the index lists change"


def test_the_last_interval_centre_by_hand(tmp_path):
    result, out = generate(tmp_path, CASES / "lists.toml")
    assert result.returncode == 0
    points = read(out)

    # inv_1: slews 0.1 and 1.5 give 0.8 ns, loads 0.01 and 0.1 pF give 0.055 pF
    first = points[("inv_1", "A")][0]
    assert (first["slew_ns"], first["load_pf"], first["kind"]) == (0.8, 0.055, "last-interval centre")

    # einvp_1: loads 0.012 and 0.102 less the kit's Z of 0.002 give the same external centre of 0.055 pF
    first = points[("einvp_1", "A")][0]
    assert (first["slew_ns"], first["load_pf"]) == (0.8, 0.055)


def test_drawn_points_lie_off_the_grid_inside_the_table(tmp_path):
    result, out = generate(tmp_path, ROOT / "data" / "index_lists.toml")
    assert result.returncode == 0
    arcs, _ = unseen_points.read_arcs(ROOT / "data" / "index_lists.toml")
    points = read(out)
    for arc in arcs:
        found = points[(arc["cell"], arc["pin"])]
        assert len(found) == 1 + unseen_points.DRAWN
        assert len({(point["slew_ns"], point["load_pf"]) for point in found}) == len(found)
        for point in found:
            assert unseen_points.off_grid(point["slew_ns"], arc["slews"]), (arc["cell"], point)
            assert unseen_points.off_grid(point["load_pf"], arc["loads"]), (arc["cell"], point)


def test_the_seed_fixes_the_points(tmp_path):
    first, out_first = generate(tmp_path, CASES / "lists.toml", 17, "first.toml")
    again, out_again = generate(tmp_path, CASES / "lists.toml", 17, "again.toml")
    other, out_other = generate(tmp_path, CASES / "lists.toml", 18, "other.toml")
    assert first.returncode == again.returncode == other.returncode == 0
    assert read(out_first) == read(out_again)
    assert read(out_first) != read(out_other)


def test_an_arc_keeps_its_points_when_another_arc_goes(tmp_path):
    lists = (CASES / "lists.toml").read_text()
    alone = tmp_path / "alone.toml"
    alone.write_text(lists[lists.index('[[arc]]\ncell = "einvp_1"'):])
    _, both = generate(tmp_path, CASES / "lists.toml", name="both.toml")
    _, one = generate(tmp_path, alone, name="one.toml")
    assert read(one)[("einvp_1", "A")] == read(both)[("einvp_1", "A")]


def test_the_margin_from_an_index_value():
    axis = [1.0, 2.0, 4.0]
    # 5% of the first interval is 0.05, of the second 0.1
    assert not unseen_points.off_grid(1.049, axis)
    assert unseen_points.off_grid(1.051, axis)
    assert not unseen_points.off_grid(3.901, axis)
    assert unseen_points.off_grid(3.899, axis)
    assert not unseen_points.off_grid(2.0, axis)
    assert not unseen_points.off_grid(0.5, axis)
    assert not unseen_points.off_grid(4.5, axis)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[[arc]\n", "is not TOML"),
    ("title = 1\n", "holds no [[arc]]"),
    ('[[arc]]\ncell = "inv_1"\npin = "A"\noutput = "Y"\nslews_ns = [0.1, 0.01]\nloads_pf = [0.001, 0.01]\n',
     "not strictly ascending"),
    ('[[arc]]\ncell = "inv_1"\npin = "A"\noutput = "Y"\nslews_ns = [0.01, 0.1]\n', "has no loads_pf"),
    ('[[arc]]\ncell = "inv_1"\npin = "A"\noutput = "Y"\nslews_ns = [0.01, 0.1]\nloads_pf = [0.001, "x"]\n',
     "finite numbers"),
    ('[[arc]]\ncell = "einvp_1"\npin = "A"\noutput = "Z"\nslews_ns = [0.01, 0.1]\nloads_pf = [0.002, 0.01]\n'
     'kit_z_pf = 0.0025\n', "not positive"),
])
def test_a_broken_list_fails(tmp_path, text, message):
    lists = tmp_path / "lists.toml"
    if text is not None:
        lists.write_text(text)
    result, out = generate(tmp_path, lists)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()
