"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")


def read_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def net_names(module):
    names = {}
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(info["bits"]) == 1 else f"{name}[{index}]"
            names.setdefault(bit, re.sub(r"[\[\]$\\.:]", "_", label).strip("_"))
    return names


def port_list(module):
    ports = []
    for name, info in module["ports"].items():
        width = len(info["bits"])
        ports += [name] if width == 1 else [f"{name}_{index}" for index in range(width)]
    return ports


def to_spice(design, top, orders):
    module = design["modules"][top]
    names = net_names(module)
    for name, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            names[bit] = name if len(info["bits"]) == 1 else f"{name}_{index}"

    lines = [f"* {top}: written by wasvco.cellnet from the Yosys netlist, do not edit",
             f".subckt {top} {' '.join(port_list(module))} {' '.join(SUPPLY_PINS)}"]
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {cell_name}: {kind} is not in the kit's SPICE")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
                continue
            if pin not in cell["connections"]:
                raise ValueError(f"cell {cell_name}: pin {pin} of {kind} is unconnected")
            (bit,) = cell["connections"][pin]
            if bit in ("0", "1"):
                raise ValueError(f"cell {cell_name}: pin {pin} is tied to a constant")
            nodes.append(names[bit])
        # flip-flops are named after their Q net, so that benches can set their state by .ic
        label = f"xff_{nodes[0]}" if kind.startswith("sg13g2_df") else f"xu{number}"
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    with open(args.json) as handle:
        design = json.load(handle)
    text = to_spice(design, args.top, read_pin_orders(args.cells))
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
