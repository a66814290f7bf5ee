#!/usr/bin/env python3
"""usage: centroid.py [--netlist NETLIST] LAYOUT.mag [--array NAME] GROUP=NAME[,NAME...] [GROUP=...] ...

Each --array starts a matched array of its own, measured about its own centre; it prints
each group's offset and the array's worst as NAME_offset_pitch."""

import fnmatch
import math
import sys
from pathlib import Path


class LayoutError(Exception):
    pass


def read_instances(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if not lines or lines[0].strip() != "magic":
        raise LayoutError(f"{path} is not a Magic layout")

    centres = {}
    name = None
    transform = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "use":
                if len(words) < 3:
                    raise ValueError("use without an instance name")
                name, transform = words[2], None
            elif words[0] == "transform" and name is not None:
                if len(words) != 7:
                    raise ValueError("transform needs six numbers")
                transform = [float(word) for word in words[1:]]
            elif words[0] == "box" and name is not None:
                if transform is None or len(words) != 5:
                    raise ValueError("box without a transform")
                x1, y1, x2, y2 = (float(word) for word in words[1:])
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
                a, b, c, d, e, f = transform
                centres[name] = (a * cx + b * cy + c, d * cx + e * cy + f)
                name = None
            elif words[0].startswith("<<") and name is not None:
                raise ValueError(f"instance {name} has no box")
        except ValueError as error:
            raise LayoutError(f"{path}:{number}: {error}")
    if name is not None:
        raise LayoutError(f"{path}: instance {name} has no box")
    return centres


def count_devices(path, cell):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"cannot read {path}: {error}")
    count, inside = 0, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return count
        elif inside and keyword[0] in "xmrqd":
            count += 1
    raise LayoutError(f"{path} has no subcircuit {cell}")


def parse_groups(arguments):
    groups = {}
    for argument in arguments:
        group, _, pattern = argument.partition("=")
        names = [name for name in pattern.split(",") if name]
        if not group or not names:
            raise LayoutError(f"bad group {argument!r}, expected GROUP=NAME[,NAME...]")
        groups[group] = names
    if not groups:
        raise LayoutError("no group given")
    return groups


def split_arrays(arguments):
    """(array name or None, group arguments) for each array on the command line."""
    arrays, current = [], None
    for position, argument in enumerate(arguments):
        if argument == "--array":
            if position + 1 >= len(arguments) or "=" in arguments[position + 1]:
                raise LayoutError("--array needs a name")
            continue
        if position > 0 and arguments[position - 1] == "--array":
            current = (argument, [])
            arrays.append(current)
        elif current is None and arrays:
            raise LayoutError(f"group {argument!r} outside an array")
        else:
            if current is None:
                current = (None, [])
                arrays.append(current)
            current[1].append(argument)
    for name, groups in arrays:
        if not groups:
            raise LayoutError(f"array {name} has no group")
    if sum(1 for name, _ in arrays if name is None) and len(arrays) > 1:
        raise LayoutError("groups before the first --array")
    return arrays


def offsets(centres, groups):
    members = {}
    for group, patterns in groups.items():
        found = []
        for pattern in patterns:
            matched = sorted(fnmatch.filter(centres, pattern))
            if not matched:
                raise LayoutError(f"no instance matches {pattern} in group {group}")
            found += [name for name in matched if name not in found]
        members[group] = found

    units = sorted({name for found in members.values() for name in found})
    if len(units) < 2:
        raise LayoutError("fewer than two units, so there is no pitch")
    points = [centres[name] for name in units]
    pitch = min(math.dist(p, q) for i, p in enumerate(points) for q in points[i + 1:])
    if pitch == 0:
        raise LayoutError("two units share one centre")

    cx = sum(x for x, _ in points) / len(points)
    cy = sum(y for _, y in points) / len(points)
    result = {}
    for group, found in members.items():
        gx = sum(centres[name][0] for name in found) / len(found)
        gy = sum(centres[name][1] for name in found) / len(found)
        result[group] = math.hypot(gx - cx, gy - cy) / pitch
    return result


def main(argv):
    netlist = None
    if len(argv) > 2 and argv[1] == "--netlist":
        netlist, argv = argv[2], argv[:1] + argv[3:]
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        centres = read_instances(argv[1])
        # at least one extracted device per instance, so the positions belong to the circuit
        # that was signed off (a unit cell may hold more than one device)
        if netlist is not None:
            cell = Path(argv[1]).stem
            devices = count_devices(netlist, cell)
            if devices < len(centres):
                raise LayoutError(f"{cell} has {len(centres)} instances but {devices} devices in {netlist}")
        arrays = split_arrays(argv[2:])
        results = [(array, offsets(centres, parse_groups(arguments))) for array, arguments in arrays]
    except LayoutError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    for array, result in results:
        prefix = f"{array}_" if array else ""
        for group, value in result.items():
            print(f"{prefix}{group}_offset_pitch = {value:.4f}")
        if array:
            print(f"{array}_offset_pitch = {max(result.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
