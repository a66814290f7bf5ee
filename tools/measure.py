#!/usr/bin/env python3
"""Waveform figures of the KULM-CLOCK benches.

    measure.py lock DIR                     lock.dat in DIR
    measure.py strike DIR                   strike_hard.dat and strike_normal.dat in DIR
    measure.py held DIR NAME TAKEN DELAY    NAME.div in DIR, a held run snapshot at TAKEN s, the
                                            divider's clk_div to div_out delay DELAY s
    measure.py vco DIR                      vco_point and vco_supply lines of run.log in DIR
    measure.py clk_div DIR                  clk_div_480.dat and clk_div_top.dat in DIR, the divider's clock
                                            and its clock-to-output delay, and clk_div_cosim.dat, the
                                            co-simulated divider's delay against it
    measure.py clk_div_routed DIR           the same without the co-simulated divider
    measure.py lock_reset DIR               lock.dat in DIR, the divider released at 1 us
    measure.py lock_next DIR                where the paused lock run in DIR stops next (next.raw)
    measure.py strike_next DIR MODE         where the paused strike run of MODE in DIR stops next
                                            (strike_MODE_next.raw)
    measure.py upset DIR                    upset_hard.dat and upset_normal.dat in DIR
    measure.py upset_next DIR MODE          where the paused upset run of MODE in DIR stops next
                                            (upset_MODE_next.raw)
    measure.py mode_change DIR              mode_change.dat in DIR, the loop mode toggled twice
    measure.py mode_change_pll DIR          mode_change_pll.dat in DIR, the locked loop's mode toggled twice
    measure.py cpu                          CPU seconds of the ngspice process that runs this command

Figures are printed as `name = value`, and as `name = missing` where they
cannot be found.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

REF_PERIOD = 50e-9
PHASE_LIMIT = 100e-12
BAND = 3e-3
WINDOW_CYCLES = 10
STRIKE_TIME = 0.2e-6
RESET_RELEASE = 1e-6
PRESTRIKE_BAND = 1e-3

# A strike run holds the divider in reset and the reference still until its first reference
# edge, and releases the divider so that its first div_out edge, on the ninth clk_div edge after
# the release, meets that reference edge.
STRIKE_START = 55e-9
STRIKE_LIMIT = 2.0e-6
RELEASE_EDGES = 9

# The lock run pauses at each stop and goes on until its locked tail is 0.3 us longer than
# the ten-cycle window, as a fixed 2.5 us run had for the slowest lock seen, or to 3.5 us,
# where a lock at the row's 3 us still has its window.
LOCK_LIMIT = 3.5e-6
LOCK_MARGIN = 0.3e-6
LOCK_STEP = 0.1e-6

# An upset run flips a tripled counter flop at 215 ns and the prescaler at 0.4 us, and goes
# on 0.25 us past the recovery from the second, or to 1.85 us.
UPSET_COUNT_TIME = 0.2e-6
UPSET_PRESCALER_TIME = 0.4e-6
UPSET_LIMIT = 1.85e-6
UPSET_MARGIN = 0.25e-6

LOCK_COLUMNS = ("time", "vref", "vdiv", "vctl", "vclk", "idd")
STRIKE_COLUMNS = ("time", "vref", "vdiv", "vctl")
HELD_COLUMNS = ("time", "vdiv", "vclk")
MODE_COLUMNS = ("time", "vclk", "vhard")
MODE_PLL_COLUMNS = ("time", "vref", "vdiv", "vctl", "vclk", "vhard")
CLOCK_COLUMNS = ("time", "clk", "vsup")
DIVIDER_COLUMNS = ("time", "clk", "vsup", "toggle", "div")
COSIM_COLUMNS = ("time", "clk", "vsup", "div")

# the kit's slew thresholds, in parts of the supply
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# windows of the vco bench's clk_div files: the refine run's middle level, and the top run
# from after the divider's reset
CLOCK_WINDOWS = {"480": (60e-9, 100e-9), "top": (40e-9, 230e-9)}
CLOCK_CYCLES = 5
DIVIDER_EDGES = 2

# the frequency before a toggle is the mean over this window, which ends at the toggle
MODE_REFERENCE = 100e-9


class WaveformError(Exception):
    pass


def read_waveforms(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: header lacks {', '.join(missing)} (has {' '.join(header) or 'nothing'})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: data[keep, header.index(name)] for name in columns}


def rising_edges(time, signal, threshold):
    """Interpolated times at which signal rises through threshold."""
    below = signal < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, signal, start, stop):
    """Mean of a piecewise-linear signal over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def cycle_averages(time, signal, ref_edges, period=REF_PERIOD):
    """Mean over one reference period centred on each reference edge that has a whole window."""
    centres, values = [], []
    for edge in ref_edges:
        start, stop = edge - period / 2, edge + period / 2
        if start >= time[0] and stop <= time[-1]:
            centres.append(edge)
            values.append(window_mean(time, signal, start, stop))
    return np.array(centres), np.array(values)


