"""Tests of the CI's simulation counts"""

import copy
import json
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "tools" / "count_simulations.py"
CELL_COUNTS = ["op_count", "tran_count", "timing_transients", "cache_hits", "cache_rejected", "circuit_loads",
               "timing_resets"]
DEVICE_FIELDS = ["sweeps", "cache_hits", "cache_rejected", "circuit_loads", "ok"]


def cell(name, points, transients, timing, hits, loads, rejected=0):
    return {"cell": name, "op_count": points, "tran_count": transients, "timing_transients": timing,
            "cache_hits": hits, "cache_rejected": rejected, "circuit_loads": loads, "timing_resets": 0}


def devices(sweeps, hits, loads, rejected=0):
    return {"sweeps": sweeps, "cache_hits": hits, "cache_rejected": rejected, "circuit_loads": loads, "ok": True,
            "devices": [{"device": "nfet_01v8", "ok": True, "failure": ""},
                        {"device": "pfet_01v8", "ok": True, "failure": ""}]}


# buf_1 and the plain nor4_1 ran no analysis, because the cache held every point
COLD = {
    "cells": [cell("a2111oi_0", 257, 630, 550, 0, 1, rejected=2), cell("buf_1", 0, 0, 0, 41, 0)],
    "plain": [cell("inv_1", 17, 1, 0, 0, 1), cell("nand2_1", 33, 2, 0, 0, 1), cell("nand3_1", 65, 3, 0, 0, 1),
              cell("nor4_1", 0, 0, 0, 20, 0)],
    "devices": devices(6, 0, 1, rejected=1),
}
COLD_SUMMARY = ("2 cells and 4 in the plain view, 5 circuit loads, 372 operating points, 636 transients "
                "(550 of them timing), 6 device sweeps, 61 cache hits, 3 cache entries rejected, "
                "7 of 7 workers as expected")

WARM = {
    "cells": [cell("a2111oi_0", 0, 0, 0, 887, 0), cell("buf_1", 0, 0, 0, 41, 0)],
    "plain": [cell("inv_1", 0, 0, 0, 18, 0), cell("nand2_1", 0, 0, 0, 35, 0), cell("nand3_1", 0, 0, 0, 68, 0),
              cell("nor4_1", 0, 0, 0, 20, 0)],
    "devices": devices(0, 6, 0),
}
WARM_SUMMARY = ("2 cells and 4 in the plain view, 0 circuit loads, 0 operating points, 0 transients "
                "(0 of them timing), 0 device sweeps, 1075 cache hits, 0 cache entries rejected, "
                "7 of 7 workers as expected")


def write_corner(root, corner):
    """Write one shard per cell record and the devices record, as the CI's results folder holds them."""
    results, plain, study = root / "results", root / "plain", root / "devices.json"
    for folder, records in ((results, corner["cells"]), (plain, corner["plain"])):
        folder.mkdir(parents=True, exist_ok=True)
        for record in records:
            (folder / f"{record['cell']}.json").write_text(json.dumps({"cells": [record]}, indent=1))
    if corner["devices"] is not None:
        study.write_text(json.dumps(corner["devices"], indent=1))
    return results, plain, study


def count(root, corner, mode):
    return run_script(mode, write_corner(root, corner))


def run_script(mode, paths):
    command = [str(SCRIPT), "--mode", mode, *map(str, paths)]
    print("running", " ".join(command))
    run = subprocess.run(command, capture_output=True, text=True)
    print(f"exit status {run.returncode}\nstdout: {run.stdout.strip()}\nstderr: {run.stderr.strip()}")
    return run


def fails(run, message):
    assert run.returncode != 0
    assert message in run.stderr


def broken(run, message):
    """A rule broken by one worker is reported after a summary that counts it as unexpected."""
    fails(run, "ERROR: " + message)
    assert run.stdout.strip().endswith("6 of 7 workers as expected")


def cold():
    return copy.deepcopy(COLD)


def warm():
    return copy.deepcopy(WARM)


# Clean sets
def test_clean_cold_set_passes(tmp_path):
    run = count(tmp_path, cold(), "cold")
    assert run.returncode == 0
    assert run.stdout.strip() == COLD_SUMMARY
    assert "ERROR" not in run.stderr


