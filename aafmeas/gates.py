"""Largest gate-oxide voltage of the kit MOS inside one block of the filter, from hand-written SPICE."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from aafmeas import waves

KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")


def statements(text, title=False):
    """Logical lines as [(line number, lower-case text)], with comments dropped and continuations joined."""
    result = []
    for number, raw in enumerate(text.split("\n"), start=1):
        if title and number == 1:
            continue
        line = raw.strip()
        if line.startswith("*"):
            continue
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip().lower()
        if not line:
            continue
        if line.startswith("+"):
            if not result:
                raise ValueError(f"line {number}: a continuation with no line to continue")
            result[-1] = (result[-1][0], result[-1][1] + " " + line[1:])
        else:
            result.append((number, line))

    # expressions may hold spaces, and key = value may be spaced out
    cleaned = []
    for number, line in result:
        line = re.sub(r"\{[^}]*\}|'[^']*'", "{}", line)
        cleaned.append((number, re.sub(r"\s*=\s*", "=", line)))
    return cleaned


def nodes_of(words):
    """Words of an element line that are neither its name nor parameters."""
    return [word for word in words[1:] if "=" not in word and word != "params:"]


def read_cells(folder):
    """Subcircuits of every cells/*.spice as {name: (ports, [(instance, nodes, model)])}, and the .global nets."""
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise ValueError(f"{folder}: no .spice files")
    subckts, global_nets = {}, set()
    for path in files:
        current = None
        for number, line in statements(path.read_text()):
            words = line.split()
            where = f"{path}:{number}"
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"{where}: .subckt inside .subckt {current}")
                if len(words) < 2:
                    raise ValueError(f"{where}: .subckt without a name")
                current = words[1]
                if current in subckts:
                    raise ValueError(f"{where}: subcircuit {current} is defined twice")
                subckts[current] = (nodes_of(words[1:]), [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f"{where}: .ends without .subckt")
                current = None
            elif words[0] == ".global":
                global_nets.update(words[1:])
            elif current is not None and words[0].startswith("x"):
                nodes = nodes_of(words)
                if len(nodes) < 2:
                    raise ValueError(f"{where}: instance {words[0]} needs nodes and a subcircuit")
                subckts[current][1].append((words[0], nodes[:-1], nodes[-1]))
        if current is not None:
            raise ValueError(f"{path}: .subckt {current} has no .ends")
    return subckts, global_nets


def read_instance(bench, instance):
    """Nodes and subcircuit of the bench's own instance line, outside .control and .subckt."""
    bench = Path(bench)
    if not bench.is_file():
        raise ValueError(f"{bench}: no such file")
    found, control, depth, global_nets = [], False, 0, set()
    for number, line in statements(bench.read_text(), title=True):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif words[0] == ".global":
            global_nets.update(words[1:])
        elif depth == 0 and words[0] == instance.lower():
            found.append(nodes_of(words))
    if len(found) != 1:
        raise ValueError(f"{bench}: {len(found)} instance lines of {instance}, not one")
    nodes = found[0]
    if len(nodes) < 2:
        raise ValueError(f"{bench}: instance {instance} needs nodes and a subcircuit")
    return nodes[:-1], nodes[-1], global_nets


def devices(subckts, global_nets, instance, nets, model, flat=""):
    """Every kit MOS below the instance as [(path, model, [d, g, s, b] nets)], and every instance path.

    Below the instance path flat, inner nets are named as in an extracted netlist (x1.n becomes x1_n).
    """
    found, paths = [], set()

    def walk(path, name, nets, parents):
        if name in parents:
            raise ValueError(f"{path}: subcircuit {name} instantiates itself")
        ports, instances = subckts[name]
        if len(nets) != len(ports):
            raise ValueError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {name}")
        paths.add(path)
        mapping = dict(zip(ports, nets))

        def resolve(net):
            if net in GROUND:
                return "0"
            if net in mapping:
                return mapping[net]
            if net in global_nets:
                return net
            local = f"{path}.{net}"
            if flat and local.startswith(flat + "."):
                return flat + "." + local[len(flat) + 1:].replace(".", "_")
            return local

        for child, nodes, kind in instances:
            child_path = f"{path}.{child}"
            if kind in KIT_MOS:
                if len(nodes) != 4:
                    raise ValueError(f"{child_path}: {kind} needs 4 nodes, not {len(nodes)}")
                found.append((child_path, kind, [resolve(node) for node in nodes]))
            elif kind in subckts:
                walk(child_path, kind, [resolve(node) for node in nodes], parents + [name])

    if model not in subckts:
        raise ValueError(f"subcircuit {model} of {instance} is not defined in the cells")
    top_nets = ["0" if net in GROUND else net for net in nets]
    walk(instance.lower(), model, top_nets, [])
    return found, paths


def block_devices(args):
    nets, model, bench_globals = read_instance(args.bench, args.instance)
    subckts, global_nets = read_cells(args.cells)
    flat = ".".join(part for part in [args.instance.lower(), args.flat.lower()] if part) if args.flat else ""
    if flat:
        _, flat_paths = devices(subckts, global_nets | bench_globals, args.instance, nets, model)
        if flat not in flat_paths:
            raise ValueError(f"no instance {flat} in the hierarchy")
    found, paths = devices(subckts, global_nets | bench_globals, args.instance, nets, model, flat)
    block = ".".join(part for part in [args.instance.lower(), args.block.lower()] if part)
    if block not in paths:
        raise ValueError(f"no instance {block} in the hierarchy")
    inside = [device for device in found if device[0].startswith(block + ".")]
    if not inside:
        raise ValueError(f"no {' or '.join(KIT_MOS)} at or below {block}")
    return inside


def gate_max(inside, data):
    """Largest |Vg - Vx| over time, devices and the other three terminals, with where it occurs."""
    time = waves.time(data)
    worst = (-1.0, None)
    for path, _, (drain, gate, source, bulk) in inside:
        levels = {net: np.zeros_like(time) if net == "0" else waves.voltage(data, net)
                  for net in (drain, gate, source, bulk)}
        for label, other in (("drain", drain), ("source", source), ("bulk", bulk)):
            stress = np.abs(levels[gate] - levels[other])
            index = int(np.argmax(stress))
            if stress[index] > worst[0]:
                worst = (float(stress[index]), f"{path} gate to {label} at {time[index]:.6g} s")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=Path, required=True)
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--block", default="", help="instance path below the instance, such as xcore.xrange")
    parser.add_argument("--flat", default="", help="instance path of an extracted cell, such as xcore")
    output = parser.add_mutually_exclusive_group(required=True)
    output.add_argument("--nets", action="store_true", help="print the vectors that the deck must write")
    output.add_argument("--data", type=Path, help="wrdata file of the run")
    args = parser.parse_args(argv)

    try:
        inside = block_devices(args)
        if args.nets:
            nets = sorted({net for _, _, terminals in inside for net in terminals} - {"0"})
            print(" ".join(f"v({net})" for net in nets))
            return 0
        value, where = gate_max(inside, waves.read(args.data))
    except (OSError, ValueError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    print(f"gates: largest at {where}", file=sys.stderr)
    print(f"gate_max_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