def phase_errors(ref_edges, div_edges):
    """Signed time from each reference edge to the nearest feedback edge (positive: feedback late)."""
    if len(div_edges) == 0:
        return np.full(len(ref_edges), np.nan)
    nearest = np.abs(div_edges[None, :] - np.asarray(ref_edges)[:, None]).argmin(axis=1)
    return div_edges[nearest] - ref_edges


def lock_value(averages, cycles=WINDOW_CYCLES):
    if len(averages) < cycles:
        return None
    return float(np.mean(averages[-cycles:]))


def lock_time(centres, averages, errors, value, cycles=WINDOW_CYCLES, phase_limit=PHASE_LIMIT, band=BAND):
    """Reference edge that opens the locked tail of the run, or None.

    Every cycle from that edge to the end must be locked, and the tail must hold at least
    one whole window, so a trajectory that only passes through the band is not lock.
    """
    good = (np.abs(errors) < phase_limit) & (np.abs(averages - value) < band)
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    if len(good) - first < cycles:
        return None
    return float(centres[first])


def recovery(centres, averages, value, strike_time, band=BAND):
    """Time from the strike until the cycle average last leaves the band, or None if it never settles.

    The crossing is interpolated between the last cycle outside the band and the next one.
    """
    after = centres > strike_time
    times, deviation = centres[after], np.abs(averages[after] - value)
    outside = np.nonzero(deviation >= band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return None
    d0, d1 = deviation[last], deviation[last + 1]
    t0, t1 = times[last], times[last + 1]
    crossing = t0 + (d0 - band) * (t1 - t0) / (d0 - d1)
    return float(crossing - strike_time)


def centred_on_reference(time, vref, vdiv, threshold):
    ref_edges = rising_edges(time, vref, threshold)
    div_edges = rising_edges(time, vdiv, threshold)
    return ref_edges, div_edges


def lock_figures(waves):
    time = waves["time"]
    swing = float(np.max(waves["vref"]))
    threshold = swing / 2
    ref_edges, div_edges = centred_on_reference(time, waves["vref"], waves["vdiv"], threshold)
    centres, averages = cycle_averages(time, waves["vctl"], ref_edges)
    errors = phase_errors(centres, div_edges)
    figures = dict.fromkeys(("lock_time_us", "phase_error_ps", "fout_mhz", "spo_ps", "idd_ma", "vco_fmax_mhz"))

    value = lock_value(averages)
    if value is not None:
        found = lock_time(centres, averages, errors, value)
        if found is not None:
            figures["lock_time_us"] = found * 1e6
        last = errors[-WINDOW_CYCLES:]
        if np.all(np.isfinite(last)):
            figures["phase_error_ps"] = float(np.max(np.abs(last))) * 1e12
            figures["spo_ps"] = abs(float(np.mean(last))) * 1e12

    if len(ref_edges) > WINDOW_CYCLES:
        start, stop = ref_edges[-WINDOW_CYCLES - 1], ref_edges[-1]
        clock = rising_edges(time, waves["vclk"], threshold)
        clock = clock[(clock >= start) & (clock <= stop)]
        if len(clock) > 2:
            figures["fout_mhz"] = (len(clock) - 1) / (clock[-1] - clock[0]) / 1e6
        figures["idd_ma"] = abs(window_mean(time, waves["idd"], start, stop)) * 1e3

    # the shortest single output period of the whole run, which the divider must count (DR38)
    periods = np.diff(rising_edges(time, waves["vclk"], threshold))
    if len(periods):
        figures["vco_fmax_mhz"] = 1 / float(np.min(periods)) / 1e6
    return figures


def next_stop(waves, limit=LOCK_LIMIT, margin=LOCK_MARGIN, step=LOCK_STEP, previous=None):
    """Time at which the paused lock run is looked at again, or 0 where it may end.

    previous is where the waveforms ended when the run last paused: a run whose waveforms end
    there still did not advance (a transient that aborted on resuming), and would be resumed for
    ever. The deck's stop is the asked time as ngspice prints it, so only the end is compared.
    """
    now = float(waves["time"][-1])
    if previous is not None and now <= previous:
        raise WaveformError(f"the lock run ended again at {now * 1e6:.6f} us, where it paused "
                            "before: the resumed transient did not advance")
    if now >= limit - step / 100:
        return 0.0
    found = lock_figures(waves)["lock_time_us"]
    if found is None:
        return min(limit, now + step)
    needed = found * 1e-6 + WINDOW_CYCLES * REF_PERIOD + margin
    return 0.0 if now >= needed else min(limit, needed)


def strike_next_stop(waves, strike_time=STRIKE_TIME, limit=STRIKE_LIMIT, margin=LOCK_MARGIN,
                     step=LOCK_STEP, previous=None):
    """Time at which the paused strike run is looked at again, or 0 where it may end.

    The run may end once the recovery is found and the run goes on past it by the ten-cycle
    window that sets the lock value and the lock bench's margin; without a recovery it goes on
    to the limit. previous is as in next_stop.
    """
    now = float(waves["time"][-1])
    if previous is not None and now <= previous:
        raise WaveformError(f"the strike run ended again at {now * 1e6:.6f} us, where it paused "
                            "before: the resumed transient did not advance")
    if now >= limit - step / 100:
        return 0.0
    found = strike_figures(waves, strike_time)["recovery_us"]
    if found is None:
        return min(limit, now + step)
    needed = strike_time + found * 1e-6 + WINDOW_CYCLES * REF_PERIOD + margin
    return 0.0 if now >= needed else min(limit, needed)


def upset_phase(waves):
    """Reference edges from the first locked one, feedback edges and the phase error at each.

    A reference edge counts only while a feedback edge half a period late would still fall
    inside the run.
    """
    time = waves["time"]
    threshold = float(np.max(waves["vref"])) / 2
    ref_edges, div_edges = centred_on_reference(time, waves["vref"], waves["vdiv"], threshold)
    ref_edges = ref_edges[(ref_edges >= STRIKE_START - REF_PERIOD / 2) & (ref_edges <= time[-1] - REF_PERIOD / 2)]
    if len(ref_edges) == 0:
        raise WaveformError("no reference edge in the upset run")
    return ref_edges, div_edges, phase_errors(ref_edges, div_edges)


def upset_settled(ref_edges, errors, flip_time, limit=PHASE_LIMIT):
    """First reference edge after the flip from which the phase error stays under limit, or None."""
    after = ref_edges > flip_time
    edges, late = ref_edges[after], np.abs(errors[after])
    if len(edges) == 0:
        return None
    # a missing feedback edge (nan) is out of limit
    out = np.nonzero(~(late < limit))[0]
    if len(out) == 0:
        return float(flip_time)
    if out[-1] == len(edges) - 1:
        return None
    return float(edges[out[-1] + 1])


def upset_figures(waves, flip_time=UPSET_PRESCALER_TIME, count_time=UPSET_COUNT_TIME, margin=UPSET_MARGIN):
    """Slips, the phase error after each flip and the recovery from the prescaler's."""
    ref_edges, div_edges, errors = upset_phase(waves)
    counted = div_edges[(div_edges >= ref_edges[0] - REF_PERIOD / 2) & (div_edges <= ref_edges[-1] + REF_PERIOD / 2)]
    slips = abs(len(counted) - len(ref_edges)) + int(np.count_nonzero(~(np.abs(errors) <= REF_PERIOD / 2)))

    def largest(start, stop):
        inside = errors[(ref_edges >= start) & (ref_edges < stop)]
        if len(inside) == 0 or not np.all(np.isfinite(inside)):
            return None
        return float(np.max(np.abs(inside)))

    count = largest(count_time, flip_time)
    peak = largest(flip_time, np.inf)
    settled = upset_settled(ref_edges, errors, flip_time)
    end = float(waves["time"][-1])
    recovery = None if settled is None or end - settled < margin else settled - flip_time
    return {
        "slip_cycles": slips,
        "count_phase_ps": None if count is None else count * 1e12,
        "recovery_us": None if recovery is None else recovery * 1e6,
        "peak_phase_ns": None if peak is None else peak * 1e9,
    }


def upset_next_stop(waves, flip_time=UPSET_PRESCALER_TIME, limit=UPSET_LIMIT, margin=UPSET_MARGIN,
                    step=LOCK_STEP, previous=None):
    """Time at which the paused upset run is looked at again, or 0 where it may end.

    The run ends the margin past the recovery from the prescaler's flip; without one yet it is
    looked at again a step later, up to the limit. previous is as in next_stop.
    """
    now = float(waves["time"][-1])
    if previous is not None and now <= previous:
        raise WaveformError(f"the upset run ended again at {now * 1e6:.6f} us, where it paused "
                            "before: the resumed transient did not advance")
    if now >= limit - step / 100:
        return 0.0
    ref_edges, _, errors = upset_phase(waves)
    settled = upset_settled(ref_edges, errors, flip_time)
    if settled is None:
        return min(limit, now + step)
    needed = settled + margin
    return 0.0 if now >= needed else min(limit, needed)


def write_stop(path, stop):
    """An ASCII raw file with the one value stop_at, which the deck loads."""
    Path(path).write_text("Title: next stop\nDate: -\nPlotname: next\nFlags: real\nNo. Variables: 1\n"
                          f"No. Points: 1\nVariables:\n\t0\tstop_at\tnone\nValues:\n 0\t{stop:.9e}\n")


def read_end(path):
    """Where the lock run's waveforms ended at its last pause, or None before its first."""
    if not Path(path).exists():
        return None
    try:
        return float(Path(path).read_text())
    except ValueError:
        raise WaveformError(f"{path}: no end time") from None


def lock_reset_figures(waves, release=RESET_RELEASE):
    """Lock figures of a start from reset, the lock time counted from the release."""
    figures = lock_figures(waves)
    found = figures.pop("lock_time_us")
    figures["lock_time_from_release_us"] = None if found is None else found - release * 1e6
    time = waves["time"]
    figures["vc_at_release_v"] = float(np.interp(release, time, waves["vctl"])) if time[-1] > release else None
    return figures


def strike_figures(waves, strike_time=STRIKE_TIME):
    """Recovery, peak and the pre-strike state of one strike run."""
    time = waves["time"]
    threshold = float(np.max(waves["vref"])) / 2
    ref_edges, div_edges = centred_on_reference(time, waves["vref"], waves["vdiv"], threshold)
    figures = strike_figures_at(time, waves["vctl"], ref_edges, div_edges, strike_time)
    figures["firstedge_ps"] = float(div_edges[0] - STRIKE_START) * 1e12 if len(div_edges) else None
    return figures


def held_figures(waves, taken, delay, start=STRIKE_START, edges=RELEASE_EDGES, ratio=24):
    """Release time of a strike run from the held run that made its snapshot, and the held run's
    output frequency over each divider period.

    The strike run starts at taken. Its first div_out edge must fall where the held run's does,
    start after taken; that edge is launched by the clk_div edge nearest delay before it, and
    the release falls midway between the two clk_div edges that come edges and edges - 1 before
    the launching one.
    """
    time = waves["time"]
    threshold = float(np.max(waves["vdiv"])) / 2
    div = rising_edges(time, waves["vdiv"], threshold)
    clock = rising_edges(time, waves["vclk"], threshold)
    if len(div) < 2 or len(clock) < edges + 1:
        raise WaveformError("too few div_out or clk_div edges in the held run")
    wanted = div[np.abs(div - (taken + start)).argmin()]
    if abs(wanted - (taken + start)) > REF_PERIOD / 10:
        raise WaveformError(f"no div_out edge near {(taken + start) * 1e9:.3f} ns in the held run")
    launch = int(np.abs(clock - (wanted - delay)).argmin())
    if launch < edges or abs(clock[launch] - (wanted - delay)) > (clock[launch] - clock[launch - 1]) / 2:
        raise WaveformError(f"no clk_div edge launches the div_out edge at {wanted * 1e9:.3f} ns")
    release = (clock[launch - edges] + clock[launch - edges + 1]) / 2 - taken
    if release <= 0:
        raise WaveformError(f"the release falls before the snapshot, {release * 1e9:.3f} ns")
    return {
        "release_ns": release * 1e9,
        "settling_mhz": [ratio / (t1 - t0) / 1e6 for t0, t1 in zip(div[:-1], div[1:])],
        "settling_ns": [t1 * 1e9 for t1 in div[1:]],
    }


def strike_figures_at(time, vctl, ref_edges, div_edges, strike_time=STRIKE_TIME):
    """The same figures from vc and the rising edges (the loop model writes edges, not waveforms)."""
    waves = {"time": time, "vctl": vctl}
    centres, averages = cycle_averages(time, waves["vctl"], ref_edges)
    errors = phase_errors(centres, div_edges)
    figures = dict.fromkeys(("recovery_us", "peak_mv", "prestrike_dev_mv", "prestrike_phase_ps"))

    if time[0] < strike_time < time[-1]:
        before = np.interp(strike_time, time, waves["vctl"])
        after = time >= strike_time
        figures["peak_mv"] = float(np.max(np.abs(waves["vctl"][after] - before))) * 1e3

    value = lock_value(averages)
    settled = np.nonzero(centres + REF_PERIOD / 2 <= strike_time)[0]
    if value is None or len(settled) == 0:
        return figures
    last = settled[-1]
    deviation = averages[last] - value
    figures["prestrike_dev_mv"] = deviation * 1e3
    if np.isfinite(errors[last]):
        figures["prestrike_phase_ps"] = float(errors[last]) * 1e12
    locked = abs(deviation) <= PRESTRIKE_BAND and abs(errors[last]) <= PHASE_LIMIT
    found = recovery(centres, averages, value, strike_time)
    if locked and found is not None:
        figures["recovery_us"] = found * 1e6
    return figures


def edges_both_ways(time, signal, threshold):
    """Interpolated times at which signal crosses threshold, rising or falling."""
    above = signal >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def mode_change_figures(waves, reference=MODE_REFERENCE):
    """The VCO's frequency before each toggle of the loop mode, and the largest move of any one
    period's frequency from it until the next toggle or the end, in percent.

    A period belongs to a toggle's span when it starts at or after the toggle; the reference
    is the mean frequency of the periods that end within the window before the toggle.
    """
    time = waves["time"]
    threshold = float(np.max(waves["vhard"])) / 2
    toggles = edges_both_ways(time, waves["vhard"], threshold)
    figures = {}
    if len(toggles) != 2:
        return dict.fromkeys(("f_normal_mhz", "f_hardened_mhz", "mode_step_rise_pct",
                              "mode_step_fall_pct", "mode_step_pct"))
    clock = rising_edges(time, waves["vclk"], threshold)
    starts, ends = clock[:-1], clock[1:]
    frequency = 1 / (ends - starts)
    bounds = list(toggles) + [clock[-1] + 1]
    steps = []
    for label, name, toggle, stop in (("normal", "rise", toggles[0], bounds[1]),
                                      ("hardened", "fall", toggles[1], bounds[2])):
        before = (ends > toggle - reference) & (ends <= toggle)
        after = (starts >= toggle) & (ends < stop)
        if np.count_nonzero(before) < 2 or not np.any(after):
            figures[f"f_{label}_mhz"] = None
            figures[f"mode_step_{name}_pct"] = None
            steps.append(None)
            continue
        f_ref = np.count_nonzero(before) / float(np.sum(ends[before] - starts[before]))
        step = float(np.max(np.abs(frequency[after] - f_ref))) / f_ref * 100
        figures[f"f_{label}_mhz"] = f_ref / 1e6
        figures[f"mode_step_{name}_pct"] = step
        figures[f"mode_step_{name}_at_ns"] = float(starts[after][np.argmax(np.abs(frequency[after] - f_ref))] - toggle) * 1e9
        steps.append(step)
    figures["mode_step_pct"] = None if None in steps else max(steps)
    return figures


def mode_change_pll_figures(waves, period=REF_PERIOD, cycles=WINDOW_CYCLES, phase_limit=PHASE_LIMIT):
    """The locked loop across each toggle of the loop mode.

    Each divider edge is paired with the reference edge that it followed in the ten cycles
    before the toggle, so the phase error is not wrapped: a pair more than half a reference
    period apart is a cycle slip. The settling time runs from the toggle to the reference edge
    from which every phase error in the span stays under 100 ps.
    """
    time = waves["time"]
    threshold = float(np.max(waves["vref"])) / 2
    toggles = edges_both_ways(time, waves["vhard"], threshold)
    ref_edges, div_edges = centred_on_reference(time, waves["vref"], waves["vdiv"], threshold)
    clock = rising_edges(time, waves["vclk"], threshold)
    names = ("phase_before_ps", "peak_phase_ns", "cycle_slips", "settle_us", "fmin_mhz", "fmax_mhz")
    figures = {}
    for index, label in enumerate(("lower", "raise")):
        result = dict.fromkeys(names)
        if len(toggles) == 2 and len(div_edges):
            toggle = toggles[index]
            stop = toggles[1] if index == 0 else time[-1]
            result = mode_span(result, toggle, stop, ref_edges, div_edges, clock, period, cycles, phase_limit)
        for name, value in result.items():
            stem, unit = name.rsplit("_", 1)
            figures[f"{stem}_{label}_{unit}" if name != "cycle_slips" else f"cycle_slips_{label}"] = value
    return figures


def mode_span(result, toggle, stop, ref_edges, div_edges, clock, period, cycles, phase_limit):
    before = np.nonzero((ref_edges <= toggle) & (ref_edges > toggle - cycles * period))[0]
    if len(before) != cycles:
        return result
    first = before[0]
    offset = int(np.abs(div_edges - ref_edges[first]).argmin()) - first
    if before[0] + offset < 0 or before[-1] + offset >= len(div_edges):
        return result
    result["phase_before_ps"] = float(np.max(np.abs(div_edges[before + offset] - ref_edges[before]))) * 1e12

    span = np.nonzero((ref_edges > toggle) & (ref_edges <= stop))[0]
    span = span[(span + offset >= 0) & (span + offset < len(div_edges))]
    if len(span):
        errors = div_edges[span + offset] - ref_edges[span]
        result["peak_phase_ns"] = float(np.max(np.abs(errors))) * 1e9
        result["cycle_slips"] = float(np.max(np.floor(np.abs(errors) / period + 0.5)))
        bad = np.nonzero(np.abs(errors) >= phase_limit)[0]
        if len(bad) == 0:
            result["settle_us"] = 0.0
        elif bad[-1] < len(span) - 1:
            result["settle_us"] = float(ref_edges[span[bad[-1] + 1]] - toggle) * 1e6

    inside = clock[(clock >= toggle) & (clock <= stop)]
    if len(inside) > 2:
        frequency = 1 / np.diff(inside) / 1e6
        result["fmin_mhz"] = float(np.min(frequency))
        result["fmax_mhz"] = float(np.max(frequency))
    return result


def curve(points):
    """Tuning points (vc, f) sorted by vc, repeats averaged."""
    merged = {}
    for vc, f in points:
        merged.setdefault(round(vc, 6), []).append(f)
    return [(vc, float(np.mean(fs))) for vc, fs in sorted(merged.items())]


def v480(points, target=480.0):
    """First rising crossing of the target frequency, interpolated, or None."""
    points = curve(points)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 < target <= f1:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)
    return None


