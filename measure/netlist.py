import os
import re
from dataclasses import dataclass


MOS = re.compile(r"sky130_fd_pr__\w*[np]fet\w*$")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    block: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list


def _logical_lines(path):
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: netlist not found")
    lines = []
    with open(path, encoding="latin-1") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            for marker in (" ;", "\t;", " $ ", "\t$ "):
                if marker in line:
                    line = line[:line.index(marker)]
            if stripped.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation line before any statement")
                lines[-1] += " " + line.strip()[1:]
            else:
                lines.append(line.strip())
    return lines


def _words(line):
    # drop {expressions} and 'expressions' so that spaces inside them do not split fields
    line = re.sub(r"\{[^}]*\}", "{}", line)
    line = re.sub(r"'[^']*'", "''", line)
    line = re.sub(r"\s*=\s*", "=", line)
    return line.lower().split()


def parse_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in _logical_lines(path):
            words = _words(line)
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = Subcircuit(words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subcircuits[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(words)
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current.name} is never closed")
    return subcircuits


def _instance(words):
    fields = [word for word in words[1:] if "=" not in word and word != "params:"]
    if not fields:
        raise NetlistError(f"instance {words[0]} names no subcircuit")
    return fields[:-1], fields[-1]


def is_mos(model):
    return bool(MOS.match(model))


def flatten(subcircuits, top, instance, nets, models, blocks=None):
    """Devices of the given models below one instance of top, named as
    ngspice names nodes. nets lists the parent's nets on top's ports, and
    blocks, if given, keeps only the devices below those subcircuits.
    models None takes every MOS device: each kit fet instance and each m line."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    devices = []
    _walk(subcircuits, top, instance, list(nets), models, blocks, None, devices)
    return devices


def _walk(subcircuits, name, path, nets, models, blocks, block, devices):
    definition = subcircuits[name]
    if len(nets) != len(definition.ports):
        raise NetlistError(f"{path} connects {len(nets)} nets to {name}, which has "
                           f"{len(definition.ports)} ports")
    mapping = dict(zip(definition.ports, nets))

    def node(local):
        if local in ("0", "gnd"):
            return "0"
        return mapping.get(local, f"{path}.{local}")

    def chosen(model):
        return is_mos(model) if models is None else model in models

    for words in definition.lines:
        if words[0].startswith("m"):
            if len(words) < 6:
                raise NetlistError(f"{path}.{words[0]}: a MOS line needs four nodes and a model")
            if models is None or words[5] in models:
                if blocks is None or block is not None:
                    d, g, s, b = (node(c) for c in words[1:5])
                    devices.append(Device(f"{path}.{words[0]}", words[5], d, g, s, b, block or name))
            continue
        if not words[0].startswith("x"):
            continue
        connections, target = _instance(words)
        inner_block = block
        if block is None and (blocks is None or target in blocks):
            inner_block = target if blocks is not None else name
        if chosen(target):
            if blocks is not None and block is None:
                continue
            if len(connections) != 4:
                raise NetlistError(f"{path}.{words[0]}: {target} needs four nodes")
            d, g, s, b = (node(c) for c in connections)
            devices.append(Device(f"{path}.{words[0]}", target, d, g, s, b, block or name))
        elif blocks is not None and target in blocks and target not in subcircuits:
            raise NetlistError(f"{path}.{words[0]}: subcircuit {target} is not defined")
        elif target in subcircuits:
            child_nets = [node(c) for c in connections]
            _walk(subcircuits, target, f"{path}.{words[0]}", child_nets, models, blocks,
                  inner_block, devices)
