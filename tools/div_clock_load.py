"""The load that the routed divider puts on its clock input, and the buffer that drives its
output, as two subcircuits.

    div_clock_load.py ROUTED OUT

From ROUTED (build/div/kulm_div_routed.spice), every kit cell that the clock net drives, through
the clock tree's buffers down to the flops' clock pins, with the extracted capacitance of each of
those nets. The flops' other inputs are tied to a rail, and their outputs keep only their own
net's capacitance. The second subcircuit is the single-input cell that drives div_out, from its
input port q, with the extracted capacitance of both nets; a co-simulated divider drives q.
"""

import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
CLOCKS = {"CLK", "CLK_N", "GATE", "GATE_N"}
INACTIVE_HIGH = {"RESET_B", "SET_B", "SCE_N", "DE_N"}


def kit_pins():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    pins = {}
    for line in kit.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            pins[match.group(1)] = match.group(2).split()
    return pins


def read_routed(path):
    ports, cells, capacitance = None, [], {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            cells.append((words[0], words[-1], words[1:-1]))
        elif words[0].lower().startswith("c"):
            capacitance[words[1]] = words[3]
    if ports is None or "clk" not in ports:
        raise ValueError(f"{path}: no subcircuit with a clk port")
    return cells, capacitance


def clock_load(cells, capacitance, pins):
    # clock tree from clk, through single-input cells
    nets, loads, queue = {"clk"}, {}, ["clk"]
    while queue:
        net = queue.pop()
        for name, kind, nodes in cells:
            if name in loads:
                continue
            if kind not in pins:
                raise ValueError(f"cell {name}: {kind} is not a sky130_fd_sc_hd cell")
            named = dict(zip(pins[kind], nodes))
            inputs = [pin for pin in named if pin not in SUPPLIES and pin not in OUTPUTS]
            driven = [pin for pin in inputs if named[pin] == net]
            if not driven:
                continue
            if any(pin in CLOCKS for pin in driven):
                loads[name] = (kind, named, "leaf")
            elif len(inputs) == 1:
                loads[name] = (kind, named, "tree")
                for pin in named:
                    if pin in OUTPUTS and named[pin] not in nets:
                        nets.add(named[pin])
                        queue.append(named[pin])
            else:
                raise ValueError(f"cell {name} ({kind}) gates the clock net {net}; the load cannot be tied static")

    # flops' other pins static
    lines, kept = [], set()
    for name, (kind, named, role) in loads.items():
        nodes = []
        for pin in pins[kind]:
            node = named[pin]
            if pin in SUPPLIES:
                node = SUPPLIES[pin]
            elif role == "leaf" and pin not in OUTPUTS and node not in nets:
                node = "vdd" if pin in INACTIVE_HIGH else "vss"
            if pin in OUTPUTS:
                kept.add(node)
            nodes.append(node)
        lines.append(f"{name} {' '.join(nodes)} {kind}")
    wires = [f"cw_{net} {net} vss {capacitance[net]}" for net in sorted(nets | kept) if net in capacitance]
    return lines, wires, sum(role == "leaf" for _, _, role in loads.values())


def output_buffer(cells, capacitance, pins):
    drivers = []
    for name, kind, nodes in cells:
        if kind not in pins:
            raise ValueError(f"cell {name}: {kind} is not a sky130_fd_sc_hd cell")
        named = dict(zip(pins[kind], nodes))
        if any(pin in OUTPUTS and named[pin] == "div_out" for pin in named):
            drivers.append((name, kind, named))
    if len(drivers) != 1:
        raise ValueError(f"div_out is driven by {len(drivers)} cells, not one")
    name, kind, named = drivers[0]
    inputs = [pin for pin in named if pin not in SUPPLIES and pin not in OUTPUTS]
    if len(inputs) != 1:
        raise ValueError(f"cell {name} ({kind}) driving div_out has {len(inputs)} inputs, not one")
    source = named[inputs[0]]
    nodes = [SUPPLIES.get(pin, "q" if named[pin] == source and pin not in OUTPUTS else named[pin]) for pin in pins[kind]]
    lines = [f"{name} {' '.join(nodes)} {kind}"]
    for net, node in ((source, "q"), ("div_out", "div_out")):
        if net not in capacitance:
            raise ValueError(f"net {net} has no extracted capacitance")
        lines.append(f"cw_{node} {node} vss {capacitance[net]}")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    routed, out = Path(argv[1]), Path(argv[2])
    try:
        cells, capacitance = read_routed(routed)
        pins = kit_pins()
        lines, wires, flops = clock_load(cells, capacitance, pins)
        buffer = output_buffer(cells, capacitance, pins)
    except (OSError, ValueError, KeyError) as error:
        print(f"div_clock_load.py: {error}", file=sys.stderr)
        return 1
    if flops == 0:
        print(f"div_clock_load.py: {routed}: no flop is clocked from clk", file=sys.stderr)
        return 1
    text = [
        f"* generated by tools/div_clock_load.py from {routed.name}; do not edit",
        "* the kit cells on the routed divider's clock net with their nets' extracted",
        "* capacitance, flop data inputs tied to a rail",
        ".subckt kulm_div_clock_load clk vdd vss",
        *lines,
        *wires,
        ".ends kulm_div_clock_load",
        "",
        "* the cell that drives div_out, from the flop output q",
        ".subckt kulm_div_output_buffer q div_out vdd vss",
        *buffer,
        ".ends kulm_div_output_buffer",
    ]
    out.write_text("\n".join(text) + "\n")
    print(f"{out.name}: {len(lines) - flops} tree cells, {flops} flops, {len(wires)} net capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
