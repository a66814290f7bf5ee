#!/usr/bin/env python3
"""Whole-PLL figures of one run against a reference run of the same circuit.

    step_compare.py REFERENCE CANDIDATE [CANDIDATE ...]

Each folder is a `signoff sim --out` folder of the lock bench (both modes) and of the
strike bench at the same corners: a step setting against the reference setting, or the
co-simulated divider against its transistors. Differences are printed against the step
study's tolerances, and a candidate holds where every difference is inside them. Every
reference cycle whose phase error differs by more than 2 ps is listed, with the co-simulated
divider's late clock edges ("time reversal") in the reference period before it.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PHASE_PS = 2.0
AVERAGE_MV = 0.2
RECOVERY_NS = 1.0
PEAK_MV = 1.0
SPO_PS = 2.0
FOUT_MHZ = 0.01
EDGE_PS = 100.0
EDGE_MV = 3.0

CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
POINTS = re.compile(r"^Transient timepoints = (\d+)", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SETTING = re.compile(r"_(tmax|bypass|rtol|gear)_[^_]+")
REVERSAL = re.compile(r"^Error: time reversal \(([-+.eE0-9]+)->([-+.eE0-9]+)\) in Icarus Shim VPI!$", re.M)


class StudyError(Exception):
    pass


def cost(folder, patterns):
    """Analysis seconds and time points of the whole-PLL ngspice logs of a run.

    The analysis time is wall-clock time, which the study's runs, sharing the machine
    unevenly, stretch differently; the time points are what a setting changes.
    """
    total = points = 0.0
    logs = sorted(log for pattern in patterns for log in folder.glob(pattern))
    if not logs:
        raise StudyError(f"{folder}: no {' or '.join(patterns)}")
    for log in logs:
        text = log.read_text(errors="replace")
        # rusage counts on from the last reset, so each run of rising values adds its last one
        values = [float(value) for value in CPU.findall(text)]
        counts = [float(value) for value in POINTS.findall(text)]
        if not values or not counts:
            raise StudyError(f"{log}: no analysis time or time points printed")
        total += sum(value for value, after in zip(values, values[1:] + [0.0]) if after < value)
        points += sum(value for value, after in zip(counts, counts[1:] + [0.0]) if after < value)
    return total, points


def cycles(waves):
    """Cycle averages and phase errors on every reference edge with a whole window."""
    time = waves["time"]
    threshold = float(np.max(waves["vref"])) / 2
    ref_edges, div_edges = measure.centred_on_reference(time, waves["vref"], waves["vdiv"], threshold)
    centres, averages = measure.cycle_averages(time, waves["vctl"], ref_edges)
    return centres, averages, measure.phase_errors(centres, div_edges)


def first_edge(waves):
    time = waves["time"]
    edges = measure.rising_edges(time, waves["vdiv"], float(np.max(waves["vref"])) / 2)
    return float(edges[0]) if len(edges) else None


def reversals(log):
    """Times and sizes, in seconds, of the co-simulated divider's late clock edges in one log."""
    if not log.is_file():
        return []
    return [(float(before), float(before) - float(after)) for before, after in REVERSAL.findall(log.read_text(errors="replace"))]


def lock_run(folder):
    waves = measure.read_waveforms(folder / "lock.dat", measure.LOCK_COLUMNS)
    figures = measure.lock_figures(waves)
    centres, averages, errors = cycles(waves)
    return {"figures": figures, "centres": centres, "averages": averages, "errors": errors,
            "first_edge": first_edge(waves), "reversals": reversals(folder / "lock.log"),
            "end_us": float(waves["time"][-1]) * 1e6, "cost": cost(folder, ["run.log", "lock.log"])}


