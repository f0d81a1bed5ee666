# Timed paths against OpenSTA

import concurrent.futures
import dataclasses
import json
import os
import re
import shlex
import subprocess
import time
from pathlib import Path

from . import corner as corners
from . import files
from . import library as liberty
from . import logic
from . import output
from . import pending as pending_list
from . import spice
from . import timing
from .errors import InputError, SimulationError

BOUND = 0.10
MINIMUM_CELLS = 4
EDGES = ("rise", "fall")
KEYS = {"name": str, "start": str, "end": str, "instances": list, "slew_ns": (int, float), "levels": dict}
OPTIONAL_KEYS = {"kind": str}
# A port path is one cell from an input port to an output port that no cell loads
KINDS = ("chain", "port")
SLEW_MATCH = 1e-6
STA_SECONDS = 600
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "paths.tcl"
# The sum of a path's stage delays may differ from its arrival by the rounding of the printed figures
ROUNDING = 1e-5
STEP_NAME = "P"
MISS_PREFIX = "miss:path/"


class ListError(InputError):
    """A missing or garbled path list."""


@dataclasses.dataclass
class PathSpec:
    name: str
    start: str
    end: str
    instances: list
    slew: float
    levels: dict
    kind: str = "chain"
    problems: list = dataclasses.field(default_factory=list)
    cells: list = dataclasses.field(default_factory=list)
    output_edges: dict = dataclasses.field(default_factory=dict)
    capacitance: float = 0.0


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclasses.dataclass
class Design:
    path: Path
    top: str
    inputs: list
    outputs: list
    instances: dict


@dataclasses.dataclass
class Stage:
    instance: str
    cell: str
    pin: str
    edge: str
    output: str
    output_edge: str
    slew: float
    load: float
    delay: float


@dataclasses.dataclass
class Section:
    name: str
    edge: str
    stages: list = dataclasses.field(default_factory=list)
    start: str = None
    end: str = None
    output_edge: str = None
    delay: float = None
    problems: list = dataclasses.field(default_factory=list)
    closed: bool = False


@dataclasses.dataclass
class StaResult:
    sections: dict
    problems: list
    seconds: float = 0.0
    log: Path = None


@dataclasses.dataclass
class Record:
    spec: PathSpec
    edge: str
    output_edge: str = None
    sta: float = None
    ngspice: float = None
    problems: list = dataclasses.field(default_factory=list)
    listed: bool = False

    @property
    def key(self):
        return f"{MISS_PREFIX}{self.spec.name}/{self.edge}"

    @property
    def relative(self):
        if self.sta is None or self.ngspice is None or self.ngspice <= 0:
            return None
        return (self.sta - self.ngspice) / self.ngspice

    @property
    def passed(self):
        return not self.problems and within(self.sta, self.ngspice)

    @property
    def missed(self):
        """A listed edge whose figures both stand and lie outside the bound; a run that failed is never a miss."""
        return self.listed and not self.problems and self.sta is not None and self.ngspice is not None and not self.passed


def worst(records):
    """The record with the largest relative error, the first of equals."""
    chosen = None
    for record in records:
        if record.relative is not None and (chosen is None or abs(record.relative) > abs(chosen.relative)):
            chosen = record
    return chosen


def listed_misses(path):
    """The path edges that the pending list names as misses, as miss:path/<name>/<edge> keys."""
    return {row.key for row in pending_list.read(path) if row.key.startswith(MISS_PREFIX)}


def judge_listing(records, keys):
    """Mark the listed records, and the problems of the listing: a listed edge that passes or that the list does not hold."""
    problems = []
    known = {record.key: record for record in records}
    for key in sorted(keys):
        record = known.get(key)
        if record is None:
            problems.append(f"the pending row {key} names no path edge of the list")
            continue
        record.listed = True
        if record.passed:
            problems.append(f"{key} passes ({record.relative:+.2%}), so its pending row must be dropped")
    return problems


def within(sta, ngspice):
    """True when OpenSTA's figure lies within the bound of ngspice's."""
    if sta is None or ngspice is None or ngspice <= 0:
        return False
    return abs(sta - ngspice) <= BOUND * ngspice


# Path list