def frequency_at(points, vc):
    points = curve(points)
    if not points or vc < points[0][0] or vc > points[-1][0]:
        return None
    vcs = [p[0] for p in points]
    return float(np.interp(vc, vcs, [p[1] for p in points]))


def kvco(points, centre, step=0.03):
    """Slope in MHz/V between centre - step and centre + step.

    Taken at the lock point only, because the range end points sit on the offset's floor and
    on the clamp, where the slope is not the loop's.
    """
    if centre is None:
        return None
    low, high = frequency_at(points, centre - step), frequency_at(points, centre + step)
    if low is None or high is None:
        return None
    return (high - low) / (2 * step)


def supply_shift(supplies, target=480.0):
    """Spread of the frequency over the supply runs, in percent of the target."""
    if len(supplies) < 3:
        return None
    fs = [f for _, f in supplies]
    return 100 * (max(fs) - min(fs)) / target


def read_vco_log(path):
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    points, supplies = [], []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] in ("vco_point", "vco_supply"):
            try:
                pair = (float(words[1]), float(words[2]))
            except (IndexError, ValueError):
                raise WaveformError(f"{path}: unreadable line: {line.strip()}")
            (points if words[0] == "vco_point" else supplies).append(pair)
    if not points:
        raise WaveformError(f"{path}: no vco_point lines")
    return points, supplies


