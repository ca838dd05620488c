#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seq_spice.py   Writes the synthesised sequencer as a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys

SUBCKT  = "pf_seq_x"
BUFFER  = "sg13g2_buf_2"
INPUTS  = {"refg": "REFG", "pd": "PD"}
OUTPUTS = {"bias_en": "EN", "pre": "PRE", "clamp": "CLAMP", "rdy": "RDY"}
SUPPLY  = {"VDD": "VDDA", "VSS": "VSS"}


def cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def net_names(module):
    names = {}

    # Public names first, then the shortest
    ranked = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], len(item[0])))
    for name, net in ranked:
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if net["hide_name"]:
                names[bit] = f"n{bit}"
            elif len(net["bits"]) == 1:
                names[bit] = re.sub(r"\W", "_", name)
            else:
                names[bit] = re.sub(r"\W", "_", f"{name}_{index}")

    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if name in INPUTS:
                names[bit] = INPUTS[name]
            elif name in OUTPUTS:
                names[bit] = f"{name}_core"
    return names


def main():
    parser = argparse.ArgumentParser(prog="seq_spice.py")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="kit standard cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", default="pf_seq")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][args.top]
    ports = cell_ports(args.cells)
    names = net_names(module)

    if set(module["ports"]) != set(INPUTS) | set(OUTPUTS):
        sys.exit(f"seq_spice: ports {sorted(module['ports'])} do not match the subcircuit")

    lines = [
        "* " + "-" * 76,
        "* pf_seq_cells.spice   Synthesised sequencer on sg13g2 cells",
        "* " + "-" * 76,
        "",
        f".subckt {SUBCKT} REFG PD EN PRE CLAMP RDY VDDA VSS",
        "",
        "* Synthesised logic",
    ]

    # Logic cells
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"seq_spice: {kind} is not a kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1:
                sys.exit(f"seq_spice: pin {pin} of {kind} is not connected")
            if isinstance(bits[0], str):
                sys.exit(f"seq_spice: constant on pin {pin} of {kind}, map it to a tie cell")
            nodes.append(names[bits[0]])
        lines.append(f"X{index} {' '.join(nodes)} {kind}")

    # Output drivers
    lines += ["", "* Output drivers"]
    for name, pin in OUTPUTS.items():
        bit = module["ports"][name]["bits"][0]
        source = names[bit] if not isinstance(bit, str) else None
        if source is None:
            sys.exit(f"seq_spice: output {name} is a constant")
        order = {"X": pin, "A": source} | SUPPLY
        lines.append(f"Xdrive_{pin.lower()} {' '.join(order[port] for port in ports[BUFFER])} {BUFFER}")

    lines += ["", f".ends {SUBCKT}", ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()