def read_list(path):
    path = Path(path)
    data = files.read_toml(path, "path list", ListError)
    unknown = sorted(set(data) - {"path"})
    if unknown:
        raise ListError(f"path list {path} has unknown tables or keys {', '.join(unknown)}")
    entries = data.get("path")
    if not isinstance(entries, list) or not entries:
        raise ListError(f"path list {path} holds no [[path]] entry")
    specs = []
    for number, entry in enumerate(entries, 1):
        what = f"path list {path} entry {number}"
        if not isinstance(entry, dict):
            raise ListError(f"{what} is not a table")
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise ListError(f"{what} lacks {', '.join(missing)}")
        extra = sorted(set(entry) - set(KEYS) - set(OPTIONAL_KEYS))
        if extra:
            raise ListError(f"{what} has unknown keys {', '.join(extra)}")
        for key, kind in (KEYS | OPTIONAL_KEYS).items():
            if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], kind)):
                raise ListError(f"{what}: {key} has the wrong type")
        path_kind = entry.get("kind", KINDS[0])
        if path_kind not in KINDS:
            raise ListError(f"{what}: kind {path_kind!r} is not one of {', '.join(KINDS)}")
        name = entry["name"]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise ListError(f"{what}: name {name!r} is not a plain identifier")
        if any(spec.name == name for spec in specs):
            raise ListError(f"{what}: path {name} is listed twice")
        instances = entry["instances"]
        if any(not isinstance(item, str) or not item for item in instances):
            raise ListError(f"{what}: instances must be names")
        if len(set(instances)) != len(instances):
            raise ListError(f"{what}: an instance is listed twice")
        levels = {}
        for port, level in entry["levels"].items():
            if isinstance(level, bool) or level not in (0, 1):
                raise ListError(f"{what}: the level of {port} is {level!r}, not 0 or 1")
            levels[port] = bool(level)
        slew = float(entry["slew_ns"]) * 1e-9
        if slew <= 0:
            raise ListError(f"{what}: slew_ns is not positive")
        spec = PathSpec(name, entry["start"], entry["end"], list(instances), slew, levels, path_kind)
        if path_kind == "chain" and len(instances) < MINIMUM_CELLS:
            spec.problems.append(f"it lists {len(instances)} cells, fewer than {MINIMUM_CELLS}")
        if path_kind == "port" and len(instances) != 1:
            spec.problems.append(f"it is a port path of {len(instances)} cells, not one")
        specs.append(spec)
    return specs


# Gate netlist

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)|(\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+)|(.))", re.DOTALL)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    out = []
    for match in TOKEN.finditer(text):
        escaped, name, number, symbol = match.groups()
        if escaped:
            out.append(("name", escaped[1:]))
        elif name:
            out.append(("name", name))
        elif number:
            out.append(("number", number))
        elif symbol and not symbol.isspace():
            out.append(("symbol", symbol))
    return out


