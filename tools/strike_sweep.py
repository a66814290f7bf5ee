#!/usr/bin/env python3
"""Sweep the loop model over strike charge and strike timing, in both modes and both polarities.

    strike_sweep.py MODEL_LOG OUT_CSV [--plot OUT_PNG] [--jobs N]

MODEL_LOG is the output of the model bench (its block parameters are read from it).
Charges from 0.05 to 1 pC at the benches' strike time, and 0.2 pC at eight times across one
reference period. The results gate nothing.
"""

import argparse
import csv
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import measure  # noqa: E402

CHARGES = (0.05e-12, 0.1e-12, 0.2e-12, 0.5e-12, 1.0e-12)
BENCH_TIME = 200e-9
PHASES = [150e-9 + k * 6.25e-9 for k in range(1, 9)]
NEEDED = ("v480_v", "kvco_mhz_per_v", "f_top_mhz", "c1_pf", "c2_pf", "t_reset_ps")


def block_parameters(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    modes = [f"{kind}_{mode}_{unit}" for mode in ("hard", "normal")
             for kind, unit in (("ip_up", "ua"), ("ip_down", "ua"), ("rp", "kohm"))]
    missing = [name for name in (*NEEDED, *modes) if name not in figures]
    if missing:
        raise SystemExit(f"strike_sweep.py: {path} lacks {', '.join(missing)}")
    return figures


def plusargs(figures, mode, charge, time):
    return [
        f"+mode={mode}",
        f"+ip_up={figures[f'ip_up_{mode}_ua'] * 1e-6}",
        f"+ip_down={figures[f'ip_down_{mode}_ua'] * 1e-6}",
        f"+rp={figures[f'rp_{mode}_kohm'] * 1e3}",
        f"+c1={figures['c1_pf'] * 1e-12}",
        f"+c2={figures['c2_pf'] * 1e-12}",
        f"+v480={figures['v480_v']}",
        f"+kvco={figures['kvco_mhz_per_v'] * 1e6}",
        f"+f_top={figures['f_top_mhz'] * 1e6}",
        f"+t_reset={figures['t_reset_ps'] * 1e-12}",
        f"+vc_start={figures['v480_v']}",
        f"+phase_start={-480e6 * 5e-9}",
        f"+strike_q={charge}",
        f"+strike_time={time}",
        "+stop=2.5e-6",
    ]


def run(work, binary, figures, case):
    mode, charge, time = case
    prefix = work / f"{mode}_{charge:+.3e}_{time:.4e}"
    subprocess.run(["vvp", "-n", str(binary), f"+out={prefix}", *plusargs(figures, mode, charge, time)],
                   check=True, capture_output=True)
    result = loop.model_figures(prefix, strike_time=time)
    for path in prefix.parent.glob(prefix.name + "_*.dat"):
        path.unlink()
    return result


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for mode, style in (("hard", "-"), ("normal", "--")):
        for polarity, marker in ((-1, "o"), (1, "s")):
            picked = [r for r in rows if r["mode"] == mode and r["polarity"] == polarity]
            charges = [r for r in picked if r["strike_ns"] == BENCH_TIME * 1e9]
            charges.sort(key=lambda r: r["charge_pc"])
            label = f"{mode}, {'nmos' if polarity < 0 else 'pmos'} hit"
            left.plot([r["charge_pc"] for r in charges], [r["recovery_ns"] for r in charges], style,
                      marker=marker, label=label)
            phases = [r for r in picked if r["charge_pc"] == 0.2]
            phases.sort(key=lambda r: r["before_edge_ns"])
            right.plot([r["before_edge_ns"] for r in phases], [r["recovery_ns"] for r in phases], style,
                       marker=marker, label=label)
    left.set_xscale("log")
    left.set_xlabel("strike charge (pC)")
    left.set_ylabel("recovery (ns)")
    left.set_title("at 5 ns before a reference edge", fontsize=9)
    right.set_xlabel("strike before the next reference edge (ns)")
    right.set_title("0.2 pC", fontsize=9)
    left.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("model_log")
    parser.add_argument("csv")
    parser.add_argument("--plot")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    figures = block_parameters(args.model_log)

    cases = []
    for mode in ("hard", "normal"):
        for polarity in (-1, 1):
            for charge in CHARGES:
                cases.append((mode, polarity * charge, BENCH_TIME))
            for time in PHASES:
                if time != BENCH_TIME:
                    cases.append((mode, polarity * 0.2e-12, time))

    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        binary = work / "run.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "kulm_loop.sv"),
                        str(ROOT / "model" / "kulm_loop_run.sv")], check=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda case: run(work, binary, figures, case), cases))

    rows = []
    for (mode, charge, time), result in zip(cases, results):
        edge = 5e-9 + 50e-9 * (int((time - 5e-9) // 50e-9) + 1)
        recovery = result["recovery_us"]
        rows.append({
            "mode": mode,
            "polarity": 1 if charge > 0 else -1,
            "charge_pc": round(abs(charge) * 1e12, 4),
            "strike_ns": round(time * 1e9, 4),
            "before_edge_ns": round((edge - time) * 1e9, 4),
            "recovery_ns": None if recovery is None else round(recovery * 1e3, 2),
            "peak_mv": None if result["peak_mv"] is None else round(result["peak_mv"], 2),
        })
    with open(args.csv, "w", newline="") as handle:
        handle.write(f"# generated by tools/strike_sweep.py from {args.model_log}; loop model, not transistors\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: ("missing" if v is None else v) for k, v in row.items()})
    if args.plot:
        plot([r for r in rows if r["recovery_ns"] is not None], args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