def vco_figures(points, supplies):
    centre = v480(points)
    return {"v480_v": centre, "kvco_mhz_per_v": kvco(points, centre), "supply_shift_pct": supply_shift(supplies)}


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def transitions(starts, ends):
    """Time from each end crossing back to the latest start crossing before it."""
    index = np.searchsorted(starts, ends) - 1
    keep = index >= 0
    return ends[keep] - starts[index[keep]]


def clock_figures(waves, start, stop, cycles=CLOCK_CYCLES):
    """Worst 20-80 % rise and fall and the shortest low phase of a clock within [start, stop].

    The thresholds are parts of the supply sampled in the window. The low phase is taken per
    cycle, from a falling mid-supply crossing to the next rise, over that cycle's rise-to-rise
    period, in percent. Fewer than the given number of whole cycles is an error.
    """
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples within {start * 1e9:g} to {stop * 1e9:g} ns")
    time, clk = waves["time"][inside], waves["clk"][inside]
    supply = float(np.median(waves["vsup"][inside]))
    low, mid, high = SLEW_LOW * supply, supply / 2, SLEW_HIGH * supply

    rises = transitions(rising_edges(time, clk, low), rising_edges(time, clk, high))
    falls = transitions(falling_edges(time, clk, high), falling_edges(time, clk, low))
    up, down = rising_edges(time, clk, mid), falling_edges(time, clk, mid)
    lows = []
    for first, second in zip(up[:-1], up[1:]):
        between = down[(down > first) & (down < second)]
        if len(between) != 1:
            raise WaveformError(f"{len(between)} falling edges in the cycle from {first * 1e9:.3f} ns")
        lows.append((second - between[0]) / (second - first))
    if min(len(rises), len(falls), len(lows)) < cycles:
        raise WaveformError(f"fewer than {cycles} whole clock cycles within {start * 1e9:g} to {stop * 1e9:g} ns")
    return {
        "rise_ps": float(np.max(rises)) * 1e12,
        "fall_ps": float(np.max(falls)) * 1e12,
        "low_pct": 100 * min(lows),
        "mhz": (len(up) - 1) / (up[-1] - up[0]) / 1e6,
    }