def read_verilog(path):
    """The one module of a gate netlist as Yosys writes it: ports, wires and cell instances."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"netlist {path} is missing")
    items = tokens(path.read_text(errors="replace"))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise InputError(f"netlist {path} ends early")
        token = items[position]
        position += 1
        if expected is not None and token != expected and token[0] != expected:
            raise InputError(f"netlist {path}: expected {expected if isinstance(expected, str) else expected[1]!r}, found {token[1]!r}")
        return token

    def names_until(end):
        found = []
        while True:
            found.append(take("name")[1])
            token = take()
            if token == ("symbol", end):
                return found
            if token != ("symbol", ","):
                raise InputError(f"netlist {path}: unexpected {token[1]!r} in a list of names")

    modules = []
    while position < len(items):
        if take("name")[1] != "module":
            raise InputError(f"netlist {path}: text outside a module")
        top = take("name")[1]
        take(("symbol", "("))
        ports = names_until(")")
        take(("symbol", ";"))
        inputs, outputs, instances = [], [], {}
        while True:
            keyword = take("name")[1]
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "wire"):
                if items[position] == ("symbol", "["):
                    raise InputError(f"netlist {path}: buses are not supported ({keyword} [...])")
                declared = names_until(";")
                (inputs if keyword == "input" else outputs if keyword == "output" else []).extend(declared)
                continue
            if keyword in ("inout", "assign", "reg", "supply0", "supply1", "tri"):
                raise InputError(f"netlist {path}: '{keyword}' is not supported in a gate netlist")
            name = take("name")[1]
            if name in instances:
                raise InputError(f"netlist {path}: instance {name} is written twice")
            take(("symbol", "("))
            pins = {}
            while True:
                token = take()
                if token == ("symbol", ")"):
                    break
                if token == ("symbol", ","):
                    continue
                if token != ("symbol", "."):
                    raise InputError(f"netlist {path}: instance {name} connects pins by position, not by name")
                pin = take("name")[1]
                take(("symbol", "("))
                token = take()
                if token == ("symbol", ")"):
                    raise InputError(f"netlist {path}: pin {pin} of instance {name} is unconnected")
                if token[0] != "name":
                    raise InputError(f"netlist {path}: pin {pin} of instance {name} is tied to {token[1]!r}, not to a net")
                take(("symbol", ")"))
                if pin in pins:
                    raise InputError(f"netlist {path}: pin {pin} of instance {name} is connected twice")
                pins[pin] = token[1]
            take(("symbol", ";"))
            instances[name] = Instance(name, keyword, pins)
        undeclared = [port for port in ports if port not in inputs and port not in outputs]
        if undeclared:
            raise InputError(f"netlist {path}: ports {', '.join(undeclared)} have no direction")
        modules.append(Design(path, top, inputs, outputs, instances))
    if len(modules) != 1:
        raise InputError(f"netlist {path} holds {len(modules)} modules, not one")
    return modules[0]


def prefix_of(lib):
    return lib.name.split("__")[0].removeprefix("ugli_") + "__"


def library_cell(lib, design, instance):
    prefix = prefix_of(lib)
    short = instance.cell[len(prefix):] if instance.cell.startswith(prefix) else None
    if short not in lib.cells:
        raise InputError(f"netlist {design.path}: instance {instance.name} is a {instance.cell}, which the library does not hold")
    cell = lib.cells[short]
    for pin in instance.pins:
        if pin not in cell.pins:
            raise InputError(f"netlist {design.path}: instance {instance.name} connects pin {pin}, which {short} does not have")
    for pin in cell.inputs:
        if pin not in instance.pins:
            raise InputError(f"netlist {design.path}: input {pin} of instance {instance.name} is unconnected")
    return cell


def drivers(lib, design):
    """The driving instances and pins of each net; several drivers are allowed only on a bus of three-state outputs."""
    found = {}
    for instance in design.instances.values():
        cell = library_cell(lib, design, instance)
        for pin in cell.outputs:
            net = instance.pins.get(pin.name)
            if net is None:
                continue
            if net in design.inputs:
                raise InputError(f"netlist {design.path}: net {net} has more than one driver")
            found.setdefault(net, []).append((instance, pin))
    for net, driving in found.items():
        if len(driving) > 1 and not all(pin.three_state for _, pin in driving):
            names = ", ".join(f"{instance.name}/{pin.name}" for instance, pin in driving)
            raise InputError(f"netlist {design.path}: net {net} has more than one driver ({names}), and not all of them are three-state")
    return found


def loads(lib, design, net):
    """Every input pin on the net, as (instance, pin)."""
    out = []
    for instance in design.instances.values():
        cell = library_cell(lib, design, instance)
        for pin in cell.inputs:
            if instance.pins.get(pin) == net:
                out.append((instance, pin))
    return out


def simulate_logic(lib, design, levels, driven=None):
    """Every net's level for the given primary inputs; None where a net is undriven, disabled or driven by two enabled drivers.
    driven is what drivers() gives for the design, found here when not given."""
    values = {port: level for port, level in levels.items()}
    remaining = {net: len(driving) for net, driving in (driven or drivers(lib, design)).items()}
    enabled = {net: [] for net in remaining}
    pending = list(design.instances.values())
    while pending:
        progressed = False
        waiting = []
        for instance in pending:
            cell = library_cell(lib, design, instance)
            assignment = {pin: values.get(instance.pins[pin]) for pin in cell.inputs}
            if any(value is None for value in assignment.values()):
                waiting.append(instance)
                continue
            for pin in cell.outputs:
                net = instance.pins.get(pin.name)
                if net is None:
                    continue
                remaining[net] -= 1
                disabled = pin.three_state and logic.evaluate(logic.parse(pin.three_state), assignment)
                if pin.function and not disabled:
                    enabled[net].append(logic.evaluate(logic.parse(pin.function), assignment))
                if remaining[net] == 0 and len(enabled[net]) == 1:
                    values[net] = enabled[net][0]
            progressed = True
        if not progressed:
            break
        pending = waiting
    return values


def slews_of(lib):
    found = set()
    for cell in lib.cells.values():
        for pin in cell.outputs:
            for group in pin.timing:
                for table in group.tables.values():
                    found.update(table.slews or [])
    return sorted(found)


def check_path(spec, lib, design):
    """Problems of one listed path against the library and the mapped netlist; fills in its cells and output edges."""
    problems = spec.problems
    if spec.start not in design.inputs:
        problems.append(f"start {spec.start} is not an input port of {design.top}")
    if spec.end not in design.outputs:
        problems.append(f"end {spec.end} is not an output port of {design.top}")
    if spec.start in spec.levels:
        problems.append(f"the start port {spec.start} is given a level")
    for port in design.inputs:
        if port != spec.start and port not in spec.levels:
            problems.append(f"side input {port} has no level")
    for port in spec.levels:
        if port not in design.inputs:
            problems.append(f"{port} is given a level but is not an input port of {design.top}")
    if not any(abs(spec.slew - slew) <= SLEW_MATCH * slew for slew in slews_of(lib)):
        problems.append(f"slew {spec.slew * 1e9:g} ns is not an index slew of the library")
    missing = [name for name in spec.instances if name not in design.instances]
    if missing:
        problems.append(f"instances {', '.join(missing)} are not in {design.path}")
    if problems:
        return

    # follow the chain through the netlist
    driven = drivers(lib, design)
    net = spec.start
    outputs = []
    for index, name in enumerate(spec.instances):
        instance = design.instances[name]
        cell = library_cell(lib, design, instance)
        spec.cells.append(cell.short)
        if net not in [instance.pins[pin] for pin in cell.inputs]:
            problems.append(f"{name} has no input on net {net}, so it does not follow {spec.instances[index - 1] if index else spec.start}")
        output_nets = [instance.pins[pin.name] for pin in cell.outputs if pin.name in instance.pins]
        if len(output_nets) != 1:
            problems.append(f"{name} drives {len(output_nets)} nets, not one")
            return
        net = output_nets[0]
        outputs.append(net)
    if net != spec.end:
        problems.append(f"the last instance {spec.instances[-1]} drives {net}, not the end port {spec.end}")

    # require a real fanout on every chain net, and none on a port path's end
    for index, net in enumerate(outputs):
        following = spec.instances[index + 1] if index + 1 < len(outputs) else None
        others = [instance.name for instance, _ in loads(lib, design, net) if instance.name != following]
        if spec.kind == "chain" and not others:
            problems.append(f"net {net} of {spec.instances[index]} drives no cell besides the chain")
        if spec.kind == "port" and others:
            problems.append(f"net {net} of the port path drives {', '.join(sorted(others))}, so its end is not unloaded")
        capacitance = 0.0
        for instance, pin in loads(lib, design, net):
            capacitance += library_cell(lib, design, instance).pins[pin].capacitance.get("capacitance", 0.0)
        for _, output_pin in driven[net]:
            if output_pin.three_state:
                capacitance += output_pin.capacitance.get("capacitance", 0.0)
        spec.capacitance += capacitance * lib.capacitance_unit

    # evaluate the functions at both levels of the start port
    low = simulate_logic(lib, design, dict(spec.levels, **{spec.start: False}), driven)
    high = simulate_logic(lib, design, dict(spec.levels, **{spec.start: True}), driven)
    for name, net in zip(spec.instances, outputs):
        if low.get(net) is None or high.get(net) is None:
            problems.append(f"the output {net} of {name} is not driven at these levels")
            return
        if low[net] == high[net]:
            problems.append(f"the output {net} of {name} stays at {int(low[net])}, so the levels do not sensitise the path")
            return
    spec.output_edges = {"rise": "rise" if high[spec.end] else "fall", "fall": "rise" if low[spec.end] else "fall"}


# OpenSTA

NUMBER = r"(-?[0-9.]+(?:[eE][-+]?\d+)?)"
DESIGN_LINE = re.compile(r"^ugli-paths design (\S+): (\d+) instances, (\d+) paths$")
BEGIN_LINE = re.compile(r"^ugli-paths begin (\S+) (rise|fall)$")
END_LINE = re.compile(r"^ugli-paths end (\S+) (rise|fall)$")
STAGE_LINE = re.compile(rf"^stage (\S+) (\S+) (\S+) (rise|fall) (\S+) (rise|fall) slew {NUMBER} ps load {NUMBER} fF delay {NUMBER} ps$")
PATH_LINE = re.compile(rf"^path (\S+) (rise|fall) (\S+) (\S+) (rise|fall) delay {NUMBER} ps$")
DONE_LINE = "ugli-paths done"
MESSAGE = re.compile(r"Warning|Error")


def list_text(specs):
    """The path list as the OpenSTA script reads it, one Tcl list a line."""
    lines = []
    for spec in specs:
        words = [spec.name, spec.start, spec.end, f"{spec.slew * 1e9:.12g}"]
        for port, level in sorted(spec.levels.items()):
            words += [port, str(int(level))]
        lines.append(" ".join("{" + word + "}" if re.search(r"[\s{}\[\]$\\\"]", word) else word for word in words))
    return "\n".join(lines) + "\n"


def parse_sta(text):
    """Sections by (path, edge), and problems found outside any section."""
    sections = {}
    problems = []
    current = None
    designed = done = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        where = f"OpenSTA output line {number}"
        if MESSAGE.search(line):
            message = f"OpenSTA printed {line!r} ({where})"
            (current.problems if current else problems).append(message)
            continue
        if done:
            problems.append(f"{where} follows 'ugli-paths done': {line!r}")
            continue
        if match := BEGIN_LINE.match(line):
            if current:
                current.problems.append(f"the section ends without its end line ({where})")
            key = match.groups()
            if key in sections:
                problems.append(f"OpenSTA printed the section {key[0]} {key[1]} twice ({where})")
            current = Section(*key)
            sections[key] = current
            continue
        if match := END_LINE.match(line):
            if current is None or match.groups() != (current.name, current.edge):
                problems.append(f"{where} ends a section that was not begun: {line!r}")
            else:
                current.closed = True
            current = None
            continue
        if current is not None:
            if match := STAGE_LINE.match(line):
                instance, cell, pin, edge, out_pin, out_edge, slew, load, delay = match.groups()
                current.stages.append(Stage(instance, cell, pin, edge, out_pin, out_edge, float(slew) * 1e-12, float(load) * 1e-15, float(delay) * 1e-12))
                continue
            if match := PATH_LINE.match(line):
                name, edge, start, end, out_edge, delay = match.groups()
                if (name, edge) != (current.name, current.edge) or current.delay is not None:
                    current.problems.append(f"{where} is a path line out of place: {line!r}")
                    continue
                current.start, current.end, current.output_edge, current.delay = start, end, out_edge, float(delay) * 1e-12
                continue
            current.problems.append(f"{where} is not parsed: {line!r}")
            continue
        if DESIGN_LINE.match(line) and not designed:
            designed = True
            continue
        if line == DONE_LINE:
            done = True
            continue
        problems.append(f"{where} is not parsed: {line!r}")
    if current is not None:
        current.problems.append("the section ends without its end line")
    if not designed:
        problems.append("OpenSTA printed no design line, so the netlist was not linked")
    if not done:
        problems.append("OpenSTA's output ends before 'ugli-paths done'")
    return StaResult(sections, problems)


def run_sta(lib_path, design, specs, folder):
    """Run sta/paths.tcl once for every path; its output is kept in the work folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "paths.txt"
    listing.write_text(list_text(specs))
    environment = dict(os.environ, UGLI_PATHS_LIBERTY=str(Path(lib_path).resolve()), UGLI_PATHS_NETLIST=str(design.path.resolve()),
                       UGLI_PATHS_TOP=design.top, UGLI_PATHS_LIST=str(listing.resolve()))
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    print("run: " + " ".join(shlex.quote(word) for word in command) + f" (list {listing})", flush=True)
    started = time.monotonic()
    log = folder / "sta.log"
    try:
        finished = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, errors="replace", timeout=STA_SECONDS)
    except FileNotFoundError:
        return StaResult({}, ["OpenSTA (sta) is not on PATH"])
    except subprocess.TimeoutExpired:
        return StaResult({}, [f"OpenSTA did not finish within {STA_SECONDS} s"])
    log.write_text(finished.stdout)
    result = parse_sta(finished.stdout)
    result.seconds = time.monotonic() - started
    result.log = log
    if finished.returncode != 0:
        result.problems.append(f"OpenSTA exited with status {finished.returncode} (log {log})")
    print(f"OpenSTA: {result.seconds:.1f} s, {len(result.sections)} sections, log {log}", flush=True)
    return result


