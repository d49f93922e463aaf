# ----------------------------------------------------------------------------
# netlist.py    Gate netlist from Yosys JSON to kit-cell SPICE
# ----------------------------------------------------------------------------
"""Write a synthesised Yosys JSON netlist as a SPICE subcircuit of kit cells."""

import argparse
import json
import re
import sys


def read_cell_ports(spice_path):
    """Port order of every .subckt in a cell library's SPICE file."""
    ports = {}
    current = None
    with open(spice_path) as handle:
        for line in handle:
            if line.startswith("+") and current is not None:
                ports[current].extend(line[1:].split())
                continue
            current = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise ValueError(f"no .subckt found in {spice_path}")
    return ports


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def bit_names(module, ports):
    """One SPICE node name per netlist bit, public names first."""
    names = {}
    for port_name, port in ports.items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            suffix = str(index) if len(bits) > 1 else ""
            names[bit] = spice_name(port_name) + suffix
    entries = sorted(module["netnames"].items(),
                     key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net_name, net in entries:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(bits) > 1 else ""
                names[bit] = "n_" + spice_name(net_name) + suffix
    return names


def convert(netlist, cell_ports, top, order=None, supply="vdd", ground="vss"):
    module = netlist["modules"][top]
    ports = module["ports"]
    if order:
        if sorted(order) != sorted(ports):
            raise ValueError(f"port order {order} does not match ports {sorted(ports)}")
        ports = {name: ports[name] for name in order}
    names = bit_names(module, ports)
    constants = {"0": ground, "1": supply}

    def node(bit):
        if isinstance(bit, str):
            if bit not in constants:
                raise ValueError(f"undriven constant bit {bit!r}")
            return constants[bit]
        return names[bit]

    port_nodes = []
    for port_name, port in ports.items():
        port_nodes.extend(node(bit) for bit in port["bits"])

    lines = [f".subckt {top} {' '.join(port_nodes)} {supply} {ground}"]
    pins_on = {}
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {kind} has no SPICE subcircuit")
        nodes = []
        for pin in cell_ports[kind]:
            if pin.upper() == "VDD":
                nodes.append(supply)
            elif pin.upper() == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{cell_name}.{pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            else:
                raise ValueError(f"{cell_name} ({kind}) leaves pin {pin} open")
        for name in nodes:
            pins_on[name] = pins_on.get(name, 0) + 1
        lines.append(f"xg{number} {' '.join(nodes)} {kind}")

    # Estimated wire loads: 1 fF a net and 0.5 fF a pin, until the block is routed.
    lines.append("* estimated wire loads")
    for name in sorted(pins_on):
        if name in (supply, ground):
            continue
        lines.append(f"cw_{name} {name} {ground} {1 + 0.5 * pins_on[name]:g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("cells", help="the cell library's SPICE file")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", help="port order, names separated by spaces")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    with open(args.json) as handle:
        netlist = json.load(handle)
    order = args.ports.split() if args.ports else None
    text = convert(netlist, read_cell_ports(args.cells), args.top, order)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} gate netlist, written by bertemp/netlist.py from {args.json}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
