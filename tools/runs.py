"""The figures of a sign-off's run folders, as the results table and the datasheet read them.

A root is the output folder of one configuration (build/signoff/kulm_clock) or of one
`signoff sim` (build/dev/lock_tt); only its spec/ folder is read, never faults/. A figure comes
from its row's line in spec/values.csv where there is one, and otherwise from the `name = value`
lines that its bench printed into the run's run.log, post.log or command.log. A figure that
neither holds, or that its bench printed as missing, is None. Where several roots hold the same
figure, the last root given wins.
"""

import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ss_cold_hv", "ff_cold")
LOGS = ("run.log", "post.log", "command.log")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class InputError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    at: tuple = ()
    sample: int = 0


@dataclasses.dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    row: str = ""
    at: tuple = ()
    samples: int = 0


@dataclasses.dataclass(frozen=True)
class Printed:
    text: str
    source: str

    def value(self):
        # logs hold much besides the figures, so a garbled value only stops a figure that is read
        if self.text == "missing":
            return None
        try:
            value = float(self.text)
        except ValueError:
            raise InputError(f"{self.source}: '{self.text}' is neither a number nor missing") from None
        return value if math.isfinite(value) else None


# figures of the tables

def lock(name, row, hard):
    return Figure("lock", name, row, (("hard", float(hard)),))


def strike(name, row=""):
    return Figure("strike", name, row)


def model(name, row):
    return Figure("model", name, row)


def vco(name, row=""):
    return Figure("vco", name, row)


def cp(hard):
    return Figure("cp", "mismatch_pct", "cp_mismatch", (("hard", float(hard)),), samples=30)


def buffer(vc):
    return Figure("buffer", "phase_margin_deg", "buffer_phase_margin", (("vc", vc),))


# run points

def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def where_point(text):
    """The point of a values.csv line: "tt", "tt hard=0.0", "ss_hot hard=1.0 sample 7"."""
    words = text.split()
    if not words:
        raise InputError("an empty where")
    corner, at, sample = words[0], [], 0
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word and number(word.split("=", 1)[1]) is not None:
            name, value = word.split("=", 1)
            at.append((name, number(value)))
        else:
            raise InputError(f"can't read '{word}' in the where '{text}'")
    return Point(corner, tuple(sorted(at)), sample)


def folder_point(name):
    """The point of a run folder: tt, ss_cold_hv_hard_1.0, tt_hard_0.0_sample_7; None at another corner."""
    corner = next((corner for corner in sorted(CORNERS, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        return None
    words = name[len(corner) + 1:].split("_") if name != corner else []
    at, sample = [], 0
    while words:
        if len(words) < 2:
            return None
        key, value = words.pop(0), words.pop(0)
        if key == "sample" and value.isdigit():
            sample = int(value)
        elif number(value) is not None:
            at.append((key, number(value)))
        else:
            return None
    return Point(corner, tuple(sorted(at)), sample)


# reading

def read_values(path, rows):
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path} does not start with row,where,value,unit,netlist")
        for count, line in enumerate(table, 2):
            if len(line) != 5 or number(line[2]) is None:
                raise InputError(f"{path} line {count} is not a row with a finite value: {','.join(line)}")
            rows[line[0], where_point(line[1])] = number(line[2])


def read_printed(folder):
    figures = {}
    for name in LOGS:
        path = folder / name
        if path.is_file():
            for count, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
                if match := PRINTED.match(line):
                    figures[match[1].lower()] = Printed(match[2], f"{path} line {count}")
    return figures


def read_roots(roots):
    """(rows, printed): {(row, point): value} from values.csv, {(bench, point): {name: Printed}} from the logs."""
    rows, printed = {}, {}
    for root in roots:
        spec = Path(root) / "spec"
        if not spec.is_dir():
            raise InputError(f"{root} has no spec folder")
        if (spec / "values.csv").is_file():
            read_values(spec / "values.csv", rows)
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                point = folder_point(run.name)
                if point is not None:
                    printed.setdefault((bench.name, point), {}).update(read_printed(run))
    return rows, printed


# figures

def plain(figure, point, rows, printed):
    if (figure.row, point) in rows:
        return rows[figure.row, point]
    found = printed.get((figure.bench, point), {}).get(figure.name)
    return None if found is None else found.value()


def worst_of_samples(figure, corner, rows, printed):
    """Largest of the row's samples at the corner, or None unless every sample gave one."""
    at = tuple(sorted(figure.at))
    found = {point.sample: value for (row, point), value in rows.items()
             if row == figure.row and point.sample and (point.corner, point.at) == (corner, at)}
    for (bench, point), figures in printed.items():
        if bench == figure.bench and point.sample and (point.corner, point.at) == (corner, at):
            one = figures.get(figure.name)
            found.setdefault(point.sample, None if one is None else one.value())
    values = list(found.values())
    if None in values or len(values) != figure.samples:
        if values:
            given = len(values) - values.count(None)
            where = " ".join([corner, *(f"{name}={level}" for name, level in at)])
            print(f"{Path(sys.argv[0]).name}: {figure.bench}.{figure.name} at {where}: "
                  f"{given} of {figure.samples} samples", file=sys.stderr)
        return None
    return max(values)


def value(figure, corner, rows, printed):
    if figure.samples:
        return worst_of_samples(figure, corner, rows, printed)
    return plain(figure, Point(corner, tuple(sorted(figure.at))), rows, printed)