def judge_sta(record, sta):
    """OpenSTA's figure of one path edge, or the problems that keep it out."""
    spec = record.spec
    section = sta.sections.get((spec.name, record.edge))
    if section is None:
        record.problems.append("OpenSTA printed no section for this path and edge")
        return
    record.problems.extend(section.problems)
    if not section.closed:
        record.problems.append("OpenSTA's section has no end line")
    if section.delay is None:
        record.problems.append("OpenSTA's section has no path line")
        return
    if (section.start, section.end) != (spec.start, spec.end):
        record.problems.append(f"OpenSTA's path runs from {section.start} to {section.end}, not from {spec.start} to {spec.end}")
    found = [stage.instance for stage in section.stages]
    if found != spec.instances:
        missing = [name for name in spec.instances if name not in found]
        text = f"OpenSTA's stages {' '.join(found) or 'none'} are not the listed instances {' '.join(spec.instances)}"
        record.problems.append(text + (f" (missing {', '.join(missing)})" if missing else ""))
    if section.stages and section.stages[0].edge != record.edge:
        record.problems.append(f"OpenSTA's first stage has a {section.stages[0].edge} input, not {record.edge}")
    total = sum(stage.delay for stage in section.stages)
    if abs(total - section.delay) > ROUNDING * 1e-12 * max(1, len(section.stages)):
        record.problems.append(f"OpenSTA's stage delays sum to {total * 1e12:.6f} ps, its path delay is {section.delay * 1e12:.6f} ps")
    expected = spec.output_edges.get(record.edge)
    if expected and section.output_edge != expected:
        record.problems.append(f"OpenSTA's output edge is {section.output_edge}, the cells' functions give {expected}")
    record.sta = section.delay