def differing_cycles(reference, candidate, late):
    """Reference cycles whose phase error differs by more than the tolerance, each with the late
    clock edges of the reference period before it."""
    count = min(len(reference["centres"]), len(candidate["centres"]))
    listed = []
    for index in range(count):
        a, b = reference["errors"][index], candidate["errors"][index]
        if not (np.isfinite(a) and np.isfinite(b)) or abs(b - a) * 1e12 <= PHASE_PS:
            continue
        centre = reference["centres"][index]
        near = [(t, size) for t, size in late if centre - measure.REF_PERIOD < t <= centre]
        listed.append((centre, (b - a) * 1e12, near))
    return listed


def show_cycles(listed):
    for centre, difference, near in listed:
        late = ", ".join(f"{t * 1e9:.3f} ns ({size * 1e12:.2f} ps)" for t, size in near) or "none"
        print(f"    cycle at {centre * 1e9:9.3f} ns: phase error differs by {difference:+8.2f} ps; late clock edges: {late}")


def compare_lock(reference, candidate):
    """Differences over the locked tail, from the reference's lock edge to the shorter run's end."""
    rows = {}
    found = reference["figures"]["lock_time_us"]
    other = candidate["figures"]["lock_time_us"]
    if found is None or other is None:
        return {"verdict": "no lock in " + ("reference" if found is None else "candidate")}
    count = min(len(reference["centres"]), len(candidate["centres"]))
    tail = np.nonzero(reference["centres"][:count] >= found * 1e-6 - 1e-12)[0]
    if len(tail) == 0:
        return {"verdict": "no common locked cycle"}
    errors = np.abs(candidate["errors"][tail] - reference["errors"][tail]) * 1e12
    averages = np.abs(candidate["averages"][tail] - reference["averages"][tail]) * 1e3
    rows["phase_ps"] = float(np.max(errors))
    rows["average_mv"] = float(np.max(averages))
    a, b = reference["first_edge"], candidate["first_edge"]
    rows["first_edge_ps"] = None if a is None or b is None else abs(b - a) * 1e12

    # acquisition, for the record only
    head = np.arange(tail[0])
    if len(head):
        rows["acquisition_phase_ps"] = float(np.nanmax(np.abs(candidate["errors"][head] - reference["errors"][head]))) * 1e12
        rows["acquisition_average_mv"] = float(np.max(np.abs(candidate["averages"][head] - reference["averages"][head]))) * 1e3

    # a one-cycle move only where the reference's deciding cycle sits near a limit
    cycles_apart = round((other - found) / (measure.REF_PERIOD * 1e6))
    rows["lock_cycles"] = cycles_apart
    deciding = np.nonzero(np.isclose(reference["centres"], found * 1e-6, atol=1e-12))[0]
    near = False
    if len(deciding) and deciding[0] > 0:
        edge = deciding[0] - 1
        value = measure.lock_value(reference["averages"])
        near = (abs(abs(reference["errors"][edge]) - measure.PHASE_LIMIT) * 1e12 <= PHASE_PS
                or abs(abs(reference["averages"][edge] - value) - measure.BAND) * 1e3 <= AVERAGE_MV)
    for name in ("phase_error_ps", "spo_ps", "fout_mhz"):
        a, b = reference["figures"][name], candidate["figures"][name]
        rows[name] = None if a is None or b is None else abs(b - a)
    holds = (rows["phase_ps"] <= PHASE_PS and rows["average_mv"] <= AVERAGE_MV
             and rows["first_edge_ps"] is not None and rows["first_edge_ps"] <= PHASE_PS
             and (cycles_apart == 0 or (abs(cycles_apart) == 1 and near))
             and rows["spo_ps"] is not None and rows["spo_ps"] <= SPO_PS
             and rows["phase_error_ps"] is not None and rows["phase_error_ps"] <= PHASE_PS
             and rows["fout_mhz"] is not None and rows["fout_mhz"] <= FOUT_MHZ)
    rows["verdict"] = "holds" if holds else "fails"
    return rows


