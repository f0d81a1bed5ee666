"""Flow tests on stale, partial and impossible results"""

import json
import subprocess

import pytest

from flow_support import (
    BINARY,
    CORNER,
    PREFIX,
    make_project,
    shard_cells,
    snapshot,
    workers_run,
)

INV = ["inv_1"]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy whose inv_1 subset of tt_025C_1v80 was characterised once, with its report."""
    copy = make_project(tmp_path_factory.mktemp("flow"))
    copy.make("corner", "CELLS=inv_1")
    return copy


def test_subset_run_carries_its_name_and_leaves_the_whole_library(project):
    # Stand in a whole library, its results and report, which no subset run may touch
    whole = [project.library(), project.results(), project.report()]
    for path in whole:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"the whole catalogue's {path.suffix} file\n")
    before = snapshot(*whole)

    project.make("corner", "CELLS=inv_1 nand2_1")
    assert snapshot(*whole) == before

    cells = ["inv_1", "nand2_1"]
    library = project.library(cells).read_text()
    assert f'library ("ugli_{PREFIX}{CORNER}__subset_inv_1-nand2_1")' in library
    assert f'cell ("{PREFIX}nand2_1")' in library and f'cell ("{PREFIX}nand3_1")' not in library
    assert shard_cells(project.results(cells)) == cells
    report = project.report(cells).read_text()
    assert f"`{project.library(cells).relative_to(project.root)}`" in report
    assert "It holds 2 of the catalogue's 9 cells (inv_1, nand2_1), the subset inv_1-nand2_1" in report


def test_subset_library_under_the_whole_name_is_refused(project):
    results = project.results(INV)
    out = project.build / "refused" / f"ugli_{PREFIX}{CORNER}.lib"
    common = ["liberty", "--corner", CORNER, "--results", results, "--cells", "inv_1", "--pending",
              project.root / "signoff" / "pending"]

    plain = project.ugli(*common, "--out", out)
    assert plain.returncode == 2
    assert "give --subset inv_1" in plain.stderr
    named = project.ugli(*common, "--subset", "inv_1", "--out", out)
    assert named.returncode == 2
    assert f"must be written as ugli_{PREFIX}{CORNER}__subset_inv_1.lib" in named.stderr
    assert not out.parent.exists()


def test_unchanged_tree_runs_no_worker(project):
    shards = [project.shard("inv_1"), project.shard("nor4_1", view="plain")]
    before = snapshot(*shards, project.library(INV), project.report(INV))
    again = project.make("corner", "CELLS=inv_1")
    assert workers_run(again) == []
    assert " merge " not in again.stdout and " liberty " not in again.stdout and " report " not in again.stdout
    assert snapshot(*shards, project.library(INV), project.report(INV)) == before


def test_corner_edit_runs_the_corner_again(project):
    corners = "data/corners.toml"
    earlier_results = project.results(INV).read_text()
    text = project.edit(corners, "vdd = 1.80\ntemperature = 25.0", "vdd = 1.75\ntemperature = 27.0")
    try:
        edited = project.make("liberty", "CELLS=inv_1")
        assert workers_run(edited) == [("inv_1", "extracted")]
        library = project.library(INV).read_text()
        assert "nom_voltage : 1.75;" in library and "nom_temperature : 27;" in library
        assert "VDD 1.75 V, temperature 27 C" in library

        # Results of the old entry are refused for the new one
        stale = project.build / "stale.json"
        stale.write_text(earlier_results)
        refused = project.ugli("liberty", "--corner", CORNER, "--results", stale, "--cells", "inv_1", "--subset",
                               "inv_1", "--pending", project.root / "signoff" / "pending", "--out",
                               project.build / "stale" / project.library(INV).name)
        assert refused.returncode == 2
        assert "supply 1.8 V, not 1.75 V" in refused.stderr
        assert "temperature 25 C, not 27 C" in refused.stderr
        assert not (project.build / "stale").exists()
    finally:
        project.restore(corners, text)

    restored = project.make("liberty", "CELLS=inv_1")
    assert workers_run(restored) == [("inv_1", "extracted")]
    assert "nom_voltage : 1.8;" in project.library(INV).read_text()


def test_other_corner_edit_runs_nothing_here(project):
    corners = "data/corners.toml"
    shard = project.shard("inv_1")
    before = snapshot(shard)
    text = project.edit(corners, "vdd = 1.95\ntemperature = -40.0", "vdd = 0.0\ntemperature = -40.0")
    try:
        result = project.make("liberty", "CELLS=inv_1")
        assert workers_run(result) == []
        assert snapshot(shard) == before

        # The bad entry stops its own corner with the file and line
        refused = project.make("liberty", "CELLS=inv_1", "CORNER=ff_n40C_1v95", check=False)
        assert refused.returncode != 0
        assert "data/corners.toml:" in refused.stderr and "ff_n40C_1v95" in refused.stderr
        assert not project.shard("inv_1", corner="ff_n40C_1v95").exists()
    finally:
        project.restore(corners, text)


def test_supply_out_of_range_stops_before_any_worker_and_recovers(project):
    corners = "data/corners.toml"
    shard = project.shard("inv_1")
    before = snapshot(shard)
    text = project.edit(corners, "vdd = 1.80", "vdd = 0.0")
    try:
        refused = project.make("liberty", "CELLS=inv_1", check=False)
        assert refused.returncode != 0
        assert workers_run(refused) == []
        assert "tt_025C_1v80" in refused.stderr and "vdd" in refused.stderr
        assert snapshot(shard) == before
    finally:
        project.restore(corners, text)

    # Nothing of the refused run is taken for a result once the entry is mended
    mended = project.make("liberty", "CELLS=inv_1")
    assert workers_run(mended) == []
    assert snapshot(shard) == before


def test_broken_toml_line_names_file_and_line(project):
    corners = "data/corners.toml"
    text = project.edit(corners, "vdd = 1.80", "vdd = = 1.80")
    line = text[: text.index("vdd = 1.80")].count("\n") + 1
    try:
        refused = project.make("liberty", "CELLS=inv_1", check=False)
        assert refused.returncode != 0
        assert f"data/corners.toml:{line}:" in refused.stderr
    finally:
        project.restore(corners, text)


def test_measurement_source_edit_runs_the_workers_again(project):
    source = "src/measure/leakage.cpp"
    text = (project.root / source).read_text()
    (project.root / source).write_text(text + "\n// flow test edit\n")
    print(f"appended a comment to {source}")
    try:
        edited = project.make("liberty", "CELLS=inv_1")
        assert workers_run(edited) == [("inv_1", "extracted")]

        # The leakage points are keyed on their own sources, so they are simulated again
        shard = json.loads(project.shard("inv_1").read_text())["cells"][0]
        assert shard["op_count"] > 0 and shard["cache_hits"] > 0
        assert project.make("liberty", "CELLS=inv_1").stdout.count(" characterise ") == 0
    finally:
        project.restore(source, text)
    project.make("liberty", "CELLS=inv_1")


def test_failed_library_leaves_the_report(project):
    report = project.report(INV)
    before = snapshot(report)
    pending = "signoff/pending"
    text = (project.root / pending).read_text()
    (project.root / pending).write_text(text + f"leak:unknown/{CORNER}  a class that the writer refuses\n")
    try:
        failed = project.make("corner", "CELLS=inv_1", check=False)
        assert failed.returncode != 0
        assert "unknown leakage class" in failed.stderr
        assert snapshot(report) == before
    finally:
        project.restore(pending, text)


def test_two_runs_of_one_corner_at_once_both_finish(project):
    shard = project.shard("inv_1")
    for attempt in range(3):
        shard.unlink()
        project.results(INV).unlink()
        command = ["make", "-C", str(project.root), f"UGLI={BINARY}", f"CACHE={project.cache}", "TIMED_CORNERS=",
                   "JOBS=2", "liberty", "CELLS=inv_1"]
        print(f"attempt {attempt + 1}: two runs of make liberty CELLS=inv_1 at once", flush=True)
        runs = [subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for _ in range(2)]
        outputs = [run.communicate()[0] for run in runs]
        for run, output in zip(runs, outputs):
            assert run.returncode == 0, output
        assert shard_cells(shard) == INV
        assert shard_cells(project.results(INV)) == INV
        assert f'cell ("{PREFIX}inv_1")' in project.library(INV).read_text()
        leftovers = [path.name for path in shard.parent.iterdir() if ".tmp." in path.name]
        assert leftovers == []


def test_jobs_prints_the_cache_that_make_names(project):
    result = project.make("jobs", "CELLS=inv_1 nand2_1", f"CACHE={project.root / 'elsewhere'}")
    lines = [line for line in result.stdout.splitlines() if line.startswith("ugli characterise")]
    assert len(lines) == 2
    for line in lines:
        assert f"--cache {project.root / 'elsewhere'} " in line


def test_bad_cell_name_fails_alone_and_keeps_every_netlist(project, tmp_path):
    build = tmp_path / "extract"
    cells = ["nand3_1", "inv_1", "nor4_1"]
    project.make("extract", f"BUILD={build}", f"CELLS={' '.join(cells)}")
    netlists = [build / "extracted" / f"{PREFIX}{cell}.spice" for cell in cells]
    before = snapshot(*netlists)

    failed = project.make("-k", "extract", f"BUILD={build}", f"CELLS={' '.join(cells)} xor9_1", check=False)
    assert failed.returncode != 0
    assert f"{PREFIX}xor9_1" in failed.stdout + failed.stderr
    assert snapshot(*netlists) == before
    assert not (build / "extracted" / f"{PREFIX}xor9_1.spice").exists()
