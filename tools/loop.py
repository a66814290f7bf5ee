#!/usr/bin/env python3
"""Loop parameters, the analytic strike response and the loop model's figures.

    loop.py parameters NAME=VALUE ...     fn, zeta, f3, Kp, Gardner's limit, phase margin
    loop.py analytic NAME=VALUE ...       recovery of the analytic second-order response
    loop.py model PREFIX                  figures of a model run (PREFIX_vc.dat, PREFIX_edges.dat)

Values are in SI units: ip_up, ip_down (A), rp (ohm), c1, c2 (F), kvco (Hz/V),
and optionally n, v0 (V), q (C, negative for a hit on an nmos drain).
"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

N = 24
F_REF = 20e6
STRIKE_Q = -0.2e-12
TAU_RISE = 50e-12
TAU_FALL = 200e-12
RUN = 2.5e-6
SAMPLE = 20e-12
REF_FIRST = 5e-9


class LoopError(Exception):
    pass


def natural_frequency(ip, kvco, c1, n=N):
    """wn in rad/s. Ip / 2pi (A/rad) x 2pi Kvco (rad/s/V) / N over C1: the 2pi cancel."""
    return math.sqrt(ip * kvco / (n * c1))


def gardner_limit(rp, c1, f_ref=F_REF):
    """Gardner's stability limit on fn (Hz) of the sampled second-order loop: wn^2 < wi^2 / (pi (wi tau2 + pi))."""
    wi = 2 * math.pi * f_ref
    return wi / math.sqrt(math.pi * (wi * rp * c1 + math.pi)) / (2 * math.pi)