def strike_run(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise StudyError(f"{folder}: no command.log")
    figures = {name: value for name, value in FIGURE.findall(log.read_text(errors="replace"))}
    run = {"figures": figures, "cost": cost(folder, ["held_*.log", "snap_*.log", "strike_*.log"])}
    for mode in ("hard", "normal"):
        waves = measure.read_waveforms(folder / f"strike_{mode}.dat", measure.STRIKE_COLUMNS)
        centres, averages, errors = cycles(waves)
        run[mode] = {"centres": centres, "averages": averages, "errors": errors,
                     "reversals": reversals(folder / f"strike_{mode}.log")}
    return run


def compare_strike(reference, candidate):
    rows = {}
    tolerances = {"firstedge_hard_ps": PHASE_PS, "firstedge_normal_ps": PHASE_PS,
                  "recovery_hard_us": RECOVERY_NS * 1e-3, "recovery_normal_us": RECOVERY_NS * 1e-3,
                  "peak_hard_mv": PEAK_MV, "peak_normal_mv": PEAK_MV}
    holds = True
    for name, tolerance in tolerances.items():
        try:
            a, b = float(reference["figures"][name]), float(candidate["figures"][name])
        except (KeyError, ValueError):
            rows[name] = None
            holds = False
            continue
        rows[name] = abs(b - a) * (1e3 if name.endswith("_us") else 1)
        holds = holds and abs(b - a) <= tolerance
    for mode in ("hard", "normal"):
        listed = differing_cycles(reference[mode], candidate[mode], candidate[mode]["reversals"])
        rows[f"cycles_{mode}"] = listed
        rows[f"late_edges_{mode}"] = len(candidate[mode]["reversals"])
    rows["verdict"] = "holds" if holds else "fails"
    return rows


def runs(root, bench):
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise StudyError(f"{folder}: no runs")
    # the same corner and mode under any setting
    return {SETTING.sub("", run.name): run for run in sorted(folder.iterdir()) if run.is_dir()}


def show(setting, bench, run, cost, reference_cost, rows):
    parts = [f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
             for key, value in rows.items() if key != "verdict" and not key.startswith("cycles")]
    (seconds, points), (_, reference_points) = cost, reference_cost
    print(f"{setting:14s} {bench:6s} {run:14s} {points:8.0f} points ({points / reference_points:5.2f} of reference), "
          f"analysis {seconds:7.1f} s  {rows['verdict']:6s} {' '.join(parts)}")
    for key, listed in rows.items():
        if key.startswith("cycles") and listed:
            print(f"  {key}:")
            show_cycles(listed)


def setting(root):
    """The setting's name from SETTING/BENCH/CORNER, as the step study laid its runs out."""
    return root.parent.parent.name if len(root.parts) >= 3 else root.name


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    reference_root = Path(argv[1])
    status = 0
    for root in [reference_root] + [Path(name) for name in argv[2:]]:
        for bench, read, compare in (("lock", lock_run, compare_lock), ("strike", strike_run, compare_strike)):
            try:
                reference_runs = runs(reference_root, bench)
                candidate_runs = runs(root, bench)
            except StudyError:
                continue
            for name, folder in candidate_runs.items():
                try:
                    if name not in reference_runs:
                        raise StudyError(f"{root}: {bench} {name} has no reference run")
                    reference = read(reference_runs[name])
                    candidate = read(folder)
                    rows = compare(reference, candidate)
                    if bench == "lock":
                        rows["end_us"] = candidate["end_us"]
                        rows["lock_time_us"] = candidate["figures"]["lock_time_us"]
                        rows["late_edges"] = len(candidate["reversals"])
                        rows["cycles"] = differing_cycles(reference, candidate, candidate["reversals"])
                    show(setting(root), bench, name, candidate["cost"], reference["cost"], rows)
                except (StudyError, measure.WaveformError) as error:
                    print(f"{setting(root):14s} {bench:6s} {name:14s} error: {error}")
                    status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
