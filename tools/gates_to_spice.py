#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VSS")


def read_cell_ports(spice_path):
    """Return the port order of every subcircuit in a SPICE library."""
    ports = {}
    lines = []

    # Join continuation lines
    for line in Path(spice_path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def read_netlist(verilog_path):
    """Return the module name, its ports and its cell instances."""
    text = Path(verilog_path).read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        sys.exit(f"error: expected one module in {verilog_path}, found {len(modules)}")
    name, port_list, body = modules[0]

    # Collect port widths in header order
    widths = {}
    for direction, msb, lsb, names in re.findall(
        r"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body
    ):
        for port in names.split(","):
            widths[port.strip().lstrip("\\").strip()] = (msb, lsb)
    ports = []
    for port in port_list.split(","):
        port = port.strip().lstrip("\\").strip()
        msb, lsb = widths[port]
        if msb == "":
            ports.append(port)
        else:
            step = -1 if int(msb) >= int(lsb) else 1
            ports += [f"{port}[{i}]" for i in range(int(msb), int(lsb) + step, step)]

    if re.search(r"\bassign\b", body):
        sys.exit("error: the netlist has assign statements, buffer them in synthesis")

    # Collect instances
    cells = []
    statements = re.findall(r"^\s*([A-Za-z_]\w*)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, flags=re.S | re.M)
    for cell, instance, connections in statements:
        if cell in ("input", "output", "inout", "wire", "reg"):
            continue
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
            pins[pin] = net.strip().lstrip("\\").strip()
        cells.append((cell, instance.lstrip("\\"), pins))
    return name, ports, cells


def spice_node(net, port_names):
    """Name a SPICE node after a Verilog net."""
    if re.fullmatch(r"\d+'[bh][01]", net):
        sys.exit(f"error: constant {net} in the netlist, map it to tie cells in synthesis")
    if net in port_names:
        return re.sub(r"\[(\d+)\]", r"\1", net).upper()
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def main():
    parser = argparse.ArgumentParser(description="Write a gate netlist as a SPICE subcircuit.")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--netlist", default=ROOT / "build/logic/sar_control_gates.v")
    parser.add_argument(
        "--cells", default=pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    )
    parser.add_argument("--output", default=ROOT / "build/logic/sar_control_gates.spice")
    args = parser.parse_args()

    print(f"reading {args.cells}")
    cell_ports = read_cell_ports(args.cells)
    print(f"reading {args.netlist}")
    name, ports, cells = read_netlist(args.netlist)
    port_names = set(ports)

    lines = [
        f"* {name} gate-level netlist",
        f"* Written by tools/gates_to_spice.py from {Path(args.netlist).name}.",
        "",
        " ".join([".subckt", name] + [spice_node(port, port_names) for port in ports] + list(SUPPLIES)),
    ]

    # Instantiate cells in the library's port order
    # Filler and decap cells have only supply pins, so they are left out.
    skipped = 0
    for cell, instance, pins in cells:
        if cell not in cell_ports:
            sys.exit(f"error: cell {cell} ({instance}) is not in {args.cells}")
        order = cell_ports[cell]
        if all(port in SUPPLIES for port in order):
            skipped += 1
            continue
        unknown = set(pins) - set(order)
        if unknown:
            sys.exit(f"error: {instance} connects pins {sorted(unknown)} that {cell} does not have")
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(port)
            elif port in pins:
                nodes.append(spice_node(pins[port], port_names))
            else:
                nodes.append(f"n_open_{instance}_{port}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance)} {' '.join(nodes)} {cell}")

    lines += [".ends", ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines))
    print(f"wrote {args.output}: {len(cells) - skipped} cells, {skipped} filler cells left out")


if __name__ == "__main__":
    main()
