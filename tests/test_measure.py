import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

VDD = 1.8
REF = 50e-9
FIRST_EDGE = 5e-9
RISE = 50e-12


def clock(time, period, shift):
    """Square wave of swing VDD with rising crossings at shift + k period."""
    phase = np.mod((time - shift) / period + 0.25, 1.0) - 0.25
    level = np.minimum(phase * period / RISE + 0.5, (period / 2 - phase * period) / RISE + 0.5)
    return VDD * np.clip(level, 0.0, 1.0)


def exponential_tail(time, start, amplitude, tau):
    return np.where(time > start, amplitude * np.exp(-np.clip(time - start, 0, None) / tau), 0.0)


def centred_tail(centre, start, amplitude, tau, period=REF):
    """Exact mean of the exponential tail over one period centred on a reference edge."""
    low = max(centre - period / 2, start)
    high = centre + period / 2
    if high <= start:
        return 0.0
    return amplitude * tau / period * (math.exp(-(low - start) / tau) - math.exp(-(high - start) / tau))


def expected_recovery(start, amplitude, tau, band=3e-3):
    edges = FIRST_EDGE + REF * np.arange(200)
    edges = edges[edges > start]
    deviation = np.array([abs(centred_tail(edge, start, amplitude, tau)) for edge in edges])
    last = np.nonzero(deviation >= band)[0][-1]
    d0, d1 = deviation[last], deviation[last + 1]
    return edges[last] + (d0 - band) / (d0 - d1) * REF - start


def grid(stop, step=5e-12):
    return np.arange(0.0, stop, step)


# edges

def test_rising_edges_of_ramp():
    time = np.linspace(0, 10e-9, 11)
    signal = np.linspace(0, 1.0, 11)
    assert measure.rising_edges(time, signal, 0.35) == pytest.approx([3.5e-9])


def test_falling_edges_are_not_rising():
    time = grid(200e-9)
    ref = clock(time, REF, FIRST_EDGE)
    rising = measure.rising_edges(time, ref, VDD / 2)
    falling = measure.rising_edges(time, VDD - ref, VDD / 2)
    assert rising[:3] == pytest.approx([5e-9, 55e-9, 105e-9], abs=1e-13)
    assert falling[:3] == pytest.approx([30e-9, 80e-9, 130e-9], abs=1e-13)


def test_phase_error_sign():
    ref = np.array([5e-9, 55e-9])
    assert measure.phase_errors(ref, ref + 30e-12) == pytest.approx([30e-12, 30e-12])
    assert measure.phase_errors(ref, ref - 30e-12) == pytest.approx([-30e-12, -30e-12])


def test_phase_error_picks_nearest_edge():
    ref = np.array([55e-9])
    div = np.array([5.02e-9, 54.9e-9, 105e-9])
    assert measure.phase_errors(ref, div) == pytest.approx([-100e-12])


# cycle averages

def test_cycle_average_holds_one_pulse():
    time = grid(200e-9)
    area = 0.5 * 1e-9
    pulse = np.where((time > 60e-9) & (time < 61e-9), 0.5, 0.0)
    signal = 0.8 + pulse
    centres, averages = measure.cycle_averages(time, signal, np.array([5e-9, 55e-9, 105e-9]))
    assert centres == pytest.approx([55e-9, 105e-9])
    assert averages == pytest.approx([0.8 + area / REF, 0.8], abs=2e-5)


def test_cycle_average_of_ramp_is_its_centre():
    time = grid(200e-9)
    _, averages = measure.cycle_averages(time, 1e6 * time, np.array([55e-9, 105e-9]))
    assert averages == pytest.approx([0.055, 0.105], rel=1e-6)


# lock bench

def lock_run(offset_ps=20.0, tau=0.3e-6, excursion=20e-3, late_phase=None, phase_tau=0.25e-6):
    time = grid(3.5e-6)
    phase = 1e-12 * offset_ps + 2e-9 * np.exp(-time / phase_tau)
    if late_phase is not None:
        index, error = late_phase
        edge = FIRST_EDGE + index * REF
        phase = np.where(np.abs(time - edge) < REF / 2, error, phase)
    waves = {
        "time": time,
        "vref": clock(time, REF, FIRST_EDGE),
        "vdiv": clock(time, REF, FIRST_EDGE + phase),
        "vctl": 0.8 + excursion * np.exp(-time / tau),
        "vclk": clock(time, 1 / 480e6, 0.1e-9),
        "idd": -1.2e-3 + 0.3e-3 * np.sin(2 * np.pi * time / REF),
    }
    return waves


