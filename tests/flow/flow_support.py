"""Flow test support"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BINARY = Path(os.environ.get("UGLI_BINARY", ROOT / "build" / "cmake" / "ugli")).resolve()
CORNER = "tt_025C_1v80"
PREFIX = "sky130_fd_sc_hd__"
COPIED = ["Makefile", "data", "decks", "src", "signoff"]


class Project:
    """A copy of the project's flow files that runs the bench built in this checkout.

    The copy reads its own data, decks and sources through UGLI_ROOT, so an edit in it changes what the
    workers record, and its build folder starts with the committed extracted netlists."""

    def __init__(self, root, cache):
        self.root = root
        self.cache = cache
        self.build = root / "build"

    def make(self, *arguments, check=True):
        """Run make in the copy, untimed, and print what it ran."""
        command = ["make", "-C", str(self.root), f"UGLI={BINARY}", f"CACHE={self.cache}", "TIMED_CORNERS=",
                   "JOBS=2", *arguments]
        print("running", " ".join(command[1:]), flush=True)
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        for line in (result.stdout + result.stderr).splitlines():
            if "ugli: " in line or "rror" in line or line.startswith(str(BINARY)):
                print("  " + line[:240])
        print(f"  exit status {result.returncode}", flush=True)
        if check and result.returncode != 0:
            pytest.fail(f"make {' '.join(arguments)} failed:\n{result.stdout}\n{result.stderr}")
        return result

    def ugli(self, *arguments):
        """Run the bench on the copy's data."""
        environment = dict(os.environ, UGLI_ROOT=str(self.root))
        command = [str(BINARY), *map(str, arguments)]
        print("running ugli", " ".join(command[1:]), flush=True)
        result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=self.root,
                                stdin=subprocess.DEVNULL)
        print(f"  exit status {result.returncode}: {(result.stdout + result.stderr).strip()[:400]}", flush=True)
        return result

    def shard(self, cell, corner=CORNER, view=""):
        return self.build / "results" / view / corner / f"{cell}.json"

    def library(self, cells=None, corner=CORNER):
        if cells is None:
            return self.build / "lib" / f"ugli_{PREFIX}{corner}.lib"
        return self.build / "lib" / "subset" / f"ugli_{PREFIX}{corner}__subset_{'-'.join(cells)}.lib"

    def results(self, cells=None, corner=CORNER):
        name = corner if cells is None else f"{corner}__subset_{'-'.join(cells)}"
        return self.build / "results" / f"{name}.json"

    def report(self, cells=None, corner=CORNER):
        name = corner if cells is None else f"{corner}__subset_{'-'.join(cells)}"
        return self.build / "reports" / f"{name}.md"

    def edit(self, relative, old, new):
        """Replace one text in a file of the copy, and return the file's former text."""
        path = self.root / relative
        text = path.read_text()
        assert text.count(old) == 1, f"{relative} holds {old!r} {text.count(old)} times"
        path.write_text(text.replace(old, new))
        print(f"edited {relative}: {old!r} to {new!r}")
        return text

    def restore(self, relative, text):
        (self.root / relative).write_text(text)
        print(f"restored {relative}")


def make_project(folder):
    """Copy the flow files and the committed extracted netlists into folder."""
    if not BINARY.is_file():
        pytest.fail(f"no bench at {BINARY}; build it with make bench or name it in UGLI_BINARY")
    root = folder / "project"
    root.mkdir()
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, root / name)
        else:
            shutil.copy2(source, root / name)
    extracted = root / "build" / "extracted"
    extracted.mkdir(parents=True)
    for netlist in (ROOT / "tests" / "fixtures" / "extracted").glob("*.spice"):
        shutil.copy2(netlist, extracted / netlist.name)
    print(f"copied the flow files to {root}")
    return Project(root, folder / "cache")


def workers_run(result):
    """The cells whose worker make started, by view."""
    return re.findall(r" characterise .*?--cell (\S+) --view (\S+)", result.stdout)


def shard_cells(path):
    return [cell["cell"] for cell in json.loads(path.read_text())["cells"]]


def snapshot(*paths):
    """Each file's content and modification time."""
    return {str(path): (path.read_bytes(), path.stat().st_mtime_ns) for path in paths}
