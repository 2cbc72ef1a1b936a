"""Write a synthesised netlist as a SPICE subcircuit of the kit's standard cells.

Pins are connected by name to the kit's SPICE subcircuits, and every net gets the wire capacitance of the
kit's Liberty wire-load model, chosen by the block's cell area as the Liberty's wire_load_selection does.
"""

import argparse
import json
import re
import sys


class NetlistError(Exception):
    pass


def subckt_ports(spice_text):
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text, re.M | re.I):
        ports[match.group(1)] = match.group(2).split()
    return ports


def liberty_group(text, keyword, name):
    start = text.find(f'{keyword} ("{name}")')
    if start < 0:
        start = text.find(f"{keyword} ({name})")
    if start < 0:
        raise NetlistError(f"Liberty has no {keyword} {name}")
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise NetlistError(f"Liberty {keyword} {name} is not closed")


def cell_area(liberty_text, cell):
    group = liberty_group(liberty_text, "cell", cell)
    match = re.search(r"\barea\s*:\s*([\d.eE+-]+)", group)
    if not match:
        raise NetlistError(f"Liberty cell {cell} has no area")
    return float(match.group(1))


class WireLoad:
    def __init__(self, liberty_text, area):
        selection_name = re.search(r'default_wire_load_selection\s*:\s*"?([^";]+)"?\s*;', liberty_text)
        if not selection_name:
            raise NetlistError("Liberty has no default_wire_load_selection")
        selection = liberty_group(liberty_text, "wire_load_selection", selection_name.group(1))
        self.name = None
        for low, high, name in re.findall(r"wire_load_from_area\s*\(\s*([\d.eE+-]+)\s*,\s*([\d.eE+-]+)\s*,\s*"
                                          r'"?([^",)\s]+)"?\s*\)', selection):
            if float(low) <= area < float(high):
                self.name = name
        if self.name is None:
            raise NetlistError(f"no wire-load model covers {area:.0f} um2")
        table = liberty_group(liberty_text, "wire_load", self.name)
        self.capacitance = float(re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", table).group(1))
        self.slope = float(re.search(r"\bslope\s*:\s*([\d.eE+-]+)", table).group(1))
        self.points = sorted((int(f), float(length)) for f, length in
                             re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.eE+-]+)\s*\)", table))
        if not self.points:
            raise NetlistError(f"wire-load model {self.name} has no fanout_length")

    def length_um(self, fanout):
        points = self.points
        if fanout <= points[0][0]:
            return points[0][1] * fanout / points[0][0]
        for (f0, l0), (f1, l1) in zip(points, points[1:]):
            if fanout <= f1:
                return l0 + (l1 - l0) * (fanout - f0) / (f1 - f0)
        last_fanout, last_length = points[-1]
        return last_length + self.slope * (fanout - last_fanout)

    def capacitance_ff(self, fanout):
        # Liberty capacitance is in pF per unit length
        return 1e3 * self.capacitance * self.length_um(fanout)


def port_bit_names(ports):
    names = {}
    order = []
    for port, info in ports.items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            order.append(name)
            if isinstance(bit, str):
                raise NetlistError(f"port bit {name} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"port bits {names[bit]} and {name} are one net")
            names[bit] = name
    return names, order


def inner_names(netnames, taken):
    # registers and named wires keep their RTL names, so a probe can find them
    names = {}
    # names of the top level first, then those inside flattened instances
    for name, info in sorted(netnames.items(), key=lambda item: (item[0].count("."), item[0])):
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = re.sub(r"[^A-Za-z0-9]+", "_", name if len(bits) == 1 else f"{name}{index}").strip("_")
            if label and label not in taken:
                names[bit] = label
                taken.add(label)
    return names


def write_subckt(netlist, module_name, subckt_name, kit_ports, liberty_text, supply, ground):
    module = netlist["modules"].get(module_name)
    if module is None:
        raise NetlistError(f"no module {module_name} in the netlist")
    names, order = port_bit_names(module["ports"])

    internal = inner_names(module.get("netnames", {}), set(names.values()) | {supply, ground})

    def net(bit):
        if bit == "0":
            return ground
        if bit == "1":
            return supply
        if isinstance(bit, str):
            raise NetlistError(f"undriven or unknown bit {bit}")
        return names.get(bit, internal.get(bit, f"n{bit}"))

    lines = []
    fanout = {}
    area = 0.0
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_ports:
            raise NetlistError(f"cell {kind} of {instance} is not in the kit's SPICE")
        area += cell_area(liberty_text, kind)
        pins = []
        for pin in kit_ports[kind]:
            if pin == "VDD":
                pins.append(supply)
                continue
            if pin == "VSS":
                pins.append(ground)
                continue
            if pin not in cell["connections"]:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {instance} has {len(bits)} bits")
            name = net(bits[0])
            pins.append(name)
            if cell["port_directions"][pin] == "input" and name not in (supply, ground):
                fanout[name] = fanout.get(name, 0) + 1
        lines.append(f"xg{index} {' '.join(pins)} {kind}")

    for port, info in module["ports"].items():
        if info["direction"] == "output":
            for bit in info["bits"]:
                fanout[net(bit)] = fanout.get(net(bit), 0) + 1

    wire = WireLoad(liberty_text, area)
    out = [f"* {len(module['cells'])} kit cells, {area:.0f} um2; wire loads from the Liberty's {wire.name} model",
           f".subckt {subckt_name} {' '.join(order)} {supply} {ground}"]
    out += lines
    for name in sorted(fanout):
        out.append(f"xw_{name} {name} {ground} cparasitic c={wire.capacitance_ff(fanout[name]):.2f}f")
    out.append(f".ends {subckt_name}")
    return "\n".join(out) + "\n", area, wire.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice_out")
    parser.add_argument("--module", default="dowtap_seq")
    parser.add_argument("--name", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vssd")
    args = parser.parse_args(argv)

    with open(args.json) as handle:
        netlist = json.load(handle)
    with open(args.kit_spice) as handle:
        kit_ports = subckt_ports(handle.read())
    with open(args.liberty) as handle:
        liberty_text = handle.read()
    text, area, model = write_subckt(netlist, args.module, args.name, kit_ports, liberty_text, args.supply,
                                     args.ground)
    with open(args.spice_out, "w") as handle:
        handle.write("* written by benches/gate_netlist.py from " + args.json + "\n" + text)
    print(f"{args.spice_out}: {area:.0f} um2, wire-load model {model}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        sys.exit(1)
