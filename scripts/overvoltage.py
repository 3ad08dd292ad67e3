#!/usr/bin/env python3
"""Count sg13_hv devices past the kit models' voltage maxima over a transient of the whole circuit."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from cal_measure import fail

MOS = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}

# maxima carried by the kit's hv MOS model cards
TERMINAL_MAX = 3.0
JUNCTION_MAX = 1.6


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlist(texts):
    """Subcircuits as name -> (ports, instance lines), and the top level's instance lines."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    fail(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                (current[2] if current else top).append(words)
    if current is not None:
        fail(f"no .ends for .subckt {current[0]}")
    return subckts, top


def flatten(subckts, top):
    """Every hv MOS as (path, model, [d, g, s, b]) with its nodes named as ngspice saves them."""
    devices = []

    def walk(lines, prefix, mapping):
        for words in lines:
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            name = prefix + words[0]
            resolved = [node_name(node, prefix, mapping) for node in nodes]
            if model in MOS:
                if len(resolved) != 4:
                    fail(f"{name}: {len(resolved)} nodes on an {model}")
                devices.append((name, model, resolved))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(resolved):
                    fail(f"{name}: {len(resolved)} nodes on {model}, which has {len(ports)} ports")
                walk(body, name + ".", dict(zip(ports, resolved)))

    walk(top, "", {})
    return devices


def node_name(node, prefix, mapping):
    if node in mapping:
        return mapping[node]
    if node in ("0", "gnd"):
        return "0"
    return prefix + node


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file as name -> array."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        fail(f"can't read {path}: {error}")
    head, found, body = text.partition("\nValues:\n")
    if not found:
        fail(f"{path} is no ASCII raw file")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    variables = head.partition("\nVariables:\n")[2]
    if not count or not points or not variables:
        fail(f"{path} has no variable list")
    names = []
    for line in variables.splitlines():
        fields = line.split()
        if len(fields) >= 2:
            names.append(fields[1].lower())
    if len(names) != int(count.group(1)):
        fail(f"{path} lists {len(names)} variables, its header says {count.group(1)}")
    try:
        values = np.array([float(value) for value in body.replace(",", " ").split()], dtype=float)
    except ValueError:
        fail(f"{path} holds a value that is not a number")
    width = len(names) + 1
    if values.size != width * int(points.group(1)):
        fail(f"{path} holds {values.size} values, not {width} for each of {points.group(1)} points")
    table = values.reshape(-1, width)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match.group(1) if match else name] = table[:, index]
    return vectors


def stresses(devices, vectors):
    """Per device, the highest terminal and junction voltages over the run."""
    length = len(next(iter(vectors.values())))
    zero = np.zeros(length)
    rows = []
    for name, model, nodes in devices:
        try:
            drain, gate, source, body = (zero if node == "0" else vectors[node] for node in nodes)
        except KeyError as error:
            fail(f"{name}: node {error} is not in the raw file")
        sign = MOS[model]
        terminal = {
            "vgs": np.abs(gate - source).max(),
            "vgd": np.abs(gate - drain).max(),
            "vgb": np.abs(gate - body).max(),
            "vds": np.abs(drain - source).max(),
        }
        junction = {
            "vdb": (sign * (drain - body)).max(),
            "vsb": (sign * (source - body)).max(),
        }
        rows.append((name, terminal, junction))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder with run.sp, cells.spice and stress.raw")
    args = parser.parse_args(argv)

    texts = []
    for part in ("cells.spice", "run.sp"):
        try:
            texts.append((args.run / part).read_text())
        except OSError as error:
            fail(f"can't read {args.run / part}: {error}")
    devices = flatten(*read_netlist(texts))
    if not devices:
        fail("no sg13_hv device in the netlist")
    rows = stresses(devices, read_ascii_raw(args.run / "stress.raw"))

    over_terminal = [row for row in rows if max(row[1].values()) > TERMINAL_MAX]
    over_junction = [row for row in rows if max(row[2].values()) > JUNCTION_MAX]
    print(f"hv_devices = {len(rows)}")
    print(f"over_terminal_max = {len(over_terminal)}")
    print(f"over_junction_max = {len(over_junction)}")
    for key in ("vgs", "vgd", "vgb", "vds"):
        name, terminal, _ = max(rows, key=lambda row: row[1][key])
        print(f"worst_{key} = {terminal[key]:.4f}")
        print(f"# worst {key} at {name}", file=sys.stderr)
    for key in ("vdb", "vsb"):
        name, _, junction = max(rows, key=lambda row: row[2][key])
        print(f"worst_{key} = {junction[key]:.4f}")
        print(f"# worst {key} at {name}", file=sys.stderr)


if __name__ == "__main__":
    main()
