#!/usr/bin/env python3
"""The datasheet's corner tables, refilled from the run folders of a sign-off.

    datasheet.py ROOT DATASHEET [--check]

ROOT is the output folder of one configuration (build/signoff/kulm_clock). A table to refill
follows a comment line `.. table NAME, filled by tools/datasheet.py`; the list-table after it,
up to the first blank line after its rows, is written afresh and every other line is kept. The
figures are read by tools/runs.py, and a figure that the run lacks is written as missing. With
--check the file is left alone and the change is printed as a diff.

Exit 1 when a marker names no known table, a figure is missing, or with --check when the file
would change; 2 when an input can't be read.
"""

import argparse
import dataclasses
import difflib
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402
from runs import CORNERS, Figure  # noqa: E402

MARKER = re.compile(r"^\.\. table (\w+), filled by tools/datasheet\.py$")


class DatasheetError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    title: str
    figures: tuple
    digits: int


@dataclasses.dataclass(frozen=True)
class Table:
    first: str
    rows: tuple


def model(*names):
    return tuple(Figure("model", name) for name in names)


def strike(*names):
    return tuple(Figure("strike", name) for name in names)


def modes(name, row):
    return (runs.lock(name, row, 0), runs.lock(name, row, 1))


TABLES = {
    "loop_parameters": Table("Parameter", (
        Row("Ip up / down, normal (uA)", model("ip_up_normal_ua", "ip_down_normal_ua"), 2),
        Row("Ip up / down, hardened (uA)", model("ip_up_hard_ua", "ip_down_hard_ua"), 1),
        Row("Rp, normal / hardened (kOhm)", model("rp_normal_kohm", "rp_hard_kohm"), 3),
        Row("C1 / C2 (pF)", model("c1_pf", "c2_pf"), 2),
        Row("V480 (V)", model("v480_v"), 3),
        Row("Kvco at V480 (MHz/V)", model("kvco_mhz_per_v"), 0),
        Row("f_top (MHz)", model("f_top_mhz"), 1),
        Row("Reset pulse (ps)", model("t_reset_ps"), 0),
        Row("fn, normal / hardened (MHz)",
            (Figure("model", "fn_normal_mhz"), Figure("model", "fn_hard_mhz", "fn_hard")), 3),
        Row("zeta, normal / hardened", model("zeta_normal", "zeta_hard"), 2),
        Row("f3, normal / hardened (MHz)", model("f3_normal_mhz", "f3_hard_mhz"), 1),
        Row("Kp, normal / hardened", model("kp_normal", "kp_hard"), 3),
        Row("Phase margin, normal / hardened (deg)", model("phase_margin_normal_deg", "phase_margin_hard_deg"), 1),
        Row("Gardner ratio, normal / hardened (hardened at most 0.8)",
            (Figure("model", "gardner_ratio_normal"), Figure("model", "gardner_ratio_hard", "loop_stability")), 3),
        Row("Gardner ratio at N = 16, hardened", model("gardner_ratio_n16_hard"), 3),
    )),
    "lock": Table("Figure", (
        Row("Lock time, normal / hardened (us), at most 3", modes("lock_time_us", "lock_time"), 3),
        Row("Output frequency, normal / hardened (MHz), 479.52 to 480.48", modes("fout_mhz", "fout"), 2),
        Row("Phase error, last ten cycles, normal / hardened (ps), at most 100",
            modes("phase_error_ps", "lock_phase_error"), 1),
        Row("Static phase offset, normal / hardened (ps), stretch at most 50",
            modes("spo_ps", "static_phase_offset"), 1),
    )),
    "strike_response": Table("Figure", (
        Row("Recovery, hardened: transistors / model (us), at most 1.2",
            (Figure("strike", "recovery_hard_us", "recovery_hard"),
             Figure("strike", "recovery_model_hard_us")), 3),
        Row("Recovery, normal: transistors / model (us)", strike("recovery_normal_us", "recovery_model_normal_us"), 3),
        Row("Model against transistors, hardened / normal (%), hardened at most 20 at tt",
            (Figure("strike", "model_error_pct", "model_agreement"), Figure("strike", "model_error_normal_pct")), 1),
        Row("Recovery ratio, transistors, at most 0.6", (Figure("strike", "recovery_ratio", "recovery_ratio"),), 3),
        Row("Peak, hardened / normal (mV), hardened at most 150",
            (Figure("strike", "peak_hard_mv", "strike_peak_hard"), Figure("strike", "peak_normal_mv")), 1),
        Row("Last cycle before the strike, hardened (mV / ps)",
            strike("prestrike_dev_hard_mv", "prestrike_phase_hard_ps"), 2),
        Row("V480 in the macro (V)", strike("v480_hard_v"), 3),
        Row("V480, block simulations against the macro (mV), at most 3",
            (Figure("strike", "v480_gap_mv", "v480_agreement"),), 2),
        Row("Model bench, hardened: model / analytic (us)",
            model("recovery_model_hard_us", "recovery_analytic_hard_us"), 3),
        Row("Model bench, normal: model / analytic (us)",
            model("recovery_model_normal_us", "recovery_analytic_normal_us"), 3),
        Row("Model against analytic, hardened / normal (%), hardened at most 10",
            (Figure("model", "analytic_error_hard_pct", "model_analytic"),
             Figure("model", "analytic_error_normal_pct")), 1),
    )),
    "vco": Table("Figure", (
        Row("At vc = 0.5 V (MHz), at most 480", (runs.vco("f_vc_low_mhz", "vco_low_end"),), 1),
        Row("At vc = 1.1 V (MHz), at least 480", (runs.vco("f_vc_high_mhz", "vco_high_end"),), 1),
        Row("f_top, vc = vdd (MHz), 530 to 660", (runs.vco("f_top_mhz", "vco_top"),), 1),
        Row("V480 (V), 0.65 to 0.95", (runs.vco("v480_v", "vco_v480"),), 3),
        Row("Kvco at V480 (MHz/V)", (runs.vco("kvco_mhz_per_v"),), 0),
        Row("Frequency over 1.62 to 1.98 V at V480 (%), at most 5",
            (runs.vco("supply_shift_pct", "vco_supply"),), 2),
        Row("Routed divider's ratio at f_top, 23.9 to 24.1",
            (runs.vco("div_ratio_top", "divider_at_vco_top"),), 3),
    )),
    "mode_change": Table("Figure", (
        Row("Output frequency, normal / hardened, vc = 0.78 V (MHz)",
            (Figure("mode_change", "f_normal_mhz"), Figure("mode_change", "f_hardened_mhz")), 1),
        Row("Largest move, mode raised / lowered (%), at most 1",
            (Figure("mode_change", "mode_step_rise_pct"), Figure("mode_change", "mode_step_fall_pct")), 2),
    )),
    "charge_pump": Table("Figure", (
        Row("CP mismatch, normal / hardened (%), at most 3", (runs.cp(0), runs.cp(1)), 2),
        Row("Buffer phase margin, vc 0.5 / 0.8 / 1.1 V (deg), at least 60",
            (runs.buffer(0.5), runs.buffer(0.8), runs.buffer(1.1)), 1),
        Row("Buffer tracking (mV), at most 20", (Figure("buffer", "track_error_mv", "buffer_tracking"),), 2),
    )),
}


