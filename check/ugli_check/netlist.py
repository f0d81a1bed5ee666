# Extracted cell netlists

import dataclasses
import hashlib
from pathlib import Path

from .errors import InputError


@dataclasses.dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict


@dataclasses.dataclass
class Netlist:
    path: Path
    subckt: str
    ports: list
    nodes: set
    transistors: list


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def value(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * suffixes[suffix]
            except ValueError:
                break
    return float(lowered)


def read(path, subckt):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"netlist {path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    nodes = set()
    transistors = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) >= 2 and words[1] == subckt:
                ports = [word for word in words[2:] if "=" not in word]
                nodes.update(ports)
                inside = True
            continue
        if keyword == ".ends":
            if inside:
                break
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5:
                raise InputError(f"{path}: instance {words[0]} is not a four-terminal device")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    try:
                        parameters[key.lower()] = value(text)
                    except ValueError:
                        raise InputError(f"{path}: instance {words[0]} has a garbled {key}") from None
            drain, gate, source, bulk, model = positional
            transistors.append(Transistor(words[0], drain, gate, source, bulk, model, parameters))
            nodes.update((drain, gate, source, bulk))
        elif keyword.startswith(("c", "r")):
            nodes.update(words[1:3])
        else:
            raise InputError(f"{path}: unexpected line {line.strip()!r}")
    if ports is None:
        raise InputError(f"{path}: no subckt {subckt}")
    if not transistors:
        raise InputError(f"{path}: subckt {subckt} holds no transistors")
    return Netlist(path, subckt, ports, nodes, transistors)
