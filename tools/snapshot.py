#!/usr/bin/env python3
"""The macro's node voltages at one instant of a run, as .ic lines.

    snapshot.py RAW IC --after T --before D --threshold V

RAW is an ngspice binary raw file of a transient. The instant is D before the first rising
div_out crossing of V at or after T. Every node voltage inside the macro (xpll.*), of the
clock-tree root (xroot.*) and of the nets clk_out, div_out, clk_root and ibias is written to
IC, the inner nets of the kit's cells with them, except vc, x and m, which the strike bench
sets itself. The instant is printed in seconds.

In ngspice the state of a circuit without inductors is its node voltages, so a run started
from these .ic lines takes up where the snapshot was taken.
"""

import argparse
import re
import sys

import numpy as np

OWN = ("xpll.vc", "xpll.x", "xpll.m")
NETS = ("clk_out", "div_out", "clk_root", "ibias")


class RawError(Exception):
    pass


def read_raw(path):
    """Names, types and a (points, variables) array from an ngspice binary raw file of real data."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names, kinds = [], []
    reading = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise RawError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            fields = line.split()
            names.append(fields[1])
            kinds.append(fields[2])
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: unreadable header")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points:
        raise RawError(f"{path}: {values.size} values, {count * points} expected")
    return names, kinds, values[: count * points].reshape(points, count)


def node_name(name):
    """ngspice writes node voltages as v(node) or node."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def wanted(node):
    # the kit's cells name inner nets a_110_47#; a device's own nodes read m1#dbody, a source's
    # current v1#branch
    if node in OWN or re.search(r"#[a-z]", node):
        return False
    return node.startswith(("xpll.", "xroot.")) or node in NETS


def instant(time, signal, after, before, threshold):
    rising = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    for i in rising:
        crossing = time[i] + (threshold - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
        if crossing >= after:
            taken = crossing - before
            if taken < time[0]:
                raise RawError("the instant lies before the first saved point")
            return taken
    raise RawError(f"no rising div_out crossing after {after:g} s")


def snapshot(names, kinds, table, after, before, threshold):
    nodes = [node_name(n) for n in names]
    if "time" not in nodes or "div_out" not in nodes:
        raise RawError("time or div_out missing from the raw file")
    time = table[:, nodes.index("time")]
    taken = instant(time, table[:, nodes.index("div_out")], after, before, threshold)
    levels = {}
    for column, (node, kind) in enumerate(zip(nodes, kinds)):
        if kind == "voltage" and wanted(node):
            levels[node] = float(np.interp(taken, time, table[:, column]))
    if not levels:
        raise RawError("no node of the macro in the raw file")
    return taken, levels


def ic_lines(levels, per_line=6):
    items = [f"v({node})={value:.6g}" for node, value in sorted(levels.items())]
    return [".ic " + " ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw")
    parser.add_argument("ic")
    parser.add_argument("--after", type=float, required=True)
    parser.add_argument("--before", type=float, required=True)
    parser.add_argument("--threshold", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        taken, levels = snapshot(*read_raw(args.raw), args.after, args.before, args.threshold)
    except (OSError, RawError, ValueError) as error:
        print(f"snapshot.py: {error}", file=sys.stderr)
        return 1
    with open(args.ic, "w") as handle:
        handle.write(f"* {len(levels)} node voltages at {taken:.6e} s, written by tools/snapshot.py\n")
        handle.write("\n".join(ic_lines(levels)) + "\n")
    print(f"{taken:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