# ngspice

def node_names(design):
    """A SPICE node for every net of the design."""
    nets = list(design.inputs) + list(design.outputs)
    for instance in design.instances.values():
        nets += list(instance.pins.values())
    names = {}
    used = set()
    for net in nets:
        if net in names:
            continue
        node = "n_" + net.lower() if re.fullmatch(r"[A-Za-z0-9_]+", net) else f"n{len(names)}"
        while node in used:
            node = f"n{len(names)}_{len(used)}"
        used.add(node)
        names[net] = node
    return names


def windows(spec, thresholds):
    ramps = {edge: thresholds.ramp(spec.slew, edge) for edge in EDGES}
    settle = timing.SETTLE_BASE + timing.SETTLE_PER_FARAD * spec.capacitance
    stops = {edge: timing.EDGE_START + ramps[edge] + settle for edge in EDGES}
    step = (max(ramps.values()) + settle) / timing.STEPS_PER_EDGE
    return ramps, stops, step


def solve_name(edge):
    return f"{STEP_NAME}_{edge}"


def render(spec, lib, design, nets, models, step_factor=1.0):
    """The deck of the whole design with one transient per input edge of the start port, each from the operating point."""
    corner = lib.corner
    vdd = corner.vdd
    nodes = node_names(design)
    ramps, stops, step = windows(spec, lib.thresholds)
    step *= step_factor
    lines = [
        f"* ugli-check paths {spec.name} at {corner.name}",
        f".lib '{models}' {corner.section}",
    ]
    for net in sorted({net.path.resolve() for net in nets.values()}):
        lines.append(f".include '{net}'")
    lines.append(f".temp {spice.number(corner.temperature)}")

    # drive the rails and inputs
    for rail in spice.RAILS:
        level = vdd if rail in spice.SUPPLIES else 0.0
        lines.append(f"{spice.source_name(rail)} {rail.lower()} 0 dc {spice.number(level)}")
    start = None
    for index, port in enumerate(design.inputs):
        if port == spec.start:
            start = f"v_in{index}"
            lines.append(f"{start} {nodes[port]} 0 dc 0 {spice.pulse_card(spice.constant_pulse(0.0))}")
        else:
            lines.append(f"v_in{index} {nodes[port]} 0 dc {spice.number(vdd if spec.levels[port] else 0.0)}")
    if start is None:
        raise InputError(f"start {spec.start} is not an input port of {design.top}")

    # call every cell of the design
    for index, instance in enumerate(design.instances.values()):
        cell = library_cell(lib, design, instance)
        net = nets[cell.short]
        ports = []
        for port in net.ports:
            if port in spice.RAILS:
                ports.append(port.lower())
            elif port in instance.pins:
                ports.append(nodes[instance.pins[port]])
            elif port in cell.pins and cell.pins[port].direction == "output":
                ports.append(f"nc{index}_{port.lower()}")
            else:
                raise InputError(f"netlist {net.path}: port {port} of {net.subckt} has no connection in instance {instance.name}")
        lines.append(f"x{index} {' '.join(ports)} {net.subckt}")

    # run each input edge from the operating point with the start port at its old level
    lines.append(".control")
    lines.append(f"set numdgt={spice.PRINT_DIGITS}")
    for edge in EDGES:
        name = solve_name(edge)
        solve = spice.Solve(
            identifier=name,
            analysis=f"tran {spice.number(step)} {spice.number(stops[edge])} 0 {spice.number(step)}",
            options=dict(timing.OPTIONS), sources={start: timing.edge_source(edge, vdd, ramps[edge], stops[edge])}, holds={}, loads={}, vectors=[],
            measures=["set wr_singlescale", "set wr_vecnames", f"wrdata {spec.name}_{edge}.txt v({nodes[spec.start]}) v({nodes[spec.end]})"],
        )
        lines.extend(spice.control(solve))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stops


