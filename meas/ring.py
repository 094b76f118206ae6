"""Ringing after a kick."""

from __future__ import annotations

import argparse
import os
import sys

# Keep BLAS on one thread. Its thread pool makes these small SVDs ten times slower, and
# sign-off runs share the cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from meas import waves  # noqa: E402
from meas.records import RecordError, read_columns, resolve, run  # noqa: E402

SIGNALS = ("d2", "g3", "rfout")
STEP = 10e-12           # even steps of the fit, s
GUARD = 10e-12          # left out after a kick and before the next, s
REST_FROM = 0.2e-9      # idle levels from here to the first kick, s
TAIL = 1e-9             # last stretch of a window, s
SIGNIFICANT = 0.01      # a mode counts from this share of the window's peak
FLOOR = 1e-6            # and from this many volts
RESOLUTION = 1e-12      # a tail below this many volts prints as this
FIT = 1e-6              # RMS residual of the fit, as a share of the peak
MOST_MODES = 40
DB = 20 / np.log(10)


def kick_spans(path, t, kick):
    """Start and end of each stretch where a kick column is nonzero."""
    on = np.abs(kick) > 1e-3 * np.max(np.abs(kick))
    if not on.any():
        raise RecordError(path, "a kick column is zero throughout")
    edges = np.flatnonzero(np.diff(on.astype(int)))
    if len(edges) != 2:
        raise RecordError(path, f"a kick column holds {len(edges) // 2 or 'no whole'} pulses, not one")
    return float(t[edges[0]]), float(t[edges[1] + 1])


def pencil(x, dt, tol=FIT, most=MOST_MODES):
    """Poles (1/s), complex amplitudes and the fitted wave of x, a sum of damped exponentials.

    The matrix pencil method, with the fewest poles whose fit leaves an RMS residual under
    tol of the peak: more poles than that only fit the record's interpolation error.
    """
    n = len(x)
    lag = n // 3
    hankel = np.lib.stride_tricks.sliding_window_view(x, lag + 1)
    _, _, vh = np.linalg.svd(hankel, full_matrices=False)
    target = tol * np.max(np.abs(x))
    for order in range(1, min(most, lag) + 1):
        v = vh[:order].T
        z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])
        poles = np.log(z.astype(complex)) / dt
        basis = np.exp(np.outer(np.arange(n) * dt, poles))
        amps = np.linalg.lstsq(basis, x.astype(complex), rcond=None)[0]
        fit = (basis @ amps).real
        if np.sqrt(np.mean((x - fit) ** 2)) <= target:
            break
    return poles, amps, fit


def modes(poles, amps, span):
    """One entry a mode, conjugate pairs merged, with its reach over a window of length span."""
    out = []
    for p, a in zip(poles, amps):
        if p.imag < 0:
            continue
        amp = abs(a) * (2 if p.imag > 0 else 1)
        sigma = p.real
        f = p.imag / (2 * np.pi)
        out.append({
            "f": f,
            "sigma": sigma,
            "amp": amp,
            "reach": amp * max(1.0, np.exp(sigma * span)),
            "q": np.pi * f / -sigma if sigma < 0 else np.inf,
            "oscillates": f * span >= 1,
        })
    return out


def analyse(t, x, ta, tb):
    """Peak, tail, fit residual and significant modes of x, with its ring (the least damped
    oscillating mode), its sharpest mode (the highest Q) and its slowest mode of any kind."""
    tw, xw = waves.window(t, x, ta, tb)
    peak = float(np.max(np.abs(xw)))
    if peak < FLOOR:
        return {"peak": peak, "modes": [], "ring": None, "sharpest": None, "slowest": None, "tail": 0.0,
                "residual": 0.0, "decays": True}
    tu = np.arange(ta, tb, STEP)
    xu = np.interp(tu, t, x)
    poles, amps, fit = pencil(xu, STEP)
    least = max(SIGNIFICANT * peak, FLOOR)
    found = [m for m in modes(poles, amps, tb - ta) if m["reach"] >= least]
    found.sort(key=lambda m: -m["reach"])
    ringing = [m for m in found if m["oscillates"]]
    ring = max(ringing, key=lambda m: m["sigma"]) if ringing else None
    sharpest = max(ringing, key=lambda m: m["q"]) if ringing else None
    slowest = max(found, key=lambda m: m["sigma"]) if found else None
    tail = waves.rms(t, x, tb - TAIL, tb)
    return {
        "peak": peak,
        "modes": found,
        "ring": ring,
        "sharpest": sharpest,
        "slowest": slowest,
        "tail": tail,
        "residual": float(np.sqrt(np.mean((xu - fit) ** 2))),
        "decays": all(m["sigma"] < 0 for m in found) and tail < least,
    }


def describe(m):
    if m is None:
        return "none"
    if m["sigma"] >= 0:
        return f"{m['f'] / 1e9:.3f} GHz, grows {DB * m['sigma'] * 1e-9:.1f} dB/ns"
    return f"{m['f'] / 1e9:.3f} GHz, tau {-1e9 / m['sigma']:.3f} ns, {DB * m['sigma'] * 1e-9:.1f} dB/ns, Q {m['q']:.2f}"


