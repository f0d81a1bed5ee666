# ngspice decks and runs

import dataclasses
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from .errors import SimulationError

RAILS = ("VPWR", "VPB", "VGND", "VNB")
SUPPLIES = ("VPWR", "VPB")
PRINT_DIGITS = 12
OPEN_OHMS = 1e30
SHORT_OHMS = 1e-3


@dataclasses.dataclass
class Source:
    dc: float
    pulse: tuple = None


@dataclasses.dataclass
class Solve:
    identifier: str
    analysis: str
    options: dict
    sources: dict
    holds: dict
    loads: dict
    vectors: list
    measures: list = dataclasses.field(default_factory=list)
    reset: bool = False


@dataclasses.dataclass
class Result:
    identifier: str
    messages: list
    data: dict
    complete: bool


@dataclasses.dataclass
class Run:
    deck: Path
    log: Path
    results: dict
    seconds: float
    failure: str = None


def source_name(pin):
    return f"v_{pin.lower()}"


def hold_names(pin):
    return f"r_hold_{pin.lower()}", f"v_hold_{pin.lower()}"


def load_name(pin):
    return f"c_load_{pin.lower()}"


def number(value):
    return f"{value:.12g}"


def pulse_text(pulse):
    return "[ " + " ".join(number(item) for item in pulse) + " ]"


def pulse_card(pulse):
    return "pulse(" + " ".join(number(item) for item in pulse) + ")"


def constant_pulse(level):
    return (level, level, 0.0, 1e-11, 1e-11, 1e-9, 2e-9)


def render(cell, netlist, corner, models, inputs, outputs, three_state_outputs, solves):
    lines = [
        f"* ugli-check {cell} at {corner.name}",
        f".lib '{models}' {corner.section}",
        f".include '{netlist.path.resolve()}'",
        f".temp {number(corner.temperature)}",
        f"xcell {' '.join(port.lower() for port in netlist.ports)} {netlist.subckt}",
    ]

    # rails and inputs
    for rail in RAILS:
        level = corner.vdd if rail in SUPPLIES else 0.0
        lines.append(f"{source_name(rail)} {rail.lower()} 0 dc {number(level)}")
    for pin in inputs:
        lines.append(f"{source_name(pin)} {pin.lower()} 0 dc 0 {pulse_card(constant_pulse(0.0))}")

    # output holders and loads
    for pin in outputs:
        if pin in three_state_outputs:
            resistor, source = hold_names(pin)
            lines.append(f"{resistor} {pin.lower()} hold_{pin.lower()} {number(OPEN_OHMS)}")
            lines.append(f"{source} hold_{pin.lower()} 0 dc 0 {pulse_card(constant_pulse(0.0))}")
        lines.append(f"{load_name(pin)} {pin.lower()} 0 0.5f")

    lines.append(".control")
    lines.append(f"set numdgt={PRINT_DIGITS}")
    for solve in solves:
        lines.extend(control(solve))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def option_text(key, value):
    if value is True:
        return key
    return f"{key}={number(value) if isinstance(value, float) else value}"


def control(solve):
    lines = [f"echo @@solve {solve.identifier}", "destroy all"]
    if solve.reset:
        lines.append("reset")
    lines.append("option " + " ".join(option_text(key, value) for key, value in solve.options.items()))

    # every element, every solve
    for name, source in solve.sources.items():
        lines.append(f"alter {name} dc={number(source.dc)}")
        lines.append(f"alter @{name}[pulse] = {pulse_text(source.pulse or constant_pulse(source.dc))}")
    for name, ohms in solve.holds.items():
        lines.append(f"alter {name} = {number(ohms)}")
    for name, farads in solve.loads.items():
        lines.append(f"alter {name} = {number(farads)}")

    lines.append(solve.analysis)
    lines.extend(solve.measures)
    lines.append(f"echo @@data {solve.identifier}")
    if solve.vectors:
        lines.append("print " + " ".join(solve.vectors))
    lines.append(f"echo @@end {solve.identifier}")
    return lines


def parse(text):
    results = {}
    stray = []
    current = None
    stage = None
    for line in text.splitlines():
        stripped = line.strip()
        match = re.match(r"^@@(solve|data|end) (\S+)", stripped)
        if match:
            kind, identifier = match.groups()
            if kind == "solve":
                current = Result(identifier, [], {}, False)
                results[identifier] = current
                stage = "solve"
            elif current is None or identifier != current.identifier:
                stray.append(f"marker {stripped!r} out of order")
            elif kind == "data":
                stage = "data"
            else:
                current.complete = stage == "data"
                stage = "after"
            continue
        if not stripped:
            continue
        if current is None:
            stray.append(stripped)
        elif stage == "data":
            pair = re.fullmatch(r"(\S+)\s*=\s*(\S+)", stripped)
            if pair:
                try:
                    current.data[pair.group(1).lower()] = float(pair.group(2))
                except ValueError:
                    current.messages.append(stripped)
            else:
                current.messages.append(stripped)
        else:
            current.messages.append(stripped)
    return results, stray


def tool():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    unbuffer = shutil.which("stdbuf")
    if unbuffer is None:
        raise SimulationError("stdbuf is not on PATH, so ngspice's stdout and stderr cannot be kept in order")
    return unbuffer, ngspice


def run(deck_text, folder, name):
    """Run one deck with ngspice -b in its own folder, with one thread and unbuffered output."""
    unbuffer, ngspice = tool()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # one thread and a fixed seed per run
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # stderr merged and unbuffered, so every message lands inside its own solve's markers
    started = time.monotonic()
    failure = None
    finished = subprocess.run(
        [unbuffer, "-o0", "-e0", ngspice, "-b", deck.name],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        text=True, errors="replace", env=environment,
    )
    output = finished.stdout
    if finished.returncode != 0:
        failure = f"ngspice exited with status {finished.returncode}"
    seconds = time.monotonic() - started
    log.write_text(output)

    results, stray = parse(output)
    for line in stray:
        if re.search(r"error|cannot|can't|not found|aborted", line, re.IGNORECASE):
            failure = failure or f"ngspice: {line}"
    return Run(deck, log, results, seconds, failure)