def simulate(spec, lib, design, nets, models, folder, step_factor=1.0):
    """ngspice's delay of each input edge of one path, or the reason it has none."""
    text, stops = render(spec, lib, design, nets, models, step_factor)
    run = spice.run(text, folder, spec.name)
    figures = {}
    for edge in EDGES:
        result = run.results.get(solve_name(edge))
        problem = None
        if result is None:
            problem = f"ngspice gave no output for the {edge} transient"
        else:
            messages = [line for line in result.messages if line.lower().startswith("error") or "too small" in line.lower() or "aborted" in line.lower()]
            if messages:
                problem = messages[0]
            elif not result.complete:
                problem = f"the {edge} transient did not finish"
        if problem and run.failure:
            problem += f" ({run.failure})"
        elif run.failure:
            problem = run.failure
        if problem:
            figures[edge] = (None, problem)
            continue
        try:
            waveform = timing.read_waveform(Path(folder) / f"{spec.name}_{edge}.txt")
            delay, _ = timing.edge_figures(*waveform, lib.corner.vdd, lib.thresholds, timing.EDGE_START, stops[edge], edge, spec.output_edges[edge])
            figures[edge] = (delay, None)
        except timing.MeasureError as error:
            figures[edge] = (None, str(error))
    return run, figures


# Command

def ps(value):
    return "none" if value is None else f"{value * 1e12:.2f}"