def test_clean_warm_set_passes(tmp_path):
    run = count(tmp_path, warm(), "warm")
    assert run.returncode == 0
    assert run.stdout.strip() == WARM_SUMMARY
    assert "ERROR" not in run.stderr


# Cold workers
def test_cold_worker_with_two_loads_fails(tmp_path):
    corner = cold()
    corner["cells"][0]["circuit_loads"] = 2
    broken(count(tmp_path, corner, "cold"), "a2111oi_0 made 2 circuit loads for 887 analyses")


def test_cold_worker_with_analyses_and_no_load_fails(tmp_path):
    corner = cold()
    corner["plain"][0]["circuit_loads"] = 0
    broken(count(tmp_path, corner, "cold"), "plain inv_1 made 0 circuit loads for 18 analyses")


def test_cold_worker_without_analysis_and_one_load_fails(tmp_path):
    corner = cold()
    corner["cells"][1]["circuit_loads"] = 1
    broken(count(tmp_path, corner, "cold"), "buf_1 made 1 circuit loads for 0 analyses")


def test_cold_worker_without_analysis_or_load_passes(tmp_path):
    corner = cold()
    corner["cells"][0].update(op_count=0, tran_count=0, timing_transients=0, circuit_loads=0)
    run = count(tmp_path, corner, "cold")
    assert run.returncode == 0
    assert run.stdout.strip() == COLD_SUMMARY.replace("5 circuit loads, 372 operating points, 636 transients "
                                                      "(550 of them", "4 circuit loads, 115 operating points, "
                                                      "6 transients (0 of them")


def test_cold_device_worker_with_two_loads_fails(tmp_path):
    corner = cold()
    corner["devices"]["circuit_loads"] = 2
    broken(count(tmp_path, corner, "cold"), "the stack devices made 2 circuit loads for 6 analyses")


# Warm workers
@pytest.mark.parametrize("field", ["op_count", "tran_count"])
def test_warm_worker_with_one_analysis_fails(tmp_path, field):
    corner = warm()
    corner["cells"][1][field] = 1
    broken(count(tmp_path, corner, "warm"), "buf_1 made 0 circuit loads and 1 analyses from a warm cache")


def test_warm_worker_with_one_load_fails(tmp_path):
    corner = warm()
    corner["plain"][3]["circuit_loads"] = 1
    broken(count(tmp_path, corner, "warm"), "plain nor4_1 made 1 circuit loads and 0 analyses from a warm cache")


def test_warm_device_worker_with_one_sweep_fails(tmp_path):
    corner = warm()
    corner["devices"]["sweeps"] = 1
    broken(count(tmp_path, corner, "warm"), "the stack devices made 0 circuit loads and 1 analyses from a warm cache")


def test_warm_worker_with_a_rejected_entry_fails(tmp_path):
    corner = warm()
    corner["cells"][0]["cache_rejected"] = 1
    broken(count(tmp_path, corner, "warm"), "a2111oi_0 rejected 1 cache entries")


def test_warm_device_worker_with_a_rejected_entry_fails(tmp_path):
    corner = warm()
    corner["devices"]["cache_rejected"] = 1
    broken(count(tmp_path, corner, "warm"), "the stack devices rejected 1 cache entries")


# Timing resets
@pytest.mark.parametrize("mode", ["cold", "warm"])
def test_timing_reset_fails(tmp_path, mode):
    corner = cold() if mode == "cold" else warm()
    corner["plain"][2]["timing_resets"] = 1
    broken(count(tmp_path, corner, mode), "plain nand3_1 reset its circuit before 1 timing points")


# Stack device sweeps
def test_failed_device_sweep_fails(tmp_path):
    corner = cold()
    corner["devices"]["ok"] = False
    corner["devices"]["devices"][1].update(ok=False, failure="no subthreshold points")
    run = count(tmp_path, corner, "cold")
    fails(run, "ERROR: a stack device sweep failed: pfet_01v8: no subthreshold points")
    assert run.stdout.strip() == COLD_SUMMARY


