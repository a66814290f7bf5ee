#!/usr/bin/env python3
"""The README's results table, filled from the run folders of a sign-off.

    results.py ROOT... [--compare OLD.md]

Each ROOT is the output folder of one configuration (build/signoff/kulm_clock) or of one
`signoff sim` (build/dev/lock_tt), read by tools/runs.py. A figure that the runs lack is shown
as missing.

With --compare, a second table follows the first: each cell that differs from the old table,
old and new, the change, and for the whole-PLL figures whether the change exceeds the
tolerance. Exit 1 when a change exceeds its tolerance or a cell with a tolerance can't be
compared, 2 when an input can't be read.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import (CORNERS, Figure, InputError, buffer, cp, lock, model, number,  # noqa: E402
                  read_roots, strike, value, vco)


@dataclasses.dataclass(frozen=True)
class Line:
    title: str
    limit: str
    figures: tuple
    digits: int
    tolerance: float = None


# the rows of the README, in its order
LINES = (
    Line("Lock time, normal / hardened (us)", "at most 3",
         (lock("lock_time_us", "lock_time", 0), lock("lock_time_us", "lock_time", 1)), 3, 0.0),
    Line("Output frequency, normal / hardened (MHz)", "479.52 to 480.48",
         (lock("fout_mhz", "fout", 0), lock("fout_mhz", "fout", 1)), 2, 0.01),
    Line("Phase error, last ten cycles, normal / hardened (ps)", "at most 100",
         (lock("phase_error_ps", "lock_phase_error", 0), lock("phase_error_ps", "lock_phase_error", 1)), 1, 2.0),
    Line("Static phase offset, normal / hardened (ps, stretch)", "at most 50",
         (lock("spo_ps", "static_phase_offset", 0), lock("spo_ps", "static_phase_offset", 1)), 1, 2.0),
    Line("Supply current, hardened (mA)", "at most 2 (row at tt)", (lock("idd_ma", "supply_current", 1),), 3),
    Line("Hardened recovery (us)", "at most 1.2", (strike("recovery_hard_us", "recovery_hard"),), 3, 0.001),
    Line("Normal recovery (us)", "", (strike("recovery_normal_us"),), 3, 0.001),
    Line("Recovery ratio", "at most 0.6", (strike("recovery_ratio", "recovery_ratio"),), 3),
    Line("Strike peak, hardened / normal (mV)", "at most 150 (hardened)",
         (strike("peak_hard_mv", "strike_peak_hard"), strike("peak_normal_mv")), 1, 1.0),
    Line("Model recovery, hardened (us), strike bench", "", (strike("recovery_model_hard_us"),), 3),
    Line("Model against transistors, hardened (%)", "at most 20 (row at tt)",
         (strike("model_error_pct", "model_agreement"),), 1),
    Line("Hardened fn (MHz), model bench", "at most 2", (model("fn_hard_mhz", "fn_hard"),), 3),
    Line("Hardened fn over Gardner's limit", "at most 0.8", (model("stability_ratio", "loop_stability"),), 3),
    Line("Model against analytic, hardened (%)", "at most 10", (model("analytic_error_pct", "model_analytic"),), 1),
    Line("VCO at Vc = 0.5 V (MHz)", "at most 480", (vco("f_vc_low_mhz", "vco_low_end"),), 1),
    Line("VCO at Vc = 1.1 V (MHz)", "at least 480", (vco("f_vc_high_mhz", "vco_high_end"),), 1),
    Line("f_top, Vc = vdd (MHz), project row", "530 to 660", (vco("f_top_mhz", "vco_top"),), 1),
    Line("V480, vco bench (V), project row", "0.65 to 0.95", (vco("v480_v", "vco_v480"),), 3),
    Line("V480 in the macro, strike bench (V)", "", (strike("v480_hard_v"),), 3),
    Line("V480, block simulations against the macro (mV), project row", "at most 3",
         (strike("v480_gap_mv", "v480_agreement"),), 2),
    Line("Frequency over 1.62 to 1.98 V at V480 (%), project row", "at most 5",
         (vco("supply_shift_pct", "vco_supply"),), 2),
    Line("Kvco at V480 (MHz/V)", "", (vco("kvco_mhz_per_v"),), 0),
    Line("Routed divider's ratio at f_top", "23.9 to 24.1", (vco("div_ratio_top", "divider_at_vco_top"),), 2),
    Line("CP mismatch, 30 samples, normal / hardened (%)", "at most 3", (cp(0), cp(1)), 2),
    Line("Buffer phase margin, Vc 0.5 / 0.8 / 1.1 V (deg)", "at least 60", (buffer(0.5), buffer(0.8), buffer(1.1)), 1),
    Line("Buffer tracking (mV)", "at most 20", (Figure("buffer", "track_error_mv", "buffer_tracking"),), 2),
    Line("Output period's move at a mode change, vc held (%), project row", "at most 1",
         (Figure("mode_change", "mode_step_pct", "mode_step"),), 2),
    Line("Slips after divider upsets, hardened / normal, project row", "none",
         (Figure("upset", "upset_slip_cycles_hard", "upset_slip_hard"),
          Figure("upset", "upset_slip_cycles_normal", "upset_slip_normal")), 0),
    Line("Phase error after a counter upset, hardened / normal (ps), project row", "at most 100",
         (Figure("upset", "upset_count_phase_ps_hard", "upset_count_phase_hard"),
          Figure("upset", "upset_count_phase_ps_normal", "upset_count_phase_normal")), 1),
    Line("Recovery from a prescaler upset, hardened / normal (us), project row", "at most 1.2",
         (Figure("upset", "upset_recovery_hard_us", "upset_recovery_hard"),
          Figure("upset", "upset_recovery_normal_us", "upset_recovery_normal")), 3),
)


# the table

def cell(line, corner, rows, printed):
    values = [value(figure, corner, rows, printed) for figure in line.figures]
    return " / ".join("missing" if one is None else f"{one:.{line.digits}f}" for one in values)


def table(rows, printed):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for line in LINES:
        cells = [cell(line, corner, rows, printed) for corner in CORNERS]
        lines.append(f"| {line.title} | {line.limit} | " + " | ".join(cells) + " |")
    return lines


# comparison

def read_table(path):
    """{row title: {"Limit" or corner: cell}} from the first markdown table with a Row column."""
    header, found = None, {}
    for text in Path(path).read_text().splitlines():
        if not text.startswith("|"):
            if header:
                break
            continue
        cells = [part.strip() for part in text.strip().strip("|").split("|")]
        if header is None:
            if cells[:2] == ["Row", "Limit"]:
                header = cells
        elif set(text) <= set("|-: "):
            continue
        elif len(cells) != len(header):
            raise InputError(f"{path}: a row with {len(cells)} cells under a header of {len(header)}: {text}")
        else:
            found[cells[0]] = dict(zip(header[1:], cells[1:]))
    if header is None:
        raise InputError(f"{path} holds no table with Row and Limit columns")
    return found


def change(line, old, new):
    """(difference text, verdict text, fails) for one differing cell."""
    olds, news = old.split(" / "), new.split(" / ")
    numbers = [(number(a), number(b)) for a, b in zip(olds, news)] if len(olds) == len(news) else []
    if not numbers or any(a is None or b is None for a, b in numbers):
        return "", "" if line.tolerance is None else "not comparable", line.tolerance is not None
    differences = [b - a for a, b in numbers]
    text = " / ".join(f"{one:+.{line.digits}f}" for one in differences)
    if line.tolerance is None:
        return text, "", False
    # a change of exactly the tolerance is within it, whatever the float error of the subtraction
    over = any(abs(one) > line.tolerance + 1e-9 for one in differences)
    return text, ("exceeds " if over else "within ") + f"{line.tolerance:g}", over


def compare(old_rows, new_lines):
    new_rows = {}
    for text in new_lines[2:]:
        cells = [part.strip() for part in text.strip().strip("|").split("|")]
        new_rows[cells[0]] = dict(zip(["Limit", *CORNERS], cells[1:]))
    out = ["| Row | Column | Old | New | Difference | Tolerance |", "|---|---|---|---|---|---|"]
    fails = False
    for line in LINES:
        old, new = old_rows.get(line.title), new_rows[line.title]
        if old is None:
            out.append(f"| {line.title} | | not in the old table | | | |")
            fails |= line.tolerance is not None
            continue
        for column in ["Limit", *CORNERS]:
            before, after = old.get(column, "missing"), new[column]
            if before == after:
                continue
            text, verdict, failed = change(line, before, after) if column != "Limit" else ("", "", False)
            fails |= failed
            out.append(f"| {line.title} | {column} | {before} | {after} | {text} | {verdict} |")
    for title in old_rows.keys() - new_rows.keys():
        out.append(f"| {title} | | | not in the new table | | |")
    return out, fails


def main(argv=None):
    parser = argparse.ArgumentParser(description="The README's results table from the run folders of a sign-off.")
    parser.add_argument("roots", nargs="+", type=Path, help="signoff output folders, e.g. build/signoff/kulm_clock")
    parser.add_argument("--compare", type=Path, metavar="OLD.md", help="list the cells that differ from this table")
    args = parser.parse_args(argv)
    try:
        rows, printed = read_roots(args.roots)
        lines = table(rows, printed)
        old = read_table(args.compare) if args.compare else None
    except (InputError, OSError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if old is None:
        return 0
    differences, fails = compare(old, lines)
    print()
    print("\n".join(differences))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