def record_line(record):
    spec = record.spec
    relative = record.relative
    error = None if record.sta is None or record.ngspice is None else record.sta - record.ngspice
    verdict = "pass" if record.passed else "miss" if record.missed else "FAIL"
    text = (f"{verdict} path {spec.name} {record.edge} to {record.output_edge or 'unknown'}"
            f" [{spec.start} to {spec.end}, {' '.join(spec.cells or spec.instances)}, slew {spec.slew * 1e12:.2f} ps]"
            f" OpenSTA {ps(record.sta)} ps ngspice {ps(record.ngspice)} ps"
            f" error {'none' if error is None else f'{error * 1e12:+.2f}'} ps"
            f" relative {'none' if relative is None else f'{relative:+.2%}'} limit {BOUND:.0%}")
    if record.problems:
        text += ": " + "; ".join(record.problems)
    elif record.sta is not None and record.ngspice is not None and not record.passed:
        text += ": outside the bound"
    if record.missed:
        text += f" (listed as {record.key})"
    return text


def record_json(record):
    spec = record.spec
    relative = record.relative
    return {
        "name": spec.name, "start": spec.start, "end": spec.end, "input_edge": record.edge, "output_edge": record.output_edge,
        "cells": list(spec.cells), "slew_ps": round(spec.slew * 1e12, 4),
        "sta_ps": None if record.sta is None else round(record.sta * 1e12, 4),
        "ngspice_ps": None if record.ngspice is None else round(record.ngspice * 1e12, 4),
        "relative": None if relative is None else round(relative, 6), "passed": record.passed, "listed_miss": record.missed,
    }


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def markdown(args, command, corner, records, failures, sta, runs, seconds, summary):
    out = [f"# Timed paths at {corner}", ""]
    out.append(f"This report was generated by `{output.portable(command)}`. It read the library `{args.lib}`, the gate netlist `{args.netlist}`,"
               f" the path list `{args.paths}` and the cell netlists in `{args.extracted}`. OpenSTA timed every path with `sta/paths.tcl`,"
               f" and ngspice simulated the whole netlist once per path, input 50% to output 50%. A path edge passes when OpenSTA lies within {BOUND:.0%} of ngspice.")
    out += ["", summary, "", "## Paths", ""]
    out.append("| path | input edge | output edge | start | end | cells | slew (ps) | OpenSTA (ps) | ngspice (ps) | relative | result |")
    out.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for record in records:
        spec = record.spec
        relative = record.relative
        out.append(f"| {spec.name} | {record.edge} | {record.output_edge or 'unknown'} | {spec.start} | {spec.end} | {' '.join(spec.cells or spec.instances)}"
                   f" | {spec.slew * 1e12:.2f} | {ps(record.sta)} | {ps(record.ngspice)} | {'none' if relative is None else f'{relative:+.2%}'}"
                   f" | {'pass' if record.passed else 'listed miss' if record.missed else 'FAIL'} |")
    out += ["", "## Failures", ""]
    lines = failures + [record_line(record) for record in records if not record.passed and not record.missed]
    out += [f"- {line}" for line in lines] if lines else ["No path failed."]
    out += ["", "## Listed misses", ""]
    listed = [record_line(record) for record in records if record.missed]
    out += [f"- {line}" for line in listed] if listed else ["No path edge is listed as a miss."]
    out += ["", "## OpenSTA stages", ""]
    out.append("| path | input edge | instance | cell | pin | edge | input slew (ps) | load (fF) | delay (ps) |")
    out.append("|---|---|---|---|---|---|---|---|---|")
    for record in records:
        section = sta.sections.get((record.spec.name, record.edge)) if sta else None
        for stage in section.stages if section else []:
            out.append(f"| {record.spec.name} | {record.edge} | {stage.instance} | {stage.cell} | {stage.pin} | {stage.edge}"
                       f" | {stage.slew * 1e12:.3f} | {stage.load * 1e15:.4f} | {stage.delay * 1e12:.3f} |")
    out += ["", "## Runs", ""]
    out.append("| run | seconds | deck or list | log | status |")
    out.append("|---|---|---|---|---|")
    if sta:
        out.append(f"| OpenSTA | {sta.seconds:.1f} | `sta/paths.tcl` | `{sta.log}` | {'ok' if not sta.problems else 'failed'} |")
    for name, run in runs:
        out.append(f"| ngspice {name} | {run.seconds:.1f} | `{run.deck}` | `{run.log}` | {run.failure or 'ok'} |")
    out += ["", f"The run took {seconds:.0f} s of wall time.", ""]
    write_atomic(args.out, "\n".join(out))