def report(name, kick_at, ta, tb, results, vdd):
    say = lambda s="": print(s, file=sys.stderr)
    say(f"kick into {name} at {kick_at * 1e9:.3f} ns, window {ta * 1e9:.3f}-{tb * 1e9:.3f} ns")
    say(f"  {'signal':8s}{'peak mV':>10s}{'of vdd':>9s}{'tail dB':>9s}{'residual dB':>13s}")
    for s, r in results.items():
        tail = DB * np.log(max(r["tail"], RESOLUTION) / r["peak"]) if r["peak"] > 0 else -np.inf
        resid = DB * np.log(r["residual"] / r["peak"]) if r["residual"] > 0 < r["peak"] else -np.inf
        say(f"  {s:8s}{r['peak'] * 1e3:10.3f}{100 * r['peak'] / vdd:8.2f}%{tail:9.1f}{resid:13.1f}")
    for s, r in results.items():
        say(f"  modes of {s}, each reaching 1% of its peak and 1 uV:")
        say(f"    {'f GHz':>8s}{'tau ns':>9s}{'dB/ns':>9s}{'Q':>7s}{'mV':>9s}")
        for m in r["modes"]:
            tau = -1e9 / m["sigma"] if m["sigma"] < 0 else np.inf
            q = m["q"] if m["oscillates"] else 0.0
            say(f"    {m['f'] / 1e9:8.3f}{tau:9.3f}{DB * m['sigma'] * 1e-9:9.1f}{q:7.2f}{m['amp'] * 1e3:9.4f}")
        verdict = "decays" if r["decays"] else "OSCILLATION: does not decay"
        if r["peak"] < FLOOR:
            verdict = "no response over 1 uV"
        say(f"  {s}: {verdict}")
        say(f"    ring (least damped oscillation) {describe(r['ring'])}")
        say(f"    sharpest (highest Q) {describe(r['sharpest'])}")
        say(f"    slowest of any kind {describe(r['slowest'])}")
    say()


def measure(path):
    c = read_columns(path, ("time", "kick_d2", "kick_g3", *SIGNALS, "isup", "vsup"))
    t = c["time"]
    spans = {name: kick_spans(path, t, c[f"kick_{name}"]) for name in ("d2", "g3")}
    order = sorted(spans, key=lambda k: spans[k][0])
    first = spans[order[0]][0]
    if first - REST_FROM < 0.2e-9:
        raise RecordError(path, f"the first kick at {first:.3g} s leaves too short an idle stretch before it")

    # take the idle levels before the first kick
    rest = {s: waves.mean(t, c[s], REST_FROM, first - GUARD) for s in (*SIGNALS, "isup")}
    idle_rms = {s: waves.rms(t, c[s] - rest[s], REST_FROM, first - GUARD) for s in SIGNALS}
    vdd = waves.mean(t, c["vsup"], REST_FROM, first - GUARD)
    if rest["isup"] <= 0:
        raise RecordError(path, "supply current before the kicks is not positive: isup must be the current drawn")

    figures = {}
    decays = True
    largest = 0.0
    isup_dev = 0.0
    for n, name in enumerate(order):
        start, end = spans[name]
        ta = end + GUARD
        tb = spans[order[n + 1]][0] - GUARD if n + 1 < len(order) else t[-1]
        if tb - ta < 2 * TAIL:
            raise RecordError(path, f"the window after the kick into {name} is shorter than {2 * TAIL:.3g} s")
        results = {s: analyse(t, c[s] - rest[s], ta, tb) for s in SIGNALS}
        report(name, start, ta, tb, results, vdd)
        _, dev = waves.window(t, c["isup"] - rest["isup"], start, tb)
        isup_dev = max(isup_dev, float(np.max(np.abs(dev))))
        for s, r in results.items():
            key = f"{name}kick_{s}"
            figures[f"{key}_peak_mv"] = r["peak"] * 1e3
            if r["ring"] is not None:
                figures[f"{key}_ring_ghz"] = r["ring"]["f"] / 1e9
                figures[f"{key}_ring_db_ns"] = DB * r["ring"]["sigma"] * 1e-9
            if r["sharpest"] is not None and np.isfinite(r["sharpest"]["q"]):
                figures[f"{key}_sharpest_ghz"] = r["sharpest"]["f"] / 1e9
                figures[f"{key}_sharpest_q"] = r["sharpest"]["q"]
            if r["slowest"] is not None:
                figures[f"{key}_slowest_db_ns"] = DB * r["slowest"]["sigma"] * 1e-9
            if r["peak"] >= FLOOR:
                figures[f"{key}_tail_db"] = DB * np.log(max(r["tail"], RESOLUTION) / r["peak"])
            largest = max(largest, r["peak"])
            decays = decays and r["decays"]

    # call a ring before the first kick an oscillation
    quiet = all(idle_rms[s] < max(SIGNIFICANT * largest, FLOOR) for s in SIGNALS)
    if not quiet:
        print("OSCILLATION: the idle stretch before the first kick already rings: "
              + ", ".join(f"{s} {idle_rms[s] * 1e3:.3g} mV RMS" for s in SIGNALS), file=sys.stderr)
    figures["peak_pct_vdd"] = 100 * largest / vdd
    figures["isup_pct"] = 100 * isup_dev / rest["isup"]
    figures["idle_ma"] = rest["isup"] * 1e3
    figures["decays"] = 1.0 if decays and quiet else 0.0
    print(f"largest excursion {100 * largest / vdd:.2f}% of vdd {vdd:.3f} V; supply current "
          f"{rest['isup'] * 1e3:.3f} mA idle, moved at most {100 * isup_dev / rest['isup']:.2f}%; "
          + ("every ring decays" if figures["decays"] else "OSCILLATION"), file=sys.stderr)
    return figures


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.ring", description=__doc__)
    ap.add_argument("file", help="wrdata record: time kick_d2 kick_g3 d2 g3 rfout isup vsup")
    a = ap.parse_args(argv)
    path = resolve(a.file)
    return run("meas.ring", path, lambda: measure(path))


if __name__ == "__main__":
    sys.exit(main())