def divider_delay(waves, start, stop, edges=DIVIDER_EDGES):
    """Mean delay from the rising clk mid-supply crossing that launches each div edge within
    [start, stop] to that edge's crossing, for rising and falling div edges, in seconds.

    The launching clk edge is the last one before the prescaler's toggle rises, and that toggle
    rise is the last one before the div edge.
    """
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples within {start * 1e9:g} to {stop * 1e9:g} ns")
    time = waves["time"][inside]
    mid = float(np.median(waves["vsup"][inside])) / 2
    clocks = rising_edges(time, waves["clk"][inside], mid)
    toggles = rising_edges(time, waves["toggle"][inside], mid)
    delays = {}
    for name, outputs in (("rise", rising_edges(time, waves["div"][inside], mid)),
                          ("fall", falling_edges(time, waves["div"][inside], mid))):
        found = []
        for output in outputs:
            toggle = toggles[toggles < output]
            if not len(toggle):
                continue
            clock = clocks[clocks < toggle[-1]]
            if len(clock):
                found.append(output - clock[-1])
        if len(found) < edges:
            raise WaveformError(f"fewer than {edges} {name} edges of div with their launching clock edge "
                                f"within {start * 1e9:g} to {stop * 1e9:g} ns")
        delays[name] = float(np.mean(found))
    return delays