def check(args, cell_netlist):
    """The paths command; cell_netlist checks a cell's netlist against the manifest and reads it."""
    started = time.monotonic()
    command = "check/ugli-check " + " ".join(shlex.quote(item) for item in args.argv)
    failures = []
    records = []
    runs = []
    sta = None
    corner = "unknown corner"
    lib_loaded = False

    def fail(kind, message):
        line = f"FAIL {kind}: {message}"
        failures.append(line)
        print(line, flush=True)

    def finish():
        for record in records:
            print(record_line(record), flush=True)
        for line in failures:
            print(line, flush=True)
        passed = not failures and bool(records) and all(record.passed or record.missed for record in records)
        largest = worst(records)
        seconds = time.monotonic() - started
        summary = (f"paths at {corner}: {len(records)} path edges, {sum(1 for record in records if record.passed)} passed,"
                   f" {sum(1 for record in records if not record.passed and not record.missed)} failed,"
                   f" {sum(1 for record in records if record.missed)} listed misses, {len(failures)} other failures;"
                   f" worst relative error {'none' if largest is None else f'{largest.relative:+.2%} ({largest.spec.name} {largest.edge})'};"
                   f" {len(runs)} ngspice runs, {sum(run.seconds for _, run in runs):.0f} s of ngspice, {seconds:.0f} s wall; {'PASS' if passed else 'FAIL'}")
        markdown(args, command, corner, records, failures, sta, runs, seconds, summary)
        document = {"command": output.portable(command), "corner": corner if lib_loaded else None, "library": args.lib, "netlist": args.netlist,
                    "passed": passed, "paths": [record_json(record) for record in records]}
        write_atomic(args.json, json.dumps(document, indent=1) + "\n")
        print(summary, flush=True)
        return 0 if passed else 1

    if args.jobs < 1:
        fail("input", "--jobs must be at least 1")
        return finish()

    # read the library, corner and models
    print(f"read library {args.lib}", flush=True)
    try:
        lib = liberty.load(args.lib)
        corner = lib.corner.name
        lib_loaded = True
        if lib.thresholds is None:
            raise InputError(f"the library's thresholds cannot be used ({lib.threshold_problem})")
        if lib.manifest["view"] != "extracted":
            raise InputError(f"library was written from the {lib.manifest['view']} view, and the checker reads the extracted netlists")
        models = corners.model_library(lib.manifest["kit"])
        corners.check_section(models, lib.corner.section)
    except InputError as error:
        fail("input", str(error))
        return finish()
    print(f"corner {corner}: section {lib.corner.section}, VDD {lib.corner.vdd:g} V, {lib.corner.temperature:g} C, models {models}", flush=True)

    # read the path list and the netlist
    print(f"read path list {args.paths} and netlist {args.netlist}", flush=True)
    try:
        specs = read_list(args.paths)
        design = read_verilog(args.netlist)
        drivers(lib, design)
    except InputError as error:
        fail("input", str(error))
        return finish()
    for spec in specs:
        try:
            check_path(spec, lib, design)
        except InputError as error:
            spec.problems.append(str(error))
        for edge in EDGES:
            records.append(Record(spec, edge, spec.output_edges.get(edge)))
        if spec.problems:
            print(f"path {spec.name}: " + "; ".join(spec.problems), flush=True)
        else:
            print(f"path {spec.name}: {spec.start} to {spec.end} through {' '.join(spec.instances)} ({' '.join(spec.cells)}),"
                  f" {spec.capacitance * 1e15:.2f} fF on the path's nets", flush=True)
    for record in records:
        record.problems.extend(f"the list: {problem}" for problem in record.spec.problems)
    ready = [spec for spec in specs if not spec.problems]

    # check the cell netlists against the manifest, when a path is left to simulate
    nets = {}
    for name in sorted({library_cell(lib, design, instance).short for instance in design.instances.values()} if ready else []):
        try:
            nets[name] = cell_netlist(lib, name, args.extracted)
        except InputError as error:
            fail("input", str(error))
    work = Path(args.work) if args.work else Path(args.out).with_suffix("") / "run"

    # run OpenSTA, then ngspice once per path
    sta = run_sta(args.lib, design, ready, work / "sta") if ready else None
    for problem in sta.problems if sta else []:
        fail("sta", problem)
    figures = {}
    if ready and len(nets) == len({instance.cell for instance in design.instances.values()}):
        try:
            spice.tool()
        except SimulationError as error:
            fail("input", str(error))
        else:
            with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = {pool.submit(simulate, spec, lib, design, nets, models, work / spec.name): spec for spec in ready}
                for future in concurrent.futures.as_completed(futures):
                    spec = futures[future]
                    try:
                        run, found = future.result()
                    except (InputError, SimulationError) as error:
                        found = {edge: (None, str(error)) for edge in EDGES}
                        run = None
                    if run:
                        runs.append((spec.name, run))
                        print(f"ngspice {spec.name}: {run.seconds:.1f} s, log {run.log}", flush=True)
                    figures[spec.name] = found

    # compare
    for record in records:
        if record.spec.problems:
            continue
        judge_sta(record, sta)
        value, problem = figures.get(record.spec.name, {}).get(record.edge, (None, "ngspice was not run"))
        if problem:
            record.problems.append(f"ngspice: {problem}")
        record.ngspice = value

    # take the listed misses
    if args.pending:
        try:
            keys = listed_misses(args.pending)
        except InputError as error:
            fail("input", str(error))
            return finish()
        print(f"pending list {args.pending}: {len(keys)} path edges listed as misses", flush=True)
        for problem in judge_listing(records, keys):
            fail("pending", problem)
    return finish()