def test_failed_device_in_an_ok_record_fails(tmp_path):
    corner = cold()
    corner["devices"]["devices"][0].update(ok=False, failure="no threshold")
    fails(count(tmp_path, corner, "cold"), "a stack device sweep failed: nfet_01v8: no threshold")


def test_record_that_is_not_ok_without_a_failed_device_fails(tmp_path):
    corner = cold()
    corner["devices"]["ok"] = False
    fails(count(tmp_path, corner, "cold"), "the record is not ok and names no failed device")


# Missing and garbled counts
@pytest.mark.parametrize("mode", ["cold", "warm"])
@pytest.mark.parametrize("field", CELL_COUNTS)
def test_missing_cell_count_fails(tmp_path, mode, field):
    corner = cold() if mode == "cold" else warm()
    del corner["cells"][0][field]
    message = ("a2111oi_0 gives no count of resets before timing points" if field == "timing_resets"
               else f"a2111oi_0 gives no {field} count")
    run = count(tmp_path, corner, mode)
    fails(run, message)
    assert run.stdout == ""


def test_missing_plain_cell_count_fails(tmp_path):
    corner = cold()
    del corner["plain"][1]["circuit_loads"]
    fails(count(tmp_path, corner, "cold"), "plain nand2_1 gives no circuit_loads count")


@pytest.mark.parametrize("mode", ["cold", "warm"])
@pytest.mark.parametrize("field", DEVICE_FIELDS)
def test_missing_device_field_fails(tmp_path, mode, field):
    corner = cold() if mode == "cold" else warm()
    del corner["devices"][field]
    message = "gives no ok flag" if field == "ok" else f"gives no {field} count"
    run = count(tmp_path, corner, mode)
    fails(run, "the stack devices record " + message)
    assert run.stdout == ""


def test_missing_device_list_fails(tmp_path):
    corner = cold()
    del corner["devices"]["devices"]
    fails(count(tmp_path, corner, "cold"), "the stack devices record gives no list of devices")


@pytest.mark.parametrize("value", ["1", True, -1, 1.5, None])
def test_count_that_is_not_a_whole_number_fails(tmp_path, value):
    corner = cold()
    corner["cells"][1]["cache_hits"] = value
    fails(count(tmp_path, corner, "cold"), f"buf_1 gives cache_hits {json.dumps(value)}, which is not a count")


def test_shard_without_cell_records_fails(tmp_path):
    paths = write_corner(tmp_path, cold())
    (paths[0] / "buf_1.json").write_text('{"cells": []}')
    fails(run_script("cold", paths), "buf_1.json holds no cell records")


def test_garbled_shard_fails(tmp_path):
    paths = write_corner(tmp_path, cold())
    (paths[0] / "buf_1.json").write_text('{"cells": [{"cell": "buf_1", "op_count": 3')
    fails(run_script("cold", paths), "buf_1.json is not JSON")


def test_garbled_devices_file_fails(tmp_path):
    paths = write_corner(tmp_path, cold())
    paths[2].write_text('{"sweeps": 6,')
    fails(run_script("cold", paths), "devices.json is not JSON")


def test_missing_devices_file_fails(tmp_path):
    fails(count(tmp_path, cold() | {"devices": None}, "cold"), "no stack device sweeps: ")


# Shard sets
def test_no_shards_fail(tmp_path):
    fails(count(tmp_path, cold() | {"cells": []}, "cold"), f"no shard results in {tmp_path / 'results'}")


@pytest.mark.parametrize("number", [3, 5])
def test_plain_shard_count_other_than_four_fails(tmp_path, number):
    corner = cold()
    corner["plain"] = (corner["plain"] + [cell("o2111ai_1", 0, 0, 0, 1, 0)])[:number]
    fails(count(tmp_path, corner, "cold"), f"{number} plain-view shards in {tmp_path / 'plain'}, and the stack "
                                           "studies need inv_1, nand2_1, nand3_1 and nor4_1")


def test_plain_shards_of_other_cells_fail(tmp_path):
    corner = cold()
    corner["plain"][3]["cell"] = "nor2_1"
    fails(count(tmp_path, corner, "cold"), "the plain-view shards in")


def test_unknown_mode_fails(tmp_path):
    fails(count(tmp_path, cold(), "lukewarm"), "no count mode lukewarm, only cold and warm")