def test_lock_figures_known_answers():
    figures = measure.lock_figures(lock_run())
    assert figures["fout_mhz"] == pytest.approx(480.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(1.2, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["spo_ps"] == pytest.approx(20.0, abs=0.5)

    # the vc band closes first: 20 mV exp(-t/0.3 us) under 3 mV from 0.57 us; the phase
    # (20 ps + 2 ns exp(-t/0.25 us)) is under 100 ps from 0.8047 us, so the window opens at 0.805 us
    assert figures["lock_time_us"] == pytest.approx(0.805, abs=1e-6)


def test_lock_shortest_period():
    waves = lock_run()
    assert measure.lock_figures(waves)["vco_fmax_mhz"] == pytest.approx(480.0, abs=0.05)

    # one short period, 1.5 ns, early in the run
    time = waves["time"]
    waves["vclk"] = np.where((time > 100.1e-9) & (time < 100.6e-9), 0.0, waves["vclk"])
    assert measure.lock_figures(waves)["vco_fmax_mhz"] > 480.5


def test_lock_time_follows_vc_band():
    figures = measure.lock_figures(lock_run(tau=0.6e-6))
    edges = FIRST_EDGE + REF * np.arange(1, 70)
    deviation = np.array([centred_tail(edge, 0.0, 20e-3, 0.6e-6) for edge in edges])
    first = edges[np.nonzero(deviation < 3e-3)[0][0]]
    assert figures["lock_time_us"] == pytest.approx(first * 1e6, abs=1e-6)


def test_early_phase_glitch_restarts_window():
    # the clean window opens at edge 16; a 150 ps error at edge 17 moves it to edge 18
    glitch = measure.lock_figures(lock_run(late_phase=(17, 150e-12)))["lock_time_us"]
    assert glitch == pytest.approx((FIRST_EDGE + 18 * REF) * 1e6, abs=1e-6)


def test_pass_through_band_is_not_lock():
    # vc rings through the band for 15 cycles from edge 10, leaves it and settles from edge 40
    waves = lock_run(offset_ps=0.0, excursion=0.0)
    time = waves["time"]
    swing = np.where(time < FIRST_EDGE + 9.5 * REF, 20e-3, 0.0)
    swing = np.where((time > FIRST_EDGE + 24.5 * REF) & (time < FIRST_EDGE + 39.5 * REF), -10e-3, swing)
    waves["vctl"] = 0.8 + swing
    waves["vdiv"] = clock(time, REF, FIRST_EDGE)
    figures = measure.lock_figures(waves)
    assert figures["lock_time_us"] == pytest.approx((FIRST_EDGE + 40 * REF) * 1e6, abs=1e-6)


@pytest.mark.parametrize("errors", [(10e-12, -80e-12), (-80e-12, 10e-12)])
def test_worst_phase_error_in_both_orders(errors):
    waves = lock_run(offset_ps=0.0)
    time = waves["time"]
    shift = np.zeros_like(time)
    for index, error in zip((66, 67), errors):
        edge = FIRST_EDGE + index * REF
        shift = np.where(np.abs(time - edge) < REF / 2, error, shift)
    waves["vdiv"] = clock(time, REF, FIRST_EDGE + shift)
    figures = measure.lock_figures(waves)
    assert figures["phase_error_ps"] == pytest.approx(80.0, abs=0.5)


def test_offset_is_a_magnitude_either_way():
    early = measure.lock_figures(lock_run(offset_ps=-30.0))
    late = measure.lock_figures(lock_run(offset_ps=30.0))
    assert early["spo_ps"] == pytest.approx(30.0, abs=0.5)
    assert late["spo_ps"] == pytest.approx(30.0, abs=0.5)


def test_unlocked_run_has_no_lock_time():
    waves = lock_run()
    waves["vdiv"] = clock(waves["time"], REF * 1.01, FIRST_EDGE)
    figures = measure.lock_figures(waves)
    assert figures["lock_time_us"] is None
    assert figures["phase_error_ps"] > 100


# continuation of the lock run

def cut(waves, stop):
    keep = waves["time"] <= stop + 1e-15
    return {name: values[keep] for name, values in waves.items()}


def test_run_goes_on_until_lock_is_found():
    # lock at 0.805 us is found only once its ten-cycle window is whole, from 1.305 us
    waves = lock_run()
    assert measure.next_stop(cut(waves, 1.0e-6)) == pytest.approx(1.1e-6)
    assert measure.next_stop(cut(waves, 1.4e-6)) == pytest.approx(1.605e-6)
    assert measure.next_stop(cut(waves, 1.61e-6)) == 0.0


def test_unlocked_run_ends_at_the_limit():
    waves = lock_run()
    waves["vdiv"] = clock(waves["time"], REF * 1.01, FIRST_EDGE)
    assert measure.next_stop(cut(waves, 3.0e-6)) == pytest.approx(3.1e-6)
    assert measure.next_stop(cut(waves, 3.45e-6)) == pytest.approx(3.5e-6)
    assert measure.next_stop(waves) == 0.0


def test_late_lock_is_found_by_continuation():
    # a lock at about 2.1 us, past what a 2.5 us run could show, is measured from the continued run
    waves = lock_run(phase_tau=0.65e-6)
    whole = measure.lock_figures(waves)["lock_time_us"]
    assert 2.0 < whole < 2.2
    stop = 1.5e-6
    while True:
        following = measure.next_stop(cut(waves, stop))
        if following == 0.0:
            break
        assert following > stop
        stop = following
    assert stop == pytest.approx(whole * 1e-6 + 10 * REF + 0.3e-6, abs=1e-12)
    figures = measure.lock_figures(cut(waves, stop))
    assert figures["lock_time_us"] == pytest.approx(whole, abs=1e-6)
    assert figures["phase_error_ps"] < 100


def test_lock_next_command_writes_the_stop(tmp_path, capsys):
    waves = cut(lock_run(), 1.4e-6)
    write_waves(tmp_path / "lock.dat", waves, measure.LOCK_COLUMNS)
    assert measure.main(["measure.py", "lock_next", str(tmp_path)]) == 0
    assert "next stop at 1.6050 us" in capsys.readouterr().out
    lines = (tmp_path / "next.raw").read_text().splitlines()
    assert "\t0\tstop_at\tnone" in lines
    assert float(lines[-1].split()[1]) == pytest.approx(1.605e-6)


# strike bench

def strike_run(strike, amplitude, tau, prestrike=0.0, stop=2.5e-6):
    time = grid(stop, 10e-12)
    vc = 0.8 + exponential_tail(time, strike, amplitude, tau)
    vc = vc + prestrike * np.exp(-time / 0.1e-6)
    return {
        "time": time,
        "vref": clock(time, REF, FIRST_EDGE),
        "vdiv": clock(time, REF, FIRST_EDGE + 10e-12),
        "vctl": vc,
    }


@pytest.mark.parametrize("amplitude", [30e-3, -30e-3])
@pytest.mark.parametrize("strike", [0.2e-6, 0.22e-6])
def test_recovery_at_two_strike_phases(strike, amplitude):
    figures = measure.strike_figures(strike_run(strike, amplitude, 0.1e-6), strike_time=strike)
    assert figures["recovery_us"] == pytest.approx(expected_recovery(strike, amplitude, 0.1e-6) * 1e6, abs=2e-4)


def test_recovery_scales_with_time_constant():
    fast = measure.strike_figures(strike_run(0.2e-6, 30e-3, 0.1e-6))["recovery_us"]
    slow = measure.strike_figures(strike_run(0.2e-6, 30e-3, 0.2e-6))["recovery_us"]
    assert slow / fast == pytest.approx(expected_recovery(0.2e-6, 30e-3, 0.2e-6) / expected_recovery(0.2e-6, 30e-3, 0.1e-6), rel=1e-3)
    assert 1.8 < slow / fast < 2.2


def test_peak_of_strike():
    figures = measure.strike_figures(strike_run(0.2e-6, -0.09, 20e-9))
    assert figures["peak_mv"] == pytest.approx(90.0, abs=0.2)


def test_late_settling_leaves_recovery_missing():
    # 5 mV still settling in the last cycle before the strike
    figures = measure.strike_figures(strike_run(0.2e-6, 30e-3, 0.1e-6, prestrike=40e-3))
    assert figures["prestrike_dev_mv"] > 1.0
    assert figures["recovery_us"] is None


def test_strike_that_never_settles_is_missing():
    figures = measure.strike_figures(strike_run(0.2e-6, 30e-3, 3e-6))
    assert figures["recovery_us"] is None


# continuation of the strike run

def test_strike_run_ends_after_recovery_and_window():
    # the run may end 0.5 us of window and 0.3 us of margin after the recovery that its own
    # waveforms show, and is looked at again there
    waves = strike_run(0.2e-6, 30e-3, 0.1e-6, stop=2.0e-6)
    found = measure.strike_figures(cut(waves, 1.0e-6))["recovery_us"] * 1e-6
    needed = 0.2e-6 + found + 10 * REF + 0.3e-6
    assert measure.strike_next_stop(cut(waves, 1.0e-6)) == pytest.approx(needed, abs=1e-12)
    assert measure.strike_next_stop(cut(waves, 1.9e-6)) == 0.0


def test_strike_run_ended_early_keeps_its_figures():
    waves = strike_run(0.2e-6, 30e-3, 0.1e-6, stop=2.0e-6)
    stop = 1.0e-6
    # the deck's stop falls at the first time point past the asked time
    while (following := measure.strike_next_stop(cut(waves, stop))) > 0:
        assert following > stop
        stop = following + 20e-12
    assert stop < 1.5e-6
    early, whole = measure.strike_figures(cut(waves, stop)), measure.strike_figures(waves)
    assert early["recovery_us"] == pytest.approx(whole["recovery_us"], abs=1e-3)
    assert early["peak_mv"] == pytest.approx(whole["peak_mv"], abs=1e-6)


def test_strike_run_without_recovery_goes_on_to_the_limit():
    waves = strike_run(0.2e-6, 30e-3, 3e-6, stop=2.0e-6)
    assert measure.strike_next_stop(cut(waves, 1.0e-6)) == pytest.approx(1.1e-6)
    assert measure.strike_next_stop(cut(waves, 1.95e-6)) == pytest.approx(2.0e-6)
    assert measure.strike_next_stop(waves) == 0.0


def test_stalled_strike_resume_fails(tmp_path, capsys):
    waves = cut(strike_run(0.2e-6, 30e-3, 3e-6, stop=2.0e-6), 1.0e-6)
    write_waves(tmp_path / "strike_hard.dat", waves, measure.STRIKE_COLUMNS)
    assert measure.main(["measure.py", "strike_next", str(tmp_path), "hard"]) == 0
    assert "next stop at 1.1000 us" in capsys.readouterr().out
    lines = (tmp_path / "strike_hard_next.raw").read_text().splitlines()
    assert float(lines[-1].split()[1]) == pytest.approx(1.1e-6)
    # the same waveforms again: the resumed run did not advance
    assert measure.main(["measure.py", "strike_next", str(tmp_path), "hard"]) == 1
    assert "Error: the strike run ended again" in capsys.readouterr().out
    lines = (tmp_path / "strike_hard_next.raw").read_text().splitlines()
    assert float(lines[-1].split()[1]) == 0.0


# files and the command line

def write_waves(path, waves, columns):
    rows = np.column_stack([waves[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["measure.py", "lock", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "lock.dat").write_text("time vref vdiv vctl vclk idd\n0 0 0 0.8 0 0\n1e-9 0 0 nan? 0 0\n")
    assert measure.main(["measure.py", "lock", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_truncated_file_fails(tmp_path):
    (tmp_path / "lock.dat").write_text("time vref vdiv vctl vclk idd\n0 0 0 0.8 0 0\n1e-9 0 0\n")
    with pytest.raises(measure.WaveformError, match="fields"):
        measure.read_waveforms(tmp_path / "lock.dat", measure.LOCK_COLUMNS)


def test_file_without_a_column_fails(tmp_path):
    (tmp_path / "lock.dat").write_text("time vref vdiv\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(measure.WaveformError, match="vctl"):
        measure.read_waveforms(tmp_path / "lock.dat", measure.LOCK_COLUMNS)


def test_lock_command_prints_figures(tmp_path, capsys):
    waves = lock_run()
    keep = slice(None, None, 4)
    write_waves(tmp_path / "lock.dat", {name: values[keep] for name, values in waves.items()}, measure.LOCK_COLUMNS)
    assert measure.main(["measure.py", "lock", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fout_mhz"]) == pytest.approx(480.0, abs=0.01)
    assert float(printed["idd_ma"]) == pytest.approx(1.2, abs=0.01)


def test_strike_command_ratio_in_order(tmp_path, capsys):
    for mode, tau in (("hard", 0.1e-6), ("normal", 0.2e-6)):
        write_waves(tmp_path / f"strike_{mode}.dat", strike_run(0.2e-6, 30e-3, tau), measure.STRIKE_COLUMNS)
    assert measure.main(["measure.py", "strike", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    hard, normal = float(printed["recovery_hard_us"]), float(printed["recovery_normal_us"])
    assert hard < normal
    assert float(printed["recovery_ratio"]) == pytest.approx(hard / normal, rel=1e-4)
    assert float(printed["peak_hard_mv"]) == pytest.approx(30.0, abs=0.2)


def test_missing_figure_is_printed_as_missing(capsys):
    measure.show("recovery_hard_us", None)
    measure.show("recovery_ratio", float("nan"))
    assert capsys.readouterr().out.splitlines() == ["recovery_hard_us = missing", "recovery_ratio = missing"]


def tuning_curve(step=0.01):
    """Offset floor at 300 MHz, 800 MHz/V from 0.6 V, clamp at 600 MHz."""
    points = []
    for k in range(int(round(0.6 / step)) + 1):
        vc = 0.5 + k * step
        points.append((vc, min(600.0, max(300.0, 300.0 + 800.0 * (vc - 0.6)))))
    return points


def test_kvco_at_the_lock_point_not_the_end_points():
    points = tuning_curve()
    centre = measure.v480(points)
    assert centre == pytest.approx(0.825)
    assert measure.kvco(points, centre) == pytest.approx(800.0)
    end_points = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
    assert end_points == pytest.approx(500.0)


def test_kvco_from_sparse_points_round_the_centre():
    points = [(0.5, 300.0), (0.795, 456.0), (0.855, 504.0), (1.1, 600.0)]
    assert measure.v480(points) == pytest.approx(0.825)
    assert measure.kvco(points, 0.825) == pytest.approx(800.0)


def test_no_crossing_leaves_v480_and_kvco_missing():
    points = [(0.5, 300.0), (1.1, 450.0)]
    assert measure.v480(points) is None
    assert measure.kvco(points, None) is None


def test_kvco_outside_the_points_is_missing():
    assert measure.kvco([(0.8, 470.0), (0.82, 490.0)], 0.81) is None


def test_supply_shift_in_percent_of_480():
    assert measure.supply_shift([(1.62, 470.0), (1.8, 480.0), (1.98, 494.0)]) == pytest.approx(5.0)
    assert measure.supply_shift([(1.62, 470.0), (1.8, 480.0)]) is None


def test_vco_command_reads_the_log(tmp_path, capsys):
    lines = [f"vco_point {vc:.3f} {f:.3f}" for vc, f in tuning_curve(0.1)]
    lines += ["vco_point 0.795 456", "vco_point 0.855 504", "vco_supply 1.62 470", "vco_supply 1.8 480", "vco_supply 1.98 494"]
    (tmp_path / "run.log").write_text("noise line\n" + "\n".join(lines) + "\n")
    assert measure.main(["measure.py", "vco", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "v480_v = 0.825" in out
    assert "kvco_mhz_per_v = 800" in out
    assert "supply_shift_pct = 5" in out


def test_vco_command_fails_on_a_garbled_point(tmp_path):
    (tmp_path / "run.log").write_text("vco_point 0.8 abc\n")
    assert measure.main(["measure.py", "vco", str(tmp_path)]) == 1


# divider clock edges and duty

def trapezoid_clock(time, period, low, rise, fall, supply=VDD, slow=None):
    """Clock rising through mid-supply at k period with full-swing ramps of the given lengths.

    The low phase is the given part of each period; slow replaces the rise of one cycle.
    """
    points = []
    for k in range(int(time[-1] / period) + 2):
        edge = k * period
        ramp = slow if slow is not None and k == 3 else rise
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, supply)]
        down = edge + (1 - low) * period
        points += [(down - fall / 2, supply), (down + fall / 2, 0.0)]
    at, level = np.array(points).T
    return np.interp(time, at, level)


def clock_waves(period=1 / 480e6, low=0.45, rise=100e-12, fall=50e-12, supply=VDD, stop=120e-9, slow=None):
    time = np.arange(0.0, stop, 1e-12)
    return {"time": time, "clk": trapezoid_clock(time, period, low, rise, fall, supply, slow),
            "vsup": np.full(len(time), supply)}


def test_clock_transitions_and_low_phase():
    figures = measure.clock_figures(clock_waves(), 60e-9, 100e-9)
    assert figures["rise_ps"] == pytest.approx(60.0, abs=0.1)
    assert figures["fall_ps"] == pytest.approx(30.0, abs=0.1)
    assert figures["low_pct"] == pytest.approx(45.0, abs=0.01)
    assert figures["mhz"] == pytest.approx(480.0, rel=1e-4)


def test_clock_thresholds_follow_the_supply():
    figures = measure.clock_figures(clock_waves(low=0.55, rise=40e-12, fall=80e-12, supply=1.6), 60e-9, 100e-9)
    assert figures["rise_ps"] == pytest.approx(24.0, abs=0.1)
    assert figures["fall_ps"] == pytest.approx(48.0, abs=0.1)
    assert figures["low_pct"] == pytest.approx(55.0, abs=0.01)


def test_clock_takes_the_slowest_edge():
    waves = clock_waves(period=2e-9, stop=20e-9, slow=200e-12)
    assert measure.clock_figures(waves, 0.5e-9, 20e-9)["rise_ps"] == pytest.approx(120.0, abs=0.1)
    assert measure.clock_figures(waves, 7e-9, 20e-9)["rise_ps"] == pytest.approx(60.0, abs=0.1)


def test_clock_without_cycles_fails():
    waves = clock_waves(stop=20e-9)
    waves["clk"] = np.full(len(waves["time"]), VDD)
    with pytest.raises(measure.WaveformError, match="cycles"):
        measure.clock_figures(waves, 5e-9, 20e-9)
    with pytest.raises(measure.WaveformError, match="no samples"):
        measure.clock_figures(clock_waves(stop=20e-9), 60e-9, 100e-9)


def ramps(time, edges, supply=VDD, ramp=60e-12):
    """A level that starts low and changes at each given mid-supply crossing, rising first."""
    points = [(time[0], 0.0)]
    for number, edge in enumerate(edges):
        start, stop = (0.0, supply) if number % 2 == 0 else (supply, 0.0)
        points += [(edge - ramp / 2, start), (edge + ramp / 2, stop)]
    at, level = np.array(points).T
    return np.interp(time, at, level)


def divider_waves(period=1 / 600e6, toggle_delay=0.8e-9, rise_delay=2.1e-9, fall_delay=2.3e-9, stop=240e-9,
                  ratio=24):
    """clk_div, the prescaler's toggle rising on every second clock edge, and div rising on every
    twelfth toggle rise and falling six toggle rises later, each after its own delay."""
    waves = clock_waves(period=period, low=0.46, rise=90e-12, stop=stop)
    time = waves["time"]
    launches = np.arange(1, int(stop / period) - 4) * period
    toggles = launches + toggle_delay
    waves["toggle"] = ramps(time, toggles)
    outputs = []
    for number, toggle in enumerate(toggles[::2]):
        if number % (ratio // 4) == 0:
            outputs.append(toggle + (rise_delay if len(outputs) % 2 == 0 else fall_delay))
    waves["div"] = ramps(time, outputs)
    return waves


def test_divider_delay_follows_the_toggle_back_to_its_clock_edge():
    delays = measure.divider_delay(divider_waves(), 40e-9, 230e-9)
    assert delays["rise"] == pytest.approx(2.9e-9, abs=1e-12)
    assert delays["fall"] == pytest.approx(3.1e-9, abs=1e-12)


def test_divider_delay_at_a_short_launch():
    delays = measure.divider_delay(divider_waves(toggle_delay=0.3e-9, rise_delay=0.9e-9, fall_delay=0.9e-9),
                                   40e-9, 230e-9)
    assert delays["rise"] == pytest.approx(1.2e-9, abs=1e-12)
    assert delays["fall"] == pytest.approx(1.2e-9, abs=1e-12)


def test_divider_delay_without_output_edges_fails():
    waves = divider_waves(stop=60e-9)
    with pytest.raises(measure.WaveformError, match="edges of div"):
        measure.divider_delay(waves, 40e-9, 60e-9)


def test_clk_div_command_prints_both_points(tmp_path, capsys):
    keep = slice(None, None, 5)
    for point, period, low in (("480", 1 / 480e6, 0.48), ("top", 1 / 600e6, 0.46)):
        waves = clock_waves(period=period, low=low, rise=90e-12 if point == "top" else 70e-12, stop=240e-9)
        columns = measure.CLOCK_COLUMNS
        if point == "top":
            divider = divider_waves(stop=240e-9)
            waves.update(toggle=divider["toggle"], div=divider["div"])
            columns = measure.DIVIDER_COLUMNS
            # the co-simulated divider 15 ps slower on its rising edges
            cosim = divider_waves(stop=240e-9, rise_delay=2.115e-9, fall_delay=2.315e-9)
            write_waves(tmp_path / "clk_div_cosim.dat",
                        {name: cosim[name][keep] for name in measure.COSIM_COLUMNS}, measure.COSIM_COLUMNS)
        write_waves(tmp_path / f"clk_div_{point}.dat", {name: values[keep] for name, values in waves.items()},
                    columns)
    assert measure.main(["measure.py", "clk_div", str(tmp_path)]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["clk_div_rise_ps_480"] == pytest.approx(42.0, abs=0.5)
    assert printed["clk_div_rise_ps_top"] == pytest.approx(54.0, abs=0.5)
    assert printed["clk_div_fall_ps_top"] == pytest.approx(30.0, abs=0.5)
    assert printed["clk_div_rise_ps"] == pytest.approx(54.0, abs=0.5)
    assert printed["clk_div_fall_ps"] == pytest.approx(30.0, abs=0.5)
    assert printed["clk_div_low_pct_480"] == pytest.approx(48.0, abs=0.05)
    assert printed["clk_div_low_pct_top"] == pytest.approx(46.0, abs=0.05)
    assert printed["clk_div_mhz_480"] == pytest.approx(480.0, rel=1e-4)
    assert printed["div_delay_rise_ns"] == pytest.approx(2.9, abs=0.002)
    assert printed["div_delay_fall_ns"] == pytest.approx(3.1, abs=0.002)
    assert printed["div_cosim_gap_ps"] == pytest.approx(15.0, abs=1.0)
    (tmp_path / "clk_div_cosim.dat").unlink()
    assert measure.main(["measure.py", "clk_div_routed", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "div_cosim_gap_ps" not in printed
    assert float(printed["div_delay_rise_ns"]) == pytest.approx(2.9, abs=0.002)
    assert measure.main(["measure.py", "clk_div", str(tmp_path)]) == 1


def test_clk_div_command_fails_without_a_file(tmp_path, capsys):
    waves = clock_waves(stop=240e-9)
    write_waves(tmp_path / "clk_div_480.dat", waves, measure.CLOCK_COLUMNS)
    assert measure.main(["measure.py", "clk_div", str(tmp_path)]) == 1
    assert "clk_div_top.dat" in capsys.readouterr().err


def test_clk_div_command_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "clk_div_480.dat").write_text("time clk vsup\n0 0 1.8\n1e-12 0.1? 1.8\n")
    (tmp_path / "clk_div_top.dat").write_text("time clk vsup toggle div\n0 0 1.8 0 0\n1e-12 0.1? 1.8 0 0\n")
    assert measure.main(["measure.py", "clk_div", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_lock_from_reset_counts_from_the_release():
    waves = lock_run()
    plain = measure.lock_figures(waves)
    figures = measure.lock_reset_figures(waves, release=0.5e-6)
    assert figures["lock_time_from_release_us"] == pytest.approx(plain["lock_time_us"] - 0.5)
    assert figures["vc_at_release_v"] == pytest.approx(0.8 + 20e-3 * np.exp(-0.5e-6 / 0.3e-6), abs=1e-4)
    assert "lock_time_us" not in figures


# CPU of the ngspice run that calls measure.py cpu

def fake_stat(proc, pid, name, parent, user, system):
    # fields after the name: state, ppid, 9 more, then utime and stime in clock ticks
    rest = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 5
    (proc / str(pid)).mkdir(parents=True)
    (proc / str(pid) / "stat").write_text(f"{pid} ({name}) {' '.join(rest)}\n")


def test_cpu_of_the_ngspice_above_the_shell(tmp_path):
    hz = os.sysconf("SC_CLK_TCK")
    fake_stat(tmp_path, 30, "ngspice", 20, 5 * hz, hz)
    fake_stat(tmp_path, 40, "sh", 30, 0, 0)
    assert measure.ngspice_cpu(40, tmp_path) == pytest.approx(6.0)


def test_cpu_without_ngspice_has_no_figure(tmp_path):
    fake_stat(tmp_path, 40, "sh", 1, 0, 0)
    assert measure.ngspice_cpu(40, tmp_path) is None


# mode change

def mode_run(periods, toggles=(150e-9, 400e-9), stop=650e-9):
    """clk_out with the given period before each time (a list of (from, period)), and hard
    raised and lowered at the toggles."""
    edges, t = [], 2e-9
    while t < stop:
        edges.append(t)
        t += [period for start, period in periods if start <= t][-1]
    time, vclk = [0.0], [0.0]
    for rise, fall in zip(edges[:-1], edges[1:]):
        middle = (rise + fall) / 2
        for point, level in ((rise - RISE / 2, 0), (rise + RISE / 2, VDD), (middle - RISE / 2, VDD), (middle + RISE / 2, 0)):
            time.append(point)
            vclk.append(level)
    time = np.array(time)
    vhard = np.interp(time, [0, toggles[0], toggles[0] + 0.2e-9, toggles[1], toggles[1] + 0.2e-9, stop],
                      [0, 0, VDD, VDD, 0, 0])
    return {"time": time, "vclk": np.array(vclk), "vhard": vhard}


def test_steady_clock_has_no_mode_step():
    figures = measure.mode_change_figures(mode_run([(0, 1 / 480e6)]))
    assert figures["f_normal_mhz"] == pytest.approx(480.0, rel=1e-6)
    assert figures["mode_step_pct"] == pytest.approx(0.0, abs=1e-6)


def test_one_slow_period_after_each_toggle():
    slow = 1 / 470e6
    periods = [(0, 1 / 480e6), (165e-9, slow), (167e-9, 1 / 480e6), (420e-9, slow), (422e-9, 1 / 480e6)]
    figures = measure.mode_change_figures(mode_run(periods))
    assert figures["mode_step_rise_pct"] == pytest.approx(100 * 10 / 480, rel=1e-3)
    assert figures["mode_step_fall_pct"] == pytest.approx(100 * 10 / 480, rel=1e-3)
    assert 14 < figures["mode_step_rise_at_ns"] < 18


def test_mode_step_is_the_larger_of_the_two():
    periods = [(0, 1 / 480e6), (250e-9, 1 / 490e6), (252e-9, 1 / 480e6), (500e-9, 1 / 500e6), (502e-9, 1 / 480e6)]
    figures = measure.mode_change_figures(mode_run(periods))
    assert figures["mode_step_rise_pct"] == pytest.approx(100 * 10 / 480, rel=1e-3)
    assert figures["mode_step_pct"] == pytest.approx(100 * 20 / 480, rel=1e-3)


def test_run_without_both_toggles_has_no_mode_step():
    waves = mode_run([(0, 1 / 480e6)])
    waves["vhard"] = np.zeros_like(waves["time"])
    assert measure.mode_change_figures(waves)["mode_step_pct"] is None


def pulses(time, edges, width):
    """Pulses of swing VDD rising through VDD / 2 at the edges, width long, on the time grid."""
    points, levels = [0.0], [0.0]
    for edge in edges:
        for point, level in ((edge - RISE / 2, 0), (edge + RISE / 2, VDD), (edge + width - RISE / 2, VDD),
                             (edge + width + RISE / 2, 0)):
            points.append(point)
            levels.append(level)
    return np.interp(time, points, levels)


def mode_pll_run(error, stop=3.3e-6, toggles=(1.5e-6, 2.5e-6)):
    """A loop whose divider edge follows each reference edge by error(t) seconds."""
    time = np.arange(0.0, stop, 20e-12)
    ref = FIRST_EDGE + REF * np.arange(int((stop - FIRST_EDGE) / REF) + 1)
    ref = ref[ref < stop - REF]
    div = np.array([edge + error(edge) for edge in ref])
    clk = np.arange(1e-9, stop - 2e-9, 1 / 480e6)
    vhard = np.interp(time, [0, toggles[0], toggles[0] + 0.2e-9, toggles[1], toggles[1] + 0.2e-9, stop],
                      [VDD, VDD, 0, 0, VDD, VDD])
    return {"time": time, "vref": pulses(time, ref, 25e-9), "vdiv": pulses(time, div, 25e-9),
            "vctl": np.full_like(time, 0.8), "vclk": pulses(time, clk, 1 / 960e6), "vhard": vhard}


def test_toggle_with_a_decaying_phase_error():
    def error(t):
        return 2e-9 * math.exp(-(t - 2.5e-6) / 50e-9) if t > 2.5e-6 else 10e-12
    figures = measure.mode_change_pll_figures(mode_pll_run(error))
    assert figures["phase_before_raise_ps"] == pytest.approx(10.0, abs=0.5)
    assert figures["peak_phase_raise_ns"] == pytest.approx(2e-9 * math.exp(-5e-9 / 50e-9) * 1e9, rel=1e-2)
    assert figures["cycle_slips_raise"] == 0
    # under 100 ps from the first reference edge after 2.5 us + 50 ns ln(20)
    assert figures["settle_raise_us"] == pytest.approx(2.655 - 2.5, abs=1e-3)
    assert figures["settle_lower_us"] == 0.0
    assert figures["fmax_lower_mhz"] == pytest.approx(480.0, rel=1e-3)


def test_divider_one_period_late_is_a_cycle_slip():
    figures = measure.mode_change_pll_figures(mode_pll_run(lambda t: 50e-9 if t > 1.7e-6 else 0.0))
    assert figures["cycle_slips_lower"] == 1
    assert figures["settle_lower_us"] is None


def held_run(delay=1.4e-9, launch=10):
    """clk_div at 480 MHz from 180 ns, and div_out rising delay after every 24th clk_div edge."""
    period = 1 / 480e6
    time = grid(320e-9)
    first = 180.1e-9
    clk = clock(time, period, first)
    ticks = first + period * np.arange(200)
    edges = ticks[launch::24] + delay
    div = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / RISE + 0.5, 0.0, 1.0)
        fall = np.clip((time - edge - 12 * period) / RISE + 0.5, 0.0, 1.0)
        div += VDD * (rise - fall)
    return {"time": time, "vdiv": div, "vclk": clk}, ticks, edges


def test_release_nine_edges_before_the_launch():
    waves, ticks, edges = held_run()
    taken = edges[0] - 5e-9
    figures = measure.held_figures(waves, taken, 1.4e-9)
    # the div_out edge 55 ns after the snapshot is launched by clk_div edge 34; release between 25 and 26
    assert figures["release_ns"] == pytest.approx(((ticks[25] + ticks[26]) / 2 - taken) * 1e9, abs=1e-3)
    assert figures["settling_mhz"][0] == pytest.approx(480.0, abs=0.01)


def test_release_needs_the_launching_edge():
    waves, ticks, edges = held_run()
    with pytest.raises(measure.WaveformError):
        measure.held_figures(waves, edges[-1] - 5e-9, 1.4e-9)


def test_stalled_resume_fails_instead_of_looping(tmp_path):
    # a transient that aborts on resuming leaves the waveforms where it paused; the deck would
    # resume it for ever, so lock_next fails and writes a last stop of zero
    waves = lock_run()
    with pytest.raises(measure.WaveformError):
        measure.next_stop(cut(waves, 1.5e-6), previous=float(cut(waves, 1.5e-6)["time"][-1]))
    # any advance past the last pause goes on, even one short of the asked stop
    assert measure.next_stop(cut(waves, 1.55e-6), previous=1.5e-6) == pytest.approx(1.605e-6)
    assert measure.read_end(tmp_path / "lock_next.end") is None
    (tmp_path / "lock_next.end").write_text("1.5e-6\n")
    assert measure.read_end(tmp_path / "lock_next.end") == pytest.approx(1.5e-6)


# upset bench

UPSET_FIRST = 55e-9


def pulses(time, edges, width=REF / 2):
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / RISE + 0.5, 0, 1) - np.clip((time - edge - width) / RISE + 0.5, 0, 1)
    return VDD * level


def upset_run(error, stop=1.85e-6, drop=None):
    """Locked run whose feedback edge k is error(reference edge k) late; drop removes one."""
    time = grid(stop, 10e-12)
    ref_edges = UPSET_FIRST + REF * np.arange(int((stop - UPSET_FIRST) / REF) + 1)
    div_edges = np.array([edge + error(edge) for edge in ref_edges])
    if drop is not None:
        div_edges = np.delete(div_edges, np.argmin(np.abs(div_edges - drop)))
    return {"time": time, "vref": pulses(time, ref_edges), "vdiv": pulses(time, div_edges), "vctl": np.full_like(time, 0.8)}


def prescaler_flip(tau):
    # 2 ns early after the prescaler's flip, decaying; 10 ps after the counter's
    def error(edge):
        if edge > 0.4e-6:
            return -2e-9 * math.exp(-(edge - 0.4e-6) / tau)
        return 10e-12 if edge > 0.2e-6 else 0.0
    return error


def test_upset_recovery_found():
    # under 100 ps from the edge 305 ns after the flip: 2 ns exp(-x / 0.1 us) < 100 ps past 299.6 ns
    figures = measure.upset_figures(upset_run(prescaler_flip(0.1e-6)))
    assert figures["slip_cycles"] == 0
    assert figures["recovery_us"] == pytest.approx(0.305, abs=1e-4)
    assert figures["count_phase_ps"] == pytest.approx(10.0, abs=0.5)
    assert figures["peak_phase_ns"] == pytest.approx(2 * math.exp(-0.05), abs=1e-3)


def test_upset_recovery_too_close_to_the_end_is_missing():
    figures = measure.upset_figures(upset_run(prescaler_flip(0.1e-6), stop=0.905e-6))
    assert figures["recovery_us"] is None


def test_upset_that_never_recovers_is_missing():
    figures = measure.upset_figures(upset_run(prescaler_flip(3e-6)))
    assert figures["recovery_us"] is None
    assert figures["slip_cycles"] == 0


def test_upset_without_phase_step_recovers_at_once():
    figures = measure.upset_figures(upset_run(lambda edge: 20e-12))
    assert figures["recovery_us"] == 0.0
    assert figures["slip_cycles"] == 0


def test_missing_feedback_edge_is_a_slip():
    figures = measure.upset_figures(upset_run(prescaler_flip(0.1e-6), drop=0.6e-6))
    assert figures["slip_cycles"] >= 1


def test_feedback_a_cycle_behind_is_a_slip():
    # every edge after 0.6 us a whole reference period late: one edge fewer, none over half
    # a period from its nearest reference edge
    figures = measure.upset_figures(upset_run(lambda edge: REF if edge > 0.6e-6 else 0.0))
    assert figures["slip_cycles"] >= 1


def test_phase_error_over_half_a_period_is_a_slip():
    figures = measure.upset_figures(upset_run(lambda edge: 0.0, drop=1.0e-6))
    assert figures["slip_cycles"] >= 1
    assert measure.upset_figures(upset_run(lambda edge: 0.0))["slip_cycles"] == 0


def test_upset_run_stops_past_the_recovery():
    waves = upset_run(prescaler_flip(0.1e-6))
    assert measure.upset_next_stop(cut(waves, 0.9e-6)) == pytest.approx(0.705e-6 + 0.25e-6)
    assert measure.upset_next_stop(cut(waves, 0.96e-6)) == 0.0
    late = upset_run(prescaler_flip(3e-6))
    assert measure.upset_next_stop(cut(late, 1.0e-6)) == pytest.approx(1.1e-6, rel=1e-3)
    assert measure.upset_next_stop(cut(late, 1.8e-6)) == pytest.approx(1.85e-6)
    assert measure.upset_next_stop(late) == 0.0
    with pytest.raises(measure.WaveformError):
        measure.upset_next_stop(cut(late, 1.0e-6), previous=float(cut(late, 1.0e-6)["time"][-1]))


def test_upset_command_prints_both_modes(tmp_path, capsys):
    write_waves(tmp_path / "upset_hard.dat", upset_run(prescaler_flip(0.1e-6)), measure.STRIKE_COLUMNS)
    write_waves(tmp_path / "upset_normal.dat", upset_run(prescaler_flip(3e-6)), measure.STRIKE_COLUMNS)
    assert measure.main(["measure.py", "upset", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "upset_slip_cycles_hard = 0" in out
    assert "upset_recovery_hard_us = 0.305" in out
    assert "upset_recovery_normal_us = missing" in out
    assert any(line.startswith("upset_count_phase_ps_normal = ") for line in out)
    assert any(line.startswith("upset_peak_phase_ns_normal = ") for line in out)


def test_upset_command_fails_without_a_file(tmp_path, capsys):
    write_waves(tmp_path / "upset_hard.dat", upset_run(prescaler_flip(0.1e-6)), measure.STRIKE_COLUMNS)
    assert measure.main(["measure.py", "upset", str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_upset_next_command_writes_the_stop(tmp_path, capsys):
    write_waves(tmp_path / "upset_hard.dat", cut(upset_run(prescaler_flip(0.1e-6)), 0.9e-6), measure.STRIKE_COLUMNS)
    assert measure.main(["measure.py", "upset_next", str(tmp_path), "hard"]) == 0
    assert "next stop at 0.9550 us" in capsys.readouterr().out
    lines = (tmp_path / "upset_hard_next.raw").read_text().splitlines()
    assert float(lines[-1].split()[1]) == pytest.approx(0.955e-6)
