#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off or a bench run.

    plots.py SPEC OUT [--cp CP]

SPEC is a spec folder (build/signoff/kulm_clock/spec), OUT the folder the PNGs go to. The
charge pump's curves are read from every cp_mismatch.dat under CP, which is SPEC/cp unless given.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ss_cold_hv", "ff_cold")
MODES = (("normal", "normal mode"), ("hard", "hardened mode"))
MODE_COLOURS = {"normal": "tab:blue", "hard": "tab:red"}
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
                  "ss_cold_hv": "tab:purple", "ff_cold": "tab:green"}
TARGET_MHZ = 480.0
STRIKE_VIEW = (0.15e-6, 1.0e-6)
CP_RANGE = (0.5, 1.1)
MISMATCH_LIMIT_PCT = 3.0


class PlotError(Exception):
    pass


def corner_key(name):
    return (CORNER_ORDER.index(name), "") if name in CORNER_ORDER else (len(CORNER_ORDER), name)


def netlists(folder):
    """What the run simulated, from the cell list that signoff writes into cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the netlists of the run are unknown")
    cells = [line[2:].strip() for line in path.read_text(errors="replace").splitlines()[1:]
             if line.startswith("* ")]
    if not cells:
        raise PlotError(f"{path}: lists no cells")
    extracted = [cell for cell in cells if cell.endswith("extracted by Magic")]
    if not extracted:
        return "schematic"
    if len(extracted) == len(cells):
        return "extracted layout"
    return "extracted drawn blocks"


def colour(corner, index):
    return CORNER_COLOURS.get(corner, f"C{index % 10}")


def new_figure(columns=1, sharey=False):
    figure, axes = plt.subplots(1, columns, figsize=(8, 3.5), dpi=100, sharey=sharey)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots.py: wrote {path}")


def reference_cycles(waves):
    threshold = float(np.max(waves["vref"])) / 2
    ref_edges, div_edges = measure.centred_on_reference(waves["time"], waves["vref"], waves["vdiv"], threshold)
    if len(ref_edges) < measure.WINDOW_CYCLES:
        raise PlotError(f"only {len(ref_edges)} reference edges")
    centres, averages = measure.cycle_averages(waves["time"], waves["vctl"], ref_edges)
    return ref_edges, div_edges, centres, averages


# lock transients

def plot_lock(spec, out, corner="tt"):
    runs = {}
    for mode, hard in (("normal", 0), ("hard", 1)):
        folder = spec / "lock" / f"{corner}_hard_{hard}"
        waves = measure.read_waveforms(folder / "lock.dat", measure.LOCK_COLUMNS)
        try:
            runs[mode] = (waves, *reference_cycles(waves))
        except PlotError as error:
            raise PlotError(f"{folder / 'lock.dat'}: {error}") from None
    source = netlists(spec / "lock" / f"{corner}_hard_0")

    figure, (left, right) = new_figure(2)
    for mode, label in MODES:
        waves, ref_edges, div_edges, centres, averages = runs[mode]
        errors = measure.phase_errors(ref_edges, div_edges)
        if not np.any(np.isfinite(errors)):
            raise PlotError(f"{spec / 'lock'}: no feedback edges in {label}")
        left.plot(waves["time"] * 1e6, waves["vctl"], color=MODE_COLOURS[mode], lw=0.4, alpha=0.3)
        left.plot(centres * 1e6, averages, color=MODE_COLOURS[mode], lw=1.2, label=label)
        right.plot(ref_edges * 1e6, errors * 1e12, ".", ms=2.5, color=MODE_COLOURS[mode], label=label)

    left.set_xlabel("time (us)")
    left.set_ylabel("Vc (V)")
    left.set_title("Vc, cycle-averaged over raw", fontsize=9)
    left.legend(fontsize=8)
    left.grid(alpha=0.3)

    limit = measure.PHASE_LIMIT * 1e12
    for sign in (1, -1):
        right.axhline(sign * limit, color="grey", ls="--", lw=0.8)
    right.set_yscale("symlog", linthresh=10)
    right.set_ylim(-3e4, 3e4)
    right.set_xlabel("time (us)")
    right.set_ylabel("phase error (ps)")
    right.set_title(f"phase error per reference cycle, \u00b1{limit:.0f} ps dashed", fontsize=9)
    right.legend(fontsize=8, loc="lower right")
    right.grid(alpha=0.3)

    figure.suptitle(f"Lock from Vc = 0.8 V at {corner} ({source})", fontsize=10)
    save(figure, out / "lock.png")


# strike recovery

def plot_strike(spec, out, corner="tt"):
    folder = spec / "strike" / corner
    source = netlists(folder)
    figure, axes = new_figure(2, sharey=True)
    low, high = STRIKE_VIEW
    for axis, (mode, label) in zip(axes, MODES):
        path = folder / f"strike_{mode}.dat"
        waves = measure.read_waveforms(path, measure.STRIKE_COLUMNS)
        try:
            _, _, centres, averages = reference_cycles(waves)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        value = measure.lock_value(averages)
        if value is None or waves["time"][-1] < high:
            raise PlotError(f"{path}: too short for a lock value and the view to {high * 1e6:g} us")

        time = waves["time"]
        shown = (time >= low) & (time <= high)
        kept = (centres >= low) & (centres <= high)
        band = measure.BAND * 1e3
        axis.axhspan(-band, band, color="tab:green", alpha=0.2, label=f"\u00b1{band:.0f} mV of lock")
        axis.plot(time[shown] * 1e6, (waves["vctl"][shown] - value) * 1e3,
                  color=MODE_COLOURS[mode], lw=0.4, alpha=0.35, label="raw")
        axis.plot(centres[kept] * 1e6, (averages[kept] - value) * 1e3, "o-",
                  color=MODE_COLOURS[mode], ms=2.5, lw=1.2, label="cycle-averaged")
        axis.axvline(measure.STRIKE_TIME * 1e6, color="grey", ls=":", lw=0.8)

        found = measure.recovery(centres, averages, value, measure.STRIKE_TIME)
        recovered = "never" if found is None else f"{found * 1e6:.3f} us"
        axis.set_title(f"{label}, lock at {value:.4f} V, back in {recovered}", fontsize=9)
        axis.set_xlim(low * 1e6, high * 1e6)
        axis.set_xlabel("time (us)")
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)

    axes[0].set_ylabel("Vc - lock value (mV)")
    figure.suptitle(f"Vc after a 0.2 pC strike at {measure.STRIKE_TIME * 1e6:g} us, {corner} ({source})",
                    fontsize=10)
    save(figure, out / "strike.png")


# tuning curves

def read_f_top(path):
    for line in path.read_text(errors="replace").splitlines():
        name, sep, value = line.partition("=")
        if sep and name.strip() == "f_top_mhz":
            try:
                return float(value)
            except ValueError:
                raise PlotError(f"{path}: unreadable line: {line.strip()}") from None
    raise PlotError(f"{path}: no f_top_mhz line")


def plot_vco(spec, out):
    folders = sorted((path for path in (spec / "vco").glob("*") if path.is_dir()), key=lambda p: corner_key(p.name))
    if not folders:
        raise PlotError(f"{spec / 'vco'}: no corner folders")
    sources = {netlists(folder) for folder in folders}

    figure, axis = new_figure()
    for index, folder in enumerate(folders):
        points, _ = measure.read_vco_log(folder / "run.log")
        f_top = read_f_top(folder / "run.log")
        points = measure.curve(points)
        vc, frequency = map(np.array, zip(*points))

        # the top point is the run at vc = vdd, far right of the tuning range
        top = int(np.argmax(vc))
        if abs(frequency[top] - f_top) > 1e-3 * f_top:
            raise PlotError(f"{folder / 'run.log'}: f_top_mhz {f_top:g} is not the point at the highest Vc")
        body = np.arange(len(vc)) != top
        line_colour = colour(folder.name, index)
        axis.plot(vc[body], frequency[body], "o-", ms=3, lw=1.2, color=line_colour, label=folder.name)
        axis.plot([vc[body][-1], vc[top]], [frequency[body][-1], f_top], ":", lw=1, color=line_colour)
        axis.plot(vc[top], f_top, "^", ms=6, color=line_colour)

    axis.axhline(TARGET_MHZ, color="grey", ls="--", lw=0.8)
    axis.text(0.52, TARGET_MHZ + 5, f"{TARGET_MHZ:.0f} MHz", fontsize=8, color="grey")
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"VCO tuning curves, f_top at Vc = vdd as triangles ({', '.join(sorted(sources))})",
                   fontsize=10)
    axis.legend(fontsize=8, loc="lower right", ncol=2)
    axis.grid(alpha=0.3)
    save(figure, out / "vco_tuning.png")


# charge-pump matching

RUN_NAME = re.compile(r"^(?P<corner>.+?)(?:_hard_(?P<hard>[01])(?:\.0)?)?(?:_sample_(?P<sample>\d+))?$")


def read_mismatch(path):
    lines = path.read_text(errors="replace").splitlines()
    if not lines or len(lines[0].split()) != 2 or lines[0].split()[1] != "mismatch":
        raise PlotError(f"{path}: header is not a sweep and mismatch")

    # a dc sweep has no time column, which read_waveforms needs
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not two finite columns of at least two rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the sweep does not rise")
    return data[:, 0], data[:, 1]


def cp_runs(folder):
    runs = []
    for path in sorted(folder.rglob("cp_mismatch.dat")):
        match = RUN_NAME.match(path.parent.name)
        if not match:
            raise PlotError(f"{path}: run folder name {path.parent.name} is not CORNER[_hard_N][_sample_N]")
        vout, mismatch = read_mismatch(path)
        if vout[0] > CP_RANGE[0] + 1e-6 or vout[-1] < CP_RANGE[1] - 1e-6:
            raise PlotError(f"{path}: sweep {vout[0]:g} to {vout[-1]:g} V does not cover the range")
        runs.append({"corner": match["corner"], "hard": int(match["hard"] or 0),
                     "sample": int(match["sample"] or 0), "vout": vout, "mismatch": mismatch,
                     "source": netlists(path.parent)})
    if not runs:
        raise PlotError(f"{folder}: no cp_mismatch.dat in any run folder")
    return runs


def plot_cp(folder, out):
    runs = cp_runs(folder)
    figure, axis = new_figure()

    samples = [run for run in runs if run["sample"] > 0 and run["corner"] == "tt"]
    for hard, label in ((0, "normal mode"), (1, "hardened mode")):
        chosen = [run for run in samples if run["hard"] == hard]
        if not chosen:
            continue
        vout = chosen[0]["vout"]
        if any(len(run["vout"]) != len(vout) or np.any(run["vout"] != vout) for run in chosen):
            raise PlotError(f"{folder}: the tt samples were not swept at the same points")
        stack = np.array([run["mismatch"] for run in chosen])
        text = f"tt, spread of {len(chosen)} mismatch samples, {label}"
        if hard == 0:
            axis.fill_between(vout, stack.min(axis=0), stack.max(axis=0), color="grey", alpha=0.3, lw=0,
                              label=text)
        else:
            axis.plot(vout, stack.max(axis=0), "--", color="dimgrey", lw=1, label=text)
            axis.plot(vout, stack.min(axis=0), "--", color="dimgrey", lw=1)

    # fall back to the lowest sample, because a sign-off holds only mismatch samples
    nominal = [run for run in runs if run["sample"] == 0]
    if not nominal:
        nominal = [run for run in runs if run["sample"] == min(r["sample"] for r in runs)]
    corners = sorted({run["corner"] for run in nominal}, key=corner_key)
    for index, corner in enumerate(corners):
        for run in sorted((run for run in nominal if run["corner"] == corner), key=lambda r: r["hard"]):
            label = corner if run["hard"] == 0 else None
            axis.plot(run["vout"], run["mismatch"], "-" if run["hard"] == 0 else "--",
                      lw=1.2, color=colour(corner, index), label=label)

    axis.set_ylim(0, max(1.35 * MISMATCH_LIMIT_PCT, axis.get_ylim()[1]))
    axis.axhline(MISMATCH_LIMIT_PCT, color="grey", ls="--", lw=0.8)
    axis.text(CP_RANGE[1] - 0.01, MISMATCH_LIMIT_PCT - 0.05, f"{MISMATCH_LIMIT_PCT:g} % limit", fontsize=8,
              color="grey", ha="right", va="top")
    axis.set_xlim(*CP_RANGE)
    axis.set_xlabel("Vc (V)")
    axis.set_ylabel("|Iup - Idn| / mean (%)")
    sample_word = "nominal devices" if nominal[0]["sample"] == 0 else f"mismatch sample {nominal[0]['sample']}"
    sources = ", ".join(sorted({run["source"] for run in runs}))
    axis.set_title(f"Charge-pump up/down mismatch, {sample_word}, hardened dashed ({sources})", fontsize=10)
    axis.legend(fontsize=8, loc="upper left", ncol=3)
    axis.grid(alpha=0.3)
    save(figure, out / "cp_mismatch.png")


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__.strip().splitlines()[0])
    parser.add_argument("spec", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--cp", type=Path, help="folder searched for cp_mismatch.dat (default SPEC/cp)")
    options = parser.parse_args(argv[1:])
    if not options.spec.is_dir():
        print(f"plots.py: {options.spec}: no such folder", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)

    jobs = (
        ("lock.png", lambda: plot_lock(options.spec, options.out)),
        ("strike.png", lambda: plot_strike(options.spec, options.out)),
        ("vco_tuning.png", lambda: plot_vco(options.spec, options.out)),
        ("cp_mismatch.png", lambda: plot_cp(options.cp or options.spec / "cp", options.out)),
    )
    failed = []
    for name, job in jobs:
        try:
            job()
        except (PlotError, measure.WaveformError) as error:
            plt.close("all")
            print(f"plots.py: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots.py: {len(failed)} of {len(jobs)} plots not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
