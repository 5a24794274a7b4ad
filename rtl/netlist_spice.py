#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_spice.py   gate netlist to SPICE subcircuit of kit cells
# ------------------------------------------------------------------------------
"""Write a gate netlist of sar_logic as a SPICE subcircuit, with the routed
wire capacitance of each net, and the signoff cell entries that simulate its
kit cells from their extracted layouts.
"""

import argparse
import re
import tomllib
from pathlib import Path

TOP = "sar_logic"
PORTS = (
    ["CLK", "RST_N", "START", "MODE", "DOUT", "SAMPLE", "ZERO", "STROBE", "FAST"]
    + [f"CTLP{bit}" for bit in range(16, -1, -1)]
    + [f"CTLN{bit}" for bit in range(16, -1, -1)]
    + [f"D{bit}" for bit in range(9, -1, -1)]
    + ["READY", "VDD", "VSS"]
)
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Fill, tap and decap cells carry no logic and are left out. Antenna diodes
# stay, because they load their nets.
PHYSICAL = re.compile(r"sky130_\w+__(?:fill|tapvpwrvgnd|decap|lpflow_decapkapwr)_\w+")

IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"


# ------------------------------------------------------------------------------
# Kit pin order
# ------------------------------------------------------------------------------

def read_pin_order(path):
    order = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            order[fields[1]] = fields[2:]
    return order


# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------

def bit_name(text):
    """Return a bit as NAME or NAME[INDEX], without escapes or spaces."""
    text = text.strip()
    if re.fullmatch(r"\d*'[bBhHdD]\w+", text):
        raise ValueError(f"constant {text} on a pin; map it to a tie cell first")
    match = re.fullmatch(r"\\?(\S+?)\s*(\[\d+\])?", text)
    if not match:
        raise ValueError(f"cannot read net {text!r}")
    return match.group(1) + (match.group(2) or "")


def read_netlist(path):
    text = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(rf"\bmodule\s+{TOP}\s*\([^()]*\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise ValueError(f"module {TOP} not found in {path}")

    widths = {}
    instances = []
    aliases = []
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declaration = re.fullmatch(
            r"(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)", statement, re.S)
        if declaration:
            if declaration.group(1) != "wire":
                width = (int(declaration.group(3)), int(declaration.group(4))) \
                    if declaration.group(2) else None
                widths[bit_name(declaration.group(5))] = width
            continue
        alias = re.fullmatch(rf"assign\s+({IDENT})\s*=\s*({IDENT})", statement, re.S)
        if alias:
            aliases.append((bit_name(alias.group(1)), bit_name(alias.group(2))))
            continue
        instance = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, re.S)
        if instance and PHYSICAL.fullmatch(instance.group(1)):
            continue
        if instance and instance.group(1).startswith("sky130_"):
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", instance.group(3)):
                pins[pin] = bit_name(net) if net.strip() else None
            instances.append((instance.group(1), instance.group(2).lstrip("\\"), pins))
            continue
        raise ValueError(f"unexpected statement in {path}: {statement[:80]!r}")
    return widths, instances, aliases


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def port_bits(widths):
    """Map each Verilog port bit to its flattened SPICE port name."""
    bits = {}
    for name, width in widths.items():
        if width is None:
            bits[name] = name
        else:
            high, low = max(width), min(width)
            for index in range(low, high + 1):
                bits[f"{name}[{index}]"] = f"{name}{index}"
    return bits


def spice_name(net):
    name = re.sub(r"[^\w]", "_", net.replace("[", "_").replace("]", ""))
    return name.strip("_") or "net"


