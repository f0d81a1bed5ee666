"""Mapping test support"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
MAP = ROOT / "synth" / "map.sh"
CASES = ROOT / "tests" / "cases" / "synth"
COMMITTED = ROOT / "lib" / "ugli_sky130_fd_sc_hd__tt_025C_1v80.lib"
COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


def run_map(*arguments, env=None):
    """Run synth/map.sh and print its verdict lines."""
    command = [str(MAP), *map(str, arguments)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    for line in result.stdout.splitlines():
        if line.startswith(("PASS", "FAIL", "map:")):
            print("  " + line)
    print(f"  exit status {result.returncode}")
    return result


def group_end(text, start):
    """Return the index just past the group whose header starts at start."""
    depth = 0
    index = text.index("{", start)
    while True:
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1


def drop_groups(text, header):
    """Delete every group whose header line matches the pattern, with its lines."""
    pattern = re.compile(r"^[ \t]*" + header + r"[ \t]*\{", re.MULTILINE)
    while match := pattern.search(text):
        end = group_end(text, match.start())
        if text[end : end + 1] == "\n":
            end += 1
        text = text[: match.start()] + text[end:]
    return text


def drop_cell(text, cell):
    return drop_groups(text, r'cell \("' + re.escape(cell) + r'"\)')


def drop_leakage(text):
    text = drop_groups(text, r"leakage_power \(\)")
    return re.sub(r"^[ \t]*cell_leakage_power[ \t]*:.*\n", "", text, flags=re.MULTILINE)


def committed_text():
    if not COMMITTED.is_file():
        pytest.fail(f"the committed library {COMMITTED} is missing")
    return COMMITTED.read_text()
