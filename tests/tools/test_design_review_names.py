# Test names of the design review table

import os
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[2]
SCRIPT = PROJECT / "tools" / "design_review_names.py"
CASES = PROJECT / "tests" / "cases" / "design_review"
PYTEST_PATHS = ["check/tests", "tests/synth", "tests/flow", "tests/tools"]


def check(*arguments):
    command = [str(SCRIPT), *arguments]
    print("run:", " ".join(command), flush=True)
    finished = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True, timeout=600)
    print(finished.stdout + finished.stderr, flush=True)
    return finished


def check_case(name, ctest_names="ctest_names.txt", pytest_names="pytest_names.txt"):
    return check("--ctest-names", str(CASES / ctest_names), "--pytest-names", str(CASES / pytest_names), "--",
                 str(CASES / name))


def failures(finished):
    return [line for line in finished.stdout.splitlines() if line.startswith("FAIL ")]


def test_committed_table_passes():
    build = Path(os.environ.get("UGLI_CMAKE_DIR", PROJECT / "build" / "cmake"))
    print(f"cmake build folder {build}")
    assert build.is_dir(), f"no cmake build folder at {build}; set UGLI_CMAKE_DIR to the folder of ctest"
    finished = check("--ctest-dir", str(build), "--python", sys.executable, "--pytest-paths", *PYTEST_PATHS, "--",
                     str(PROJECT / "doc" / "design_review.rst"))
    assert finished.returncode == 0
    assert finished.stdout.splitlines()[-1] == "design review names: PASS"


def test_passing_case():
    finished = check_case("passing.rst")
    assert finished.returncode == 0
    assert "ctest names cited 2, found 2; pytest names cited 3, found 3" in finished.stdout


def test_unknown_ctest_name_fails():
    finished = check_case("unknown_ctest.rst")
    assert finished.returncode == 1
    assert failures(finished) == ['FAIL R2: ctest case "memory stays flat over 101 capacitance transients" '
                                  'is no test of ctest -N']
    assert "ctest names cited 2, found 1" in finished.stdout


def test_unknown_pytest_names_fail():
    finished = check_case("unknown_pytest.rst")
    assert finished.returncode == 1
    found = failures(finished)
    assert len(found) == 2
    assert found[0].startswith("FAIL R2: pytest test ``check/tests/test_bounds.py::test_floor_bounds``")
    assert found[1].startswith("FAIL R3: pytest test ``tests/synth/test_synth_map.py::test_garbled_library_fails[junk]``")
    assert "pytest names cited 3, found 1" in finished.stdout


def test_missing_test_file_fails():
    finished = check_case("missing_file.rst")
    assert finished.returncode == 1
    found = failures(finished)
    assert len(found) == 1
    assert found[0].startswith("FAIL R1: ``tests/tools/test_no_such_file.py::test_listed_anyway`` names "
                               "tests/tools/test_no_such_file.py, which does not exist")


def test_node_id_without_a_python_file_fails():
    finished = check_case("garbled_span.rst")
    assert finished.returncode == 1
    assert failures(finished) == ["FAIL R2: ``check/tests/test_bounds::test_floor_bound`` is no pytest node id of the "
                                  "form FILE.py::NAME"]


def test_file_without_list_table_fails():
    finished = check_case("no_list_table.rst")
    assert finished.returncode == 1
    assert failures(finished) == [f"FAIL {CASES / 'no_list_table.rst'}: no list-table"]


def test_table_without_citation_fails():
    finished = check_case("no_citation.rst")
    assert finished.returncode == 1
    assert failures(finished) == [f"FAIL {CASES / 'no_citation.rst'}: the tables cite no test"]


def test_row_without_last_column_fails():
    finished = check_case("short_row.rst")
    assert finished.returncode == 1
    found = failures(finished)
    assert len(found) == 1
    assert found[0].startswith("FAIL R2 (line 13): 2 columns where the table at line 4 has 3")


def test_unclosed_quote_fails():
    finished = check_case("unclosed_quote.rst")
    assert finished.returncode == 1
    assert "FAIL R1: a double quote in the test column is not closed" in failures(finished)


def test_missing_document_fails():
    finished = check_case("no_such_table.rst")
    assert finished.returncode == 1
    assert failures(finished) == [f"FAIL {CASES / 'no_such_table.rst'}: no such file"]


def test_empty_names_file_fails():
    finished = check_case("passing.rst", ctest_names="empty_names.txt")
    assert finished.returncode == 1
    assert f"FAIL ctest names file {CASES / 'empty_names.txt'} lists no test" in failures(finished)


def test_missing_build_folder_fails(tmp_path):
    absent = tmp_path / "no_build"
    finished = check("--ctest-dir", str(absent), "--pytest-names", str(CASES / "pytest_names.txt"), "--",
                     str(CASES / "passing.rst"))
    assert finished.returncode == 1
    assert f"FAIL cmake build folder {absent} does not exist" in failures(finished)
    assert "ctest names cited 2, not looked up; pytest names cited 3, found 3" in finished.stdout


def test_pytest_that_cannot_run_fails(tmp_path):
    finished = check("--ctest-names", str(CASES / "ctest_names.txt"), "--python", str(tmp_path / "no_python"),
                     "--pytest-paths", "check/tests", "--", str(CASES / "passing.rst"))
    assert finished.returncode == 1
    assert any(line.startswith(f"FAIL cannot run {tmp_path / 'no_python'}") for line in failures(finished))
