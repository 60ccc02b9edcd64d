"""The passives of the top cell aaf, sorted into the places that the Verilog-A model gives them."""

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from aafmeas.gates import statements

CORE_PORTS = ("vdd", "vss", "ibias", "inp", "inn", "out", "x", "c1s", "c2s", "fast")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*\Z")

# mim capacitors by the nets of their plates
MIM_ROLES = {("x", "out"): "c1", ("y", "vss"): "c2", ("x", "c1s"): "c1b", ("y", "c2s"): "c2b"}

# plain capacitors by their nets, as parameters of the model
PLAIN_ROLES = {("x", "vss"): "cx_vss", ("x", "out"): "cx_out", ("x", "y"): "cxy", ("y", "vss"): "cy_vss",
               ("y", "out"): "cy_out", ("c1s", "vss"): "cs1_vss", ("c1s", "out"): "cs1_out",
               ("c2s", "vss"): "cs2_vss", ("c2s", "out"): "cs2_out", ("out", "vss"): "cout"}


def spice_number(text):
    """A SPICE value such as 3.2p, 0.58p, 60f or 13.4u, as a float."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass
class Filter:
    """Resistor chains as lists of parallel groups of (w, l, b), mim capacitors by role as lists of (w, l),
    and the plain capacitors by model parameter in farads."""
    r1: list = field(default_factory=list)
    r2: list = field(default_factory=list)
    mims: dict = field(default_factory=lambda: defaultdict(list))
    plain: dict = field(default_factory=lambda: defaultdict(float))

    def resistor_geometries(self):
        return sorted({geometry for group in self.r1 + self.r2 for geometry in group})

    def mim_geometries(self):
        return sorted({(role, geometry) for role, geometries in self.mims.items() for geometry in geometries})


def _parameters(words, where, names):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    return tuple(spice_number(values[name]) for name in names)


def read(path, cell="aaf"):
    """The passives of subcircuit cell in a SPICE file, with the nets named as the model names them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = statements(path.read_text())

    body, ports, inside = [], None, False
    for number, line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise ValueError(f"{path}:{number}: subcircuit {cell} is defined twice")
            ports, inside = words[2:], True
        elif words[0] == ".subckt" and inside:
            raise ValueError(f"{path}:{number}: .subckt {cell} has no .ends before this .subckt")
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside:
            body.append((number, words))
    if ports is None:
        raise ValueError(f"{path}: no .subckt {cell}")
    if inside:
        raise ValueError(f"{path}: .subckt {cell} has no .ends")
    if "in" not in ports:
        raise ValueError(f"{path}: subcircuit {cell} has no port in")

    elements = []
    for number, words in body:
        bare = [word for word in words[1:] if "=" not in word]
        if words[0].startswith("x"):
            if len(bare) < 2:
                raise ValueError(f"{path}:{number}: instance {words[0]} needs nodes and a subcircuit")
            elements.append((number, words, bare[-1], bare[:-1]))
        else:
            elements.append((number, words, None, bare))

    cores = [element for element in elements if element[2] == "aaf_core"]
    if len(cores) != 1:
        raise ValueError(f"{path}: subcircuit {cell} holds {len(cores)} instances of aaf_core, not one")
    number, _, _, nodes = cores[0]
    if len(nodes) != len(CORE_PORTS):
        raise ValueError(f"{path}:{number}: aaf_core takes {len(CORE_PORTS)} nodes, not {len(nodes)}")
    core = dict(zip(CORE_PORTS, nodes))
    if core["inn"] != core["out"]:
        raise ValueError(f"{path}:{number}: inn of aaf_core is not tied to out, so the core is no follower")

    names = {ports[ports.index("in")]: "in", core["x"]: "x", core["inp"]: "y", core["out"]: "out",
             core["vss"]: "vss", core["c1s"]: "c1s", core["c2s"]: "c2s"}
    if len(names) != 7:
        raise ValueError(f"{path}:{number}: two of in, x, inp, out, vss, c1s and c2s share a net")

    filter_ = Filter()
    segments = []
    for number, words, model, nodes in elements:
        where = f"{path}:{number}"
        if model == "aaf_core":
            continue
        if model == "rppd":
            if len(nodes) != 3:
                raise ValueError(f"{where}: rppd takes three nodes")
            if names.get(nodes[2]) != "vss":
                raise ValueError(f"{where}: rppd body on {nodes[2]}, not on vss")
            segments.append((where, nodes[0], nodes[1], _parameters(words, where, ("w", "l", "b"))))
        elif model == "cap_cmim":
            if len(nodes) != 2:
                raise ValueError(f"{where}: cap_cmim takes two nodes")
            pair = tuple(names.get(node, node) for node in nodes[:2])
            role = MIM_ROLES.get(pair) or MIM_ROLES.get(pair[::-1])
            if role is None:
                raise ValueError(f"{where}: a mim capacitor from {nodes[0]} to {nodes[1]} has no place in the model")
            filter_.mims[role].append(_parameters(words, where, ("w", "l")))
        elif model is None and words[0].startswith("c"):
            if len(nodes) != 3:
                raise ValueError(f"{where}: capacitor {words[0]} takes two nodes and a value")
            pair = tuple(names.get(node, node) for node in nodes[:2])
            role = PLAIN_ROLES.get(pair) or PLAIN_ROLES.get(pair[::-1])
            if role is None:
                raise ValueError(f"{where}: a capacitor from {nodes[0]} to {nodes[1]} has no place in the model")
            value = spice_number(nodes[2])
            if not value >= 0:
                raise ValueError(f"{where}: capacitance {nodes[2]} is negative")
            filter_.plain[role] += value
        else:
            raise ValueError(f"{where}: {words[0]} is neither rppd, cap_cmim nor a capacitor")

    groups = defaultdict(list)
    for where, a, b, geometry in segments:
        a, b = names.get(a, a), names.get(b, b)
        if a == b:
            raise ValueError(f"{where}: rppd with both ends on {a}")
        groups[frozenset((a, b))].append(geometry)
    filter_.r1, last = _chain(groups, "in", "x", None, set(names.values()), path)
    filter_.r2, _ = _chain(groups, "x", "y", last, set(names.values()), path)
    used = sum(len(group) for group in filter_.r1 + filter_.r2)
    if used != len(segments):
        raise ValueError(f"{path}: {len(segments) - used} rppd segments lie on neither r1 nor r2")
    for role in ("c1", "c2"):
        if not filter_.mims[role]:
            raise ValueError(f"{path}: no mim capacitor for {role}")
    return filter_


def _chain(groups, start, stop, before, ends, path):
    """Parallel groups along the one rppd path from start to stop, and the net before stop."""
    chain, node, previous = [], start, before
    while node != stop:
        ahead = [net for pair in groups if node in pair for net in pair if net != node and net != previous]
        if len(ahead) != 1:
            raise ValueError(f"{path}: the rppd from {start} to {stop} branches or ends at net {node}")
        if ahead[0] in ends and ahead[0] != stop:
            raise ValueError(f"{path}: the rppd from {start} to {stop} reaches {ahead[0]} on the way")
        chain.append(groups[frozenset((node, ahead[0]))])
        previous, node = node, ahead[0]
        if len(chain) > len(groups):
            raise ValueError(f"{path}: the rppd from {start} to {stop} runs in a loop")
    return chain, previous