def cosim_gap(waves, delay, start, stop):
    """Mean clk_div to div_out delay of the co-simulated divider, rising edges within [start, stop],
    less the routed divider's delay, in seconds. Each div_out edge's launching clock edge is the
    one nearest delay before it."""
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    time = waves["time"][inside]
    mid = float(np.median(waves["vsup"][inside])) / 2
    clocks = rising_edges(time, waves["clk"][inside], mid)
    found = []
    for output in rising_edges(time, waves["div"][inside], mid):
        if len(clocks) and clocks[0] < output - delay:
            found.append(output - clocks[np.abs(clocks - (output - delay)).argmin()])
    if len(found) < DIVIDER_EDGES:
        raise WaveformError(f"fewer than {DIVIDER_EDGES} co-simulated div edges within {start * 1e9:g} to {stop * 1e9:g} ns")
    return float(np.mean(found)) - delay


def clk_div_figures(folder, windows=CLOCK_WINDOWS, cosim=True):
    """clk_div at the flops' clock pins near 480 MHz and at f_top, the worst transitions of both,
    the routed divider's clk_div to div_out delay at f_top and, with cosim, the co-simulated
    divider's delay against it."""
    figures = {}
    for point, (start, stop) in windows.items():
        waves = read_waveforms(folder / f"clk_div_{point}.dat", DIVIDER_COLUMNS if point == "top" else CLOCK_COLUMNS)
        clock = clock_figures(waves, start, stop)
        figures[f"clk_div_rise_ps_{point}"] = clock["rise_ps"]
        figures[f"clk_div_fall_ps_{point}"] = clock["fall_ps"]
        figures[f"clk_div_low_pct_{point}"] = clock["low_pct"]
        if point == "480":
            figures["clk_div_mhz_480"] = clock["mhz"]
        else:
            for edge, delay in divider_delay(waves, start, stop).items():
                figures[f"div_delay_{edge}_ns"] = delay * 1e9
            if cosim:
                waves = read_waveforms(folder / "clk_div_cosim.dat", COSIM_COLUMNS)
                figures["div_cosim_gap_ps"] = cosim_gap(waves, figures["div_delay_rise_ns"] * 1e-9, start, stop) * 1e12
    figures["clk_div_rise_ps"] = max(figures[f"clk_div_rise_ps_{point}"] for point in windows)
    figures["clk_div_fall_ps"] = max(figures[f"clk_div_fall_ps_{point}"] for point in windows)
    return figures


