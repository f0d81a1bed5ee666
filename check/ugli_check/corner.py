# Corner and model library

import dataclasses
import os
import re
from pathlib import Path

from .errors import InputError

NAME = re.compile(r"^([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)$")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


def from_name(name):
    match = NAME.match(name)
    if not match:
        raise InputError(f"corner name {name!r} is not of the form tt_025C_1v80")
    process, negative, degrees, volts, fraction = match.groups()
    temperature = -float(degrees) if negative else float(degrees)
    vdd = float(f"{volts}.{fraction}")
    return Corner(name, process, vdd, temperature)


def agree(corner, voltage, temperature, what):
    if voltage is None or temperature is None:
        raise InputError(f"{what} gives no voltage or temperature")
    if abs(float(voltage) - corner.vdd) > 1e-6:
        raise InputError(f"{what} voltage {voltage} V disagrees with corner {corner.name} ({corner.vdd} V)")
    if abs(float(temperature) - corner.temperature) > 1e-6:
        raise InputError(f"{what} temperature {temperature} C disagrees with corner {corner.name} ({corner.temperature:g} C)")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    return Path(root)


def model_library(kit):
    path = pdk_root() / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise InputError(f"kit {kit}: no model library at {path}")
    return path


def sections(path):
    found = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            found.add(words[1].lower())
    return found


def check_section(path, section):
    if section not in sections(path):
        raise InputError(f"model library {path} has no section {section}")


def included_files(path, section):
    """Files that the section pulls in, in reading order, following nested includes."""
    text = path.read_text(errors="replace").splitlines()
    inside = False
    files = []
    for line in text:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = True
            continue
        if keyword == ".endl" and inside:
            break
        if inside and keyword == ".include" and len(words) >= 2:
            files.append((path.parent / words[1].strip("'\"")).resolve())
    if not inside:
        raise InputError(f"model library {path} has no section {section}")
    ordered = []
    pending = list(files)
    while pending:
        file = pending.pop(0)
        if file in ordered:
            continue
        if not file.is_file():
            raise InputError(f"model file {file} is missing")
        ordered.append(file)
        for line in file.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                pending.append((file.parent / words[1].strip("'\"")).resolve())
    return ordered


GATE_FLAG = re.compile(r"\b(igcmod|igbmod)\s*=\s*([^\s]+)", re.IGNORECASE)


def gate_current_modelled(path, section):
    """True when any card in the section sets igcmod or igbmod to a value other than 0."""
    for file in included_files(path, section):
        for flag, value in GATE_FLAG.findall(file.read_text(errors="replace")):
            try:
                if float(value) != 0:
                    return True
            except ValueError:
                return True
    return False
