"""Largest gate-source, gate-drain and drain-source voltage of every MOSFET in a run."""

import os
import re

import numpy as np

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")


class StressError(ValueError):
    pass


def read_lines(path, seen=None):
    """Lines of a deck with continuations joined and project includes followed."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.rstrip("\n")
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    joined = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            target = fields[1].strip("\"'")
            if not os.path.isabs(target) and not os.path.exists(target):
                target = os.path.join(os.path.dirname(path), target)
            if os.path.exists(target) and "libs.ref" not in target and "libs.tech" not in target:
                joined.extend(read_lines(target, seen))
                continue
        joined.append(line)
    return joined


def parse(lines):
    """Subcircuits by name (ports, body) and the top-level instance lines."""
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        lower = text.lower()
        if lower.startswith(".control"):
            in_control = True
        if in_control:
            if lower.startswith(".endc"):
                in_control = False
            continue
        fields = lower.split()
        if fields[0] == ".subckt":
            ports = [f for f in fields[2:] if "=" not in f]
            current = (fields[1], ports, [])
            subckts[fields[1]] = current
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current[2].append(fields)
        else:
            top.append(fields)
    return subckts, top


def instance(fields):
    """Nodes and subcircuit name of an X line."""
    words = [f for f in fields[1:] if "=" not in f]
    if len(words) < 2:
        raise StressError(f"instance {fields[0]} has no subcircuit")
    return words[:-1], words[-1]


def mosfets(lines):
    """(path, drain, gate, source) of every kit MOSFET, with ngspice's flat node names."""
    subckts, top = parse(lines)
    found = []

    def walk(body, prefix, nodes_of):
        for fields in body:
            if not fields[0].startswith("x"):
                continue
            nodes, name = instance(fields)
            mapped = [nodes_of(node) for node in nodes]
            path = prefix + fields[0]
            if MOSFET_MODEL.match(name):
                if len(mapped) != 4:
                    raise StressError(f"{path}: a MOSFET needs four nodes")
                found.append((path, mapped[0], mapped[1], mapped[2]))
            elif name in subckts:
                _, ports, inner = subckts[name]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nodes for {len(ports)} ports of {name}")
                table = dict(zip(ports, mapped))
                walk(inner, path + ".", lambda node, t=table, p=path: t.get(node, node if node == "0" else f"{p}.{node}"))
            elif name.startswith("sky130_fd_pr__"):
                continue
            else:
                raise StressError(f"{path}: subcircuit {name} is not defined")

    walk(top, "", lambda node: node)
    if not found:
        raise StressError("no MOSFET found")
    return found


def scan(devices, voltage):
    """Worst (volts, device path, pair) over every device; `voltage(node)` gives an array."""
    return ranking(devices, voltage, 1)[0]


def ranking(devices, voltage, count):
    """The `count` worst devices as (volts, device path, pair), worst first."""
    cache = {}

    def wave(node):
        if node in ("0", "gnd"):
            return 0.0
        if node not in cache:
            cache[node] = np.asarray(voltage(node), dtype=float)
            if not np.all(np.isfinite(cache[node])):
                raise StressError(f"node {node} holds a value that is not finite")
        return cache[node]

    found = []
    for path, drain, gate, source in devices:
        d, g, s = wave(drain), wave(gate), wave(source)
        worst = (-1.0, path, None)
        for pair, difference in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            value = float(np.max(np.abs(difference)))
            if value > worst[0]:
                worst = (value, path, pair)
        found.append(worst)
    found.sort(key=lambda item: -item[0])
    return found[:count]


def read_raw(path):
    """Names and a (points, variables) array of an ngspice binary transient raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise StressError(f"{path}: header unreadable")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise StressError(f"{path}: {values.size} values for {points} points of {count} variables")
    return names, values.reshape(points, count)


def raw_voltages(path):
    names, table = read_raw(path)
    column = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        column[name] = index

    def voltage(node):
        if node not in column:
            raise StressError(f"node {node} was not saved")
        return table[:, column[node]]

    return voltage
