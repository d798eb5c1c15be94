#!/usr/bin/env python3
"""Gate-level Verilog of a SPICE netlist of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

KIT_CELL = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}
DROPPED = ("sky130_fd_pr__cap_mim_m3_1",)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO"}
KEYWORDS = {"always", "assign", "begin", "buf", "case", "default", "disable", "edge", "else", "end",
            "event", "final", "for", "force", "if", "initial", "input", "logic", "module", "nand",
            "nor", "not", "or", "output", "reg", "release", "wait", "wire", "and", "xor"}


def kit_pin_orders(path):
    """Pin order of every .subckt in the kit's SPICE."""
    orders = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                orders[fields[1]] = fields[2:]
    return orders


def read_subcircuits(path):
    """Subcircuits of a SPICE file: name to (ports, instances)."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
    circuits = {}
    current = None
    for line in lines:
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = (fields[1], ports, [])
            circuits[fields[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            current[2].append((fields[0], nodes[:-1], nodes[-1]))
        elif current is not None:
            raise SystemExit(f"unsupported line in {current[0]}: {line}")
    return circuits


def net_name(node, supplies):
    """Verilog name of a SPICE node."""
    if node in supplies:
        return supplies[node]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", node):
        raise SystemExit(f"node {node} has no plain Verilog name")
    if node in KEYWORDS:
        return f"\\{node} "
    return node


def write_module(name, ports, instances, circuits, orders, delay):
    """One Verilog module; every kit cell drives its net through a delay."""
    supplies = {"VDD": "1'b1", "VSS": "1'b0"}
    signal_ports = [port for port in ports if port not in supplies]
    outputs = set()
    for instance, nodes, cell in instances:
        if cell.startswith(KIT_CELL):
            for pin, node in zip(orders[cell], nodes):
                if pin in OUTPUT_PINS:
                    outputs.add(node)
        elif cell in circuits:
            sub_ports = circuits[cell][1]
            for pin, node in zip(sub_ports, nodes):
                if pin in ("Q", "QB"):
                    outputs.add(node)
    lines = [f"module {name} ("]
    declarations = []
    for port in signal_ports:
        direction = "output" if port in outputs else "input"
        declarations.append(f"    {direction} wire {port}")
    lines.append(",\n".join(declarations))
    lines.append(");")
    nets = set()
    for _, nodes, _ in instances:
        nets.update(node for node in nodes if node not in supplies and node not in signal_ports)
    for net in sorted(nets):
        lines.append(f"  wire {net_name(net, supplies)};")
    for instance, nodes, cell in instances:
        if cell in DROPPED:
            continue
        if cell.startswith(KIT_CELL):
            pins = orders.get(cell)
            if pins is None or len(pins) != len(nodes):
                raise SystemExit(f"{instance}: pins of {cell} do not match the kit")
            connections = []
            for pin, node in zip(pins, nodes):
                if pin in SUPPLY_PINS:
                    continue
                if pin in OUTPUT_PINS:
                    target = net_name(node, supplies)
                    lines.append(f"  wire {instance}_{pin};")
                    lines.append(f"  assign #{delay} {target} = {instance}_{pin};")
                    connections.append(f".{pin}({instance}_{pin})")
                else:
                    connections.append(f".{pin}({net_name(node, supplies)})")
            lines.append(f"  {cell} {instance} ({', '.join(connections)});")
        elif cell in circuits:
            sub_ports = circuits[cell][1]
            if len(sub_ports) != len(nodes):
                raise SystemExit(f"{instance}: pins of {cell} do not match")
            connections = [f".{pin}({net_name(node, supplies)})"
                           for pin, node in zip(sub_ports, nodes) if pin not in supplies]
            lines.append(f"  {cell} {instance} ({', '.join(connections)});")
        else:
            raise SystemExit(f"{instance}: unknown cell {cell}")
    lines.append("endmodule")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", help="SPICE file of the design")
    parser.add_argument("--top", default="spwm_logic")
    parser.add_argument("--delay", default="0.1", help="delay of every cell in ns")
    parser.add_argument("--kit-spice", default=os.path.join(
        os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.kit_spice):
        raise SystemExit(f"no kit SPICE at {arguments.kit_spice}")
    orders = kit_pin_orders(arguments.kit_spice)
    circuits = read_subcircuits(arguments.spice)
    if arguments.top not in circuits:
        raise SystemExit(f"no subcircuit {arguments.top} in {arguments.spice}")

    # write the top and every own subcircuit that it calls
    modules = []
    for name, ports, instances in circuits.values():
        modules.append(write_module(name, ports, instances, circuits, orders, arguments.delay))
    header = (f"// Generated by tb/spice_to_verilog.py from {arguments.spice}; do not edit\n"
              "`timescale 1ns / 1ps\n")
    with open(arguments.output, "w") as handle:
        handle.write(header + "\n\n".join(modules) + "\n")
    print(f"spice_to_verilog: {len(modules)} modules to {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
