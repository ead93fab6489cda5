"""Highest voltage across any two terminals of each MOS device, from an ngspice raw file."""

import argparse
import itertools
import os
import re
import sys

import numpy as np

CLASSES = {"hv": re.compile(r"^sg13_hv_[np]mos$"), "lv": re.compile(r"^sg13_lv_[np]mos$")}


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[$;]", " " + raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(fields):
    """Nodes and cell name of an X line, parameters dropped."""
    words = [word for word in fields[1:] if "=" not in word]
    return words[:-1], words[-1]


def parse(text):
    """Subcircuits as {name: (ports, [(instance, nodes, cell)])}, and the top-level X lines."""
    subckts, top, current = {}, [], None
    for line in logical_lines(text):
        fields = re.sub(r"\s*=\s*", "=", line).split()
        if fields[0] == ".subckt":
            ports = [word for word in fields[2:] if "=" not in word]
            current = subckts.setdefault(fields[1], (ports, []))
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("x"):
            nodes, cell = instance(fields)
            (current[1] if current else top).append((fields[0], nodes, cell))
    return subckts, top


def devices(subckts, top):
    """Every kit MOS reached from the top level, as (path, class, four net names)."""
    found = []

    def walk(items, prefix, mapping):
        for name, nodes, cell in items:
            nets = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            kind = next((key for key, pattern in CLASSES.items() if pattern.match(cell)), None)
            if kind:
                found.append((prefix + name, kind, nets))
            elif cell in subckts:
                ports, children = subckts[cell]
                if len(ports) != len(nets):
                    raise ValueError(f"{prefix}{name}: {len(nets)} nodes for {cell} with {len(ports)} ports")
                walk(children, f"{prefix}{name}.", dict(zip(ports, nets)))

    walk(top, "", {})
    return found


def read_raw(path):
    """Vectors of a binary ngspice raw file with real data."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = blob[:marker].decode()
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
    if "complex" in re.search(r"Flags:\s*(.*)", header).group(1):
        raise ValueError(f"{path}: complex data")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("\nVariables:")[1], flags=re.MULTILINE)
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names for {count} variables")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values for {count} x {points}")
    data = data.reshape(points, count)
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def worst(found, vectors):
    """Highest terminal-to-terminal voltage and its device, for each class."""
    result = {}
    for path, kind, nets in found:
        waves = []
        for net in nets:
            if net == "0":
                waves.append(0.0)
            elif f"v({net})" in vectors:
                waves.append(vectors[f"v({net})"])
            else:
                raise ValueError(f"{path}: net {net} was not saved")
        peak = max(float(np.max(np.abs(np.asarray(a) - np.asarray(b)))) for a, b in itertools.combinations(waves, 2))
        if kind not in result or peak > result[kind][0]:
            result[kind] = (peak, path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR where that is set")
    parser.add_argument("--netlists", nargs="+", default=["run.sp", "cells.spice"])
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")

    text = "".join(open(os.path.join(folder, name)).read() + "\n" for name in args.netlists)
    found = devices(*parse(text))
    if not found:
        raise SystemExit("no kit MOS device in the netlist")
    result = worst(found, read_raw(os.path.join(folder, args.raw)))
    for kind in CLASSES:
        if kind not in result:
            raise SystemExit(f"no {kind} device in the netlist")
        peak, path = result[kind]
        print(f"{kind}_max_v = {peak:.4f}")
        print(f"worst {kind} device: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