def ngspice_cpu(pid=None, proc=Path("/proc")):
    """User and system seconds of the nearest ngspice process above this one.

    ngspice's rusage prints the wall time of its analyses, which a full machine stretches,
    so the run-time profile takes each run's CPU from here.
    """
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        stat = (proc / str(pid) / "stat").read_text()
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    return None


def show(name, value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        print(f"{name} = missing")
    else:
        print(f"{name} = {value:.6g}")


def main(argv):
    if argv[1:] == ["cpu"]:
        used = ngspice_cpu()
        if used is None:
            print("measure.py cpu: not started by ngspice", file=sys.stderr)
            return 1
        print(f"ngspice_cpu_s {used:.2f}")
        return 0
    if len(argv) == 6 and argv[1] == "held":
        try:
            figures = held_figures(read_waveforms(Path(argv[2]) / f"{argv[3]}.div", HELD_COLUMNS),
                                   float(argv[4]), float(argv[5]))
        except (WaveformError, ValueError) as error:
            print(f"measure.py: {error}", file=sys.stderr)
            return 1
        periods = " ".join(f"{f:.3f} ({t:.1f})" for f, t in zip(figures["settling_mhz"], figures["settling_ns"]))
        print(f"settling of {argv[3]}, MHz over each divider period (edge ns): {periods}")
        show("release_ns", figures["release_ns"])
        return 0
    paused = {"strike_next": ("strike", strike_next_stop), "upset_next": ("upset", upset_next_stop)}
    if len(argv) == 4 and argv[1] in paused and argv[3] in ("hard", "normal"):
        bench, next_stop_of = paused[argv[1]]
        folder, stem = Path(argv[2]), f"{bench}_{argv[3]}"
        try:
            waves = read_waveforms(folder / f"{stem}.dat", STRIKE_COLUMNS)
            stop = next_stop_of(waves, previous=read_end(folder / f"{stem}_next.end"))
        except WaveformError as error:
            # the deck's log then fails the bench, and the deck's loop ends
            write_stop(folder / f"{stem}_next.raw", 0.0)
            print(f"Error: {error}")
            return 1
        (folder / f"{stem}_next.end").write_text(f"{float(waves['time'][-1]):.17e}\n")
        write_stop(folder / f"{stem}_next.raw", stop)
        print(f"next stop at {stop * 1e6:.4f} us" if stop else f"{bench} run ends")
        return 0
    if len(argv) != 3 or argv[1] not in ("lock", "lock_next", "lock_reset", "strike", "upset", "vco", "clk_div",
                                         "clk_div_routed", "mode_change", "mode_change_pll"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(argv[2])
    try:
        if argv[1] == "vco":
            for name, value in vco_figures(*read_vco_log(folder / "run.log")).items():
                show(name, value)
        elif argv[1] in ("clk_div", "clk_div_routed"):
            for name, value in clk_div_figures(folder, cosim=argv[1] == "clk_div").items():
                show(name, value)
        elif argv[1] == "mode_change":
            for name, value in mode_change_figures(read_waveforms(folder / "mode_change.dat", MODE_COLUMNS)).items():
                show(name, value)
        elif argv[1] == "mode_change_pll":
            waves = read_waveforms(folder / "mode_change_pll.dat", MODE_PLL_COLUMNS)
            for name, value in mode_change_pll_figures(waves).items():
                show(name, value)
        elif argv[1] == "lock_next":
            waves = read_waveforms(folder / "lock.dat", LOCK_COLUMNS)
            try:
                stop = next_stop(waves, previous=read_end(folder / "lock_next.end"))
            except WaveformError as error:
                # the deck's log then fails the bench, and the deck's loop ends
                write_stop(folder / "next.raw", 0.0)
                print(f"Error: {error}")
                return 1
            (folder / "lock_next.end").write_text(f"{float(waves['time'][-1]):.17e}\n")
            write_stop(folder / "next.raw", stop)
            print(f"next stop at {stop * 1e6:.4f} us" if stop else "lock run ends")
        elif argv[1] == "upset":
            for mode in ("hard", "normal"):
                figures = upset_figures(read_waveforms(folder / f"upset_{mode}.dat", STRIKE_COLUMNS))
                show(f"upset_slip_cycles_{mode}", figures["slip_cycles"])
                show(f"upset_count_phase_ps_{mode}", figures["count_phase_ps"])
                show(f"upset_recovery_{mode}_us", figures["recovery_us"])
                show(f"upset_peak_phase_ns_{mode}", figures["peak_phase_ns"])
        elif argv[1] in ("lock", "lock_reset"):
            figures = lock_figures if argv[1] == "lock" else lock_reset_figures
            for name, value in figures(read_waveforms(folder / "lock.dat", LOCK_COLUMNS)).items():
                show(name, value)
        else:
            runs = {mode: strike_figures(read_waveforms(folder / f"strike_{mode}.dat", STRIKE_COLUMNS))
                    for mode in ("hard", "normal")}
            for mode, figures in runs.items():
                for name, value in figures.items():
                    stem, unit = name.rsplit("_", 1)
                    show(f"{stem}_{mode}_{unit}", value)
            hard, normal = runs["hard"]["recovery_us"], runs["normal"]["recovery_us"]
            show("recovery_ratio", hard / normal if hard is not None and normal else None)
    except WaveformError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