def phase_margin(ip, kvco, rp, c1, c2, n=N):
    """Phase margin (degrees) of the continuous third-order loop with C2."""
    tau2 = rp * c1
    tau3 = rp * c1 * c2 / (c1 + c2)

    def gain(w):
        return ip * kvco / (n * (c1 + c2) * w * w) * math.hypot(1, w * tau2) / math.hypot(1, w * tau3)

    low, high = 1e3, 1e11
    if not gain(low) > 1 > gain(high):
        raise LoopError("no unity-gain crossing between 1 krad/s and 100 Grad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    w = math.sqrt(low * high)
    return math.degrees(math.atan(w * tau2) - math.atan(w * tau3))


def parameters(ip_up, ip_down, rp, c1, c2, kvco, n=N, f_ref=F_REF):
    ip = (ip_up + ip_down) / 2
    wn = natural_frequency(ip, kvco, c1, n)
    fn = wn / (2 * math.pi)
    limit = gardner_limit(rp, c1, f_ref)
    return {
        "fn_mhz": fn / 1e6,
        "zeta": rp * c1 * wn / 2,
        "f3_mhz": 1 / (2 * math.pi * rp * c2) / 1e6,
        "kp": ip * kvco * rp / (n * f_ref),
        "gardner_mhz": limit / 1e6,
        "gardner_ratio": fn / limit,
        "phase_margin_deg": phase_margin(ip, kvco, rp, c1, c2, n),
    }


def strike_response(t, ip, kvco, rp, c1, n=N, q=STRIKE_Q, tau_rise=TAU_RISE, tau_fall=TAU_FALL):
    """Vc deviation at t after the strike, from Vc(s) / iset(s) = (s / C1)(Rp C1 s + 1) / (s^2 + 2 zeta wn s + wn^2)
    (Investigation of Single-event Transients in Charge Pumps, section 1.3), for the double-exponential
    iset(t) = q / (tau_fall - tau_rise) x (exp(-t / tau_fall) - exp(-t / tau_rise)).

    H = Rp + (alpha s + beta) / ((s - p1)(s - p2)), and each pole's term convolves with each exponential
    in closed form: r exp(p t) * exp(c t) = r (exp(c t) - exp(p t)) / (c - p).
    """
    t = np.asarray(t, dtype=float)
    after = np.clip(t, 0, None)
    wn = natural_frequency(ip, kvco, c1, n)
    a, b = 2 * (rp * c1 * wn / 2) * wn, wn * wn
    alpha, beta = 1 / c1 - rp * a, -rp * b
    root = cmath.sqrt(a * a - 4 * b)
    if abs(root) < 1e-9 * wn:
        root = 1e-6 * wn
    p1, p2 = (-a + root) / 2, (-a - root) / 2
    residues = ((alpha * p1 + beta) / (p1 - p2), (alpha * p2 + beta) / (p2 - p1))
    scale = q / (tau_fall - tau_rise)
    response = np.zeros(t.shape, dtype=complex)
    for sign, tau in ((1, tau_fall), (-1, tau_rise)):
        c = -1 / tau
        response += sign * rp * np.exp(c * after)
        for p, r in zip((p1, p2), residues):
            response += sign * r * (np.exp(c * after) - np.exp(p * after)) / (c - p)
    return np.where(t >= 0, scale * response.real, 0.0)


def reference_edges(stop=RUN, period=1 / F_REF, first=REF_FIRST):
    return np.arange(first, stop, period)


def analytic_figures(ip_up, ip_down, rp, c1, kvco, n=N, v0=0.8, q=STRIKE_Q, strike_time=measure.STRIKE_TIME,
                     stop=RUN):
    """The analytic Vc(t) of a locked loop, sampled as the model writes it, measured as the benches are."""
    ip = (ip_up + ip_down) / 2
    time = np.arange(SAMPLE, stop + SAMPLE / 2, SAMPLE)
    vctl = v0 + strike_response(time - strike_time, ip, kvco, rp, c1, n, q)
    edges = reference_edges(stop)
    return measure.strike_figures_at(time, vctl, edges, edges, strike_time)


def read_model(prefix):
    """vc samples and rising edges written by model/kulm_loop_run.sv."""
    prefix = str(prefix)
    vc_path, edge_path = Path(prefix + "_vc.dat"), Path(prefix + "_edges.dat")
    for path in (vc_path, edge_path):
        if not path.is_file() or path.stat().st_size == 0:
            raise LoopError(f"{path}: missing or empty")
    try:
        samples = np.loadtxt(vc_path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{vc_path}: {error}") from None
    if samples.shape[1] != 2 or len(samples) < 2 or not np.all(np.isfinite(samples)):
        raise LoopError(f"{vc_path}: not two finite columns")
    edges = {"ref": [], "fb": []}
    for number, line in enumerate(edge_path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in edges:
            raise LoopError(f"{edge_path}:{number}: cannot read {line!r}")
        edges[fields[0]].append(float(fields[1]))
    time, vctl = samples[:, 0], samples[:, 1]
    if np.any(np.diff(time) <= 0):
        raise LoopError(f"{vc_path}: time does not increase")
    return time, vctl, np.array(edges["ref"]), np.array(edges["fb"])


def model_figures(prefix, strike_time=measure.STRIKE_TIME):
    time, vctl, ref_edges, fb_edges = read_model(prefix)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise LoopError(f"{prefix}: no reference or feedback edges")
    return measure.strike_figures_at(time, vctl, ref_edges, fb_edges, strike_time)


def values(pairs):
    names = {"ip_up", "ip_down", "rp", "c1", "c2", "kvco", "n", "v0", "q"}
    result = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        if name not in names:
            raise LoopError(f"unknown parameter {name!r}")
        try:
            result[name] = float(value)
        except ValueError:
            raise LoopError(f"{name}: not a number: {value!r}") from None
    if "n" in result:
        result["n"] = int(result["n"])
    return result


def main(argv):
    if len(argv) < 3 or argv[1] not in ("parameters", "analytic", "model"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        if argv[1] == "model":
            figures = model_figures(argv[2])
        elif argv[1] == "parameters":
            given = values(argv[2:])
            given.pop("v0", None)
            given.pop("q", None)
            figures = parameters(**given)
        else:
            given = values(argv[2:])
            given.pop("c2", None)
            figures = analytic_figures(**given)
    except (LoopError, measure.WaveformError, TypeError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        measure.show(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