def resolve_nets(ports, instances, aliases):
    """Give every Verilog bit one SPICE net, keeping port names."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise ValueError(f"ports {left} and {right} are shorted; a buffer is needed")
        if a in ports:
            parent[b] = a
        else:
            parent[a] = b

    names = {}
    used = set(PORTS)
    nets = {net for _, _, pins in instances for net in pins.values() if net}
    nets |= {net for pair in aliases for net in pair}
    for net in sorted(nets):
        root = find(net)
        if root in names:
            names[net] = names[root]
            continue
        if root in ports:
            name = ports[root]
        else:
            name = base = "n_" + spice_name(root)
            suffix = 1
            while name in used:
                suffix += 1
                name = f"{base}_{suffix}"
        used.add(name)
        names[root] = names[net] = name
    return names


# ------------------------------------------------------------------------------
# Routed wire capacitance
# ------------------------------------------------------------------------------

def read_wires(path):
    """{Verilog net: farads} from the lines written by flow/wire_caps.tcl."""
    wires = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            farads = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
        if not 0 <= farads < 1e-11:
            raise ValueError(f"{path}:{number}: {farads:g} F is not a wire capacitance")
        net = fields[0].replace("\\", "")
        if net in wires:
            raise ValueError(f"{path}:{number}: net {net} is listed twice")
        wires[net] = farads
    if not wires:
        raise ValueError(f"{path} lists no nets")
    return wires


def wire_lines(wires, names):
    """One capacitor to VSS for each routed net of the subcircuit. A net of the
    netlist without a wire, or a wire on no net of the netlist, is an error."""
    by_spice = {}
    for net, farads in wires.items():
        if net in ("VDD", "VSS"):
            continue
        if net not in names:
            raise ValueError(f"routed net {net} is not in the netlist")
        spice = names[net]
        by_spice[spice] = by_spice.get(spice, 0.0) + farads
    missing = sorted(set(names.values()) - set(by_spice))
    if missing:
        raise ValueError(f"no wire capacitance for nets {missing[:8]}")
    return [f"Cw_{net} {net} VSS {farads:.4g}" for net, farads in sorted(by_spice.items()) if farads > 0]


# ------------------------------------------------------------------------------
# SPICE writer
# ------------------------------------------------------------------------------

def write_spice(netlist, cells, output, wires=None):
    widths, instances, aliases = read_netlist(netlist)
    ports = port_bits(widths)
    missing = set(PORTS) - set(ports.values()) - {"VDD", "VSS"}
    if missing:
        raise ValueError(f"ports missing from {netlist}: {sorted(missing)}")
    order = read_pin_order(cells)
    names = resolve_nets(ports, instances, aliases)

    connected = set()
    lines = []
    for cell, instance, pins in sorted(instances, key=lambda item: item[1]):
        if cell not in order:
            raise ValueError(f"cell {cell} is not in {cells}")
        nodes = []
        for pin in order[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin):
                nodes.append(names[pins[pin]])
            else:
                nodes.append(f"nc_{spice_name(instance)}_{pin}")
        unknown = set(pins) - set(order[cell])
        if unknown:
            raise ValueError(f"{instance}: pins {sorted(unknown)} not on {cell}")
        connected.update(names[net] for net in pins.values() if net)
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    floating = [port for port in PORTS[:-2] if port not in connected]
    if floating:
        raise ValueError(f"ports not connected to any cell: {floating}")

    if wires is not None:
        lines += ["", "* routed wires, lumped to VSS"]
        lines += wire_lines(read_wires(wires), names)

    header = [
        "* " + "-" * 78,
        f"* {Path(output).name}   sar_logic as sky130_fd_sc_hd cells",
        "* " + "-" * 78,
        f"* Generated by rtl/netlist_spice.py from {netlist}. Do not edit.",
        "* The kit's cell subcircuits are not included here.",
        *([f"* Wire capacitance from {wires}."] if wires is not None else []),
        "",
    ]
    port_lines = [" ".join(PORTS[index:index + 12]) for index in range(0, len(PORTS), 12)]
    subckt = [f".subckt {TOP} {port_lines[0]}"] + [f"+ {line}" for line in port_lines[1:]]
    text = "\n".join(header + subckt + lines + [f".ends {TOP}", ""])
    Path(output).write_text(text)
    return sorted({cell for cell, _, _ in instances})


# ------------------------------------------------------------------------------
# Extracted kit cells
# ------------------------------------------------------------------------------

def kit_cells_toml(cells, netlist):
    """signoff cell entries that simulate each kit cell from its extracted layout."""
    lines = [
        "# " + "-" * 78,
        "# kit_cells.toml   controller cells simulated from the kit's layouts",
        "# " + "-" * 78,
        "",
        f"# Generated by rtl/netlist_spice.py from {netlist}. Do not edit; `make kit`",
        "# checks it against the routed netlist.",
    ]
    for cell in cells:
        lines += ["", "[[cell]]", f'name       = "{cell}"', 'parasitics = "c"', 'schematic  = ""']
    return "\n".join(lines) + "\n"


def check_library(config, cells):
    """The configuration's [library] cells must list exactly these kit cells,
    because signoff simulates an unlisted kit cell from its plain netlist, and
    each command bench lists all of them or none."""
    data = tomllib.loads(Path(config).read_text())
    lists = [("library", data.get("library", {}).get("cells", []))]
    lists += [(f"bench {bench['name']}", bench["cell"]) for bench in data.get("bench", [])
              if isinstance(bench.get("cell"), list)]
    for where, listed in lists:
        kit = {cell for cell in listed if cell.startswith("sky130_fd_sc_hd__")}
        if kit == set(cells) or (kit == set() and where != "library"):
            continue
        raise ValueError(f"{config}, {where}: lists kit cells that the netlist does not use "
                         f"{sorted(kit - set(cells))}, and leaves out cells that it uses {sorted(set(cells) - kit)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip())
    parser.add_argument("netlist", help="routed Verilog netlist")
    parser.add_argument("cells", help="the kit's SPICE netlists of its cells, for pin order")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--wires", help="net capacitance from flow/wire_caps.tcl")
    parser.add_argument("--kit-cells", help="signoff cell entries to write for the kit cells used")
    parser.add_argument("--library", help="signoff configuration whose library must list those cells")
    args = parser.parse_args(argv)

    used = write_spice(args.netlist, args.cells, args.output, args.wires)
    print(f"{args.output}: {len(used)} kinds of kit cell")
    if args.kit_cells:
        Path(args.kit_cells).write_text(kit_cells_toml(used, args.netlist))
    if args.library:
        check_library(args.library, used)


if __name__ == "__main__":
    main()
