import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
HARD = dict(ip_up=160e-6, ip_down=160e-6, rp=2.8e3, c1=60e-12, c2=2e-12, kvco=800e6)


def test_natural_frequency_of_the_planned_hardened_loop():
    figures = loop.parameters(**HARD)
    assert figures["fn_mhz"] == pytest.approx(1.5005, abs=1e-3)
    assert figures["zeta"] == pytest.approx(0.792, abs=1e-3)
    assert figures["kp"] == pytest.approx(0.7467, abs=1e-3)
    assert figures["f3_mhz"] == pytest.approx(28.42, abs=0.01)


def test_gardner_limit_by_hand():
    # wi = 2 pi 20 MHz, tau2 = 168 ns: wi / sqrt(pi (21.11 + pi)) = 1.4397e7 rad/s
    assert loop.gardner_limit(2.8e3, 60e-12) == pytest.approx(2.2913e6, rel=1e-3)


def test_phase_margin_of_the_second_order_loop():
    # with C2 -> 0: wc^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)) and PM = atan(wc tau2)
    ip, kvco, rp, c1 = 160e-6, 800e6, 2.8e3, 60e-12
    wn = loop.natural_frequency(ip, kvco, c1)
    zeta = rp * c1 * wn / 2
    wc = wn * math.sqrt(2 * zeta**2 + math.sqrt(4 * zeta**4 + 1))
    expected = math.degrees(math.atan(wc * rp * c1))
    assert loop.phase_margin(ip, kvco, rp, c1, 1e-18) == pytest.approx(expected, abs=0.01)


def test_strike_response_just_after_the_pulse():
    # a charge q leaves q / C1 on C1, and its phase kick (Kvco q Rp) draws Ip Rp per radian at once
    # in the continuous loop: Vc(0+) = q (1 / C1 - Rp^2 C1 wn^2), +5.0 mV here; the loop then removes it
    ip, kvco, rp, c1, q = 160e-6, 800e6, 2.8e3, 60e-12, -0.2e-12
    wn = loop.natural_frequency(ip, kvco, c1)
    t = np.array([-1e-9, 2e-9, 5e-6])
    response = loop.strike_response(t, ip, kvco, rp, c1, q=q)
    assert response[0] == 0
    assert response[1] == pytest.approx(q * (1 / c1 - rp**2 * c1 * wn**2), rel=0.05)
    assert abs(response[2]) < 1e-6


def test_strike_response_matches_a_direct_integration():
    # Vc = Rp i + q1 / C1 with C1 dq1/dt... integrated as the loop's two equations:
    # the phase integrates the frequency error, and the pump returns Ip / 2pi per radian
    ip, kvco, rp, c1, n, q = 40e-6, 800e6, 5.6e3, 60e-12, 24, -0.2e-12
    step = 2e-12
    t = np.arange(0, 1e-6, step)
    current = q / (200e-12 - 50e-12) * (np.exp(-t / 200e-12) - np.exp(-t / 50e-12))
    vc1, phase = 0.0, 0.0
    vc = np.zeros_like(t)
    for k, i_set in enumerate(current):
        i_loop = -ip * phase / (2 * math.pi)
        vc[k] = vc1 + rp * (i_set + i_loop)
        vc1 += (i_set + i_loop) / c1 * step
        phase += 2 * math.pi * kvco * vc[k] / n * step
    analytic = loop.strike_response(t, ip, kvco, rp, c1, n, q)
    later = t > 20e-9
    assert np.max(np.abs(analytic[later] - vc[later])) < 0.02 * np.max(np.abs(vc[later]))


def test_read_model_refuses_a_broken_edge_file(tmp_path):
    (tmp_path / "run_vc.dat").write_text("1e-9 0.8\n2e-9 0.8\n")
    (tmp_path / "run_edges.dat").write_text("ref 5e-9\nclock 6e-9\n")
    with pytest.raises(loop.LoopError):
        loop.read_model(tmp_path / "run")


def test_read_model_refuses_a_missing_file(tmp_path):
    with pytest.raises(loop.LoopError):
        loop.read_model(tmp_path / "absent")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_recovers_as_the_analytic_loop(tmp_path):
    sources = [ROOT / "model" / "kulm_loop.sv", ROOT / "model" / "kulm_loop_run.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", tmp_path / "run.vvp", *sources], check=True)
    subprocess.run(["vvp", "-n", tmp_path / "run.vvp", "+mode=hard", "+v480=0.79", "+vc_start=0.79",
                    "+phase_start=-2.4", "+strike_q=-0.2e-12", f"+out={tmp_path / 'run'}"],
                   check=True, capture_output=True)
    model = loop.model_figures(tmp_path / "run")
    analytic = loop.analytic_figures(160e-6, 160e-6, 2.8e3, 60e-12, 800e6, v0=0.79)
    assert abs(model["prestrike_dev_mv"]) < 0.01
    assert abs(model["prestrike_phase_ps"]) < 5
    assert model["recovery_us"] == pytest.approx(analytic["recovery_us"], rel=0.1)