# tables

def where(figure, corner):
    return " ".join([corner, *(f"{name}={level:g}" for name, level in figure.at)])


def fill(name, rows, printed, missing):
    """The list-table's lines; each figure the run lacks is added to missing."""
    table = TABLES[name]
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {table.first}"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for row in table.rows:
        lines.append(f"   * - {row.title}")
        for corner in CORNERS:
            cells = []
            for figure in row.figures:
                value = runs.value(figure, corner, rows, printed)
                if value is None:
                    missing.append(f"table {name}, '{row.title}': "
                                   f"{figure.bench}.{figure.name} at {where(figure, corner)}")
                    cells.append("missing")
                else:
                    cells.append(f"{value:.{row.digits}f}")
            lines.append("     - " + " / ".join(cells))
    return lines


def table_end(lines, start):
    """Index of the first line after the list-table that follows the marker on the line before start."""
    index = start
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index == len(lines) or lines[index].rstrip() != ".. list-table::":
        raise DatasheetError(f"line {start}: no list-table follows the marker")
    index += 1
    while index < len(lines) and lines[index].strip().startswith(":"):
        index += 1
    while index < len(lines) and not lines[index].strip():
        index += 1
    body = index
    while index < len(lines) and lines[index].strip() and lines[index][0].isspace():
        index += 1
    if index == body:
        raise DatasheetError(f"line {start}: the list-table after the marker has no rows")
    return index


def refill(lines, rows, printed):
    """(new lines, missing figures) for the datasheet's lines."""
    out, missing, seen, index = [], [], set(), 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        if not line.startswith(".. table "):
            continue
        match = MARKER.match(line.rstrip())
        if match is None:
            raise DatasheetError(f"line {index}: can't read the marker '{line}'")
        name = match[1]
        if name not in TABLES:
            raise DatasheetError(f"line {index}: no table named '{name}'; known are {', '.join(TABLES)}")
        if name in seen:
            raise DatasheetError(f"line {index}: table {name} is marked twice")
        seen.add(name)
        end = table_end(lines, index)
        # blank lines between the marker and its table are kept
        while not lines[index].strip():
            out.append(lines[index])
            index += 1
        out += fill(name, rows, printed, missing)
        index = end
    return out, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's corner tables from the run folders of a sign-off.")
    parser.add_argument("root", type=Path, help="signoff output folder, e.g. build/signoff/kulm_clock")
    parser.add_argument("datasheet", type=Path, help="doc/datasheet.rst, rewritten in place")
    parser.add_argument("--check", action="store_true", help="print the diff and leave the file alone")
    args = parser.parse_args(argv)
    try:
        rows, printed = runs.read_roots([args.root])
        text = args.datasheet.read_text()
    except (runs.InputError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 2
    lines = text.splitlines()
    try:
        new_lines, missing = refill(lines, rows, printed)
    except DatasheetError as error:
        print(f"datasheet.py: {args.datasheet}: {error}", file=sys.stderr)
        return 1
    except runs.InputError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 2
    new_text = "\n".join(new_lines) + ("\n" if text.endswith("\n") else "")
    for one in missing:
        print(f"datasheet.py: missing {one}", file=sys.stderr)
    if args.check:
        sys.stdout.writelines(difflib.unified_diff(text.splitlines(True), new_text.splitlines(True),
                                                   str(args.datasheet), f"{args.datasheet} refilled"))
        return 1 if missing or new_text != text else 0
    if new_text != text:
        args.datasheet.write_text(new_text)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
