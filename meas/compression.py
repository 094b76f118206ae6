"""Output 1-dB compression from a stepped-amplitude sine (the p1db bench).

    python3 -m meas.compression FILE [--freq 6e9] [--min-cycles 8] [--step-tol 0.005]
                                     [--drift-db 0.05]

FILE: ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`; columns
    time emf rfout [X ...]      (v(emf) and emf name one column)
emf is the source EMF behind 50 ohm, rfout the voltage on the 50 ohm load; every
other column X is a node whose fundamental is reported at the 1-dB point.

Plateaus are found from the EMF itself: its amplitude in each whole cycle of f
(counted from the record's start) is compared with the first cycle of the run;
a run of at least --min-cycles cycles within --step-tol is a plateau, its last
half (whole cycles) is the settled window.  In that window, by a one-bin DFT:
    P_avail = |E|^2 / (8 * 50)     P_out = |V_out|^2 / (2 * 50)     G = P_out / P_avail
Small-signal gain G0 is the first (lowest) plateau's.  OP1dB is P_out where
G = G0 - 1 dB, interpolated linearly in dB between the plateaus around it; IP1dB is
P_avail there (so OP1dB = IP1dB + G0 - 1).  Printed:
    op1db_dbm  ip1db_dbm  gain_ss_db  X_pk_v (peak volts of X at that point)
No 1 dB fall over the plateaus, or an output still drifting by more than
--drift-db between the halves of a settled window, refuses the record.
"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from meas import waves
from meas.records import RecordError, read_columns, resolve, run

R0 = 50.0
FREQ = 6e9
MIN_CYCLES = 8        # a plateau's cycles, at least: its settled half holds 4 (the bench has 14)
STEP_TOL = 0.005      # relative amplitude change that starts a new plateau (0.04 dB)
DRIFT_DB = 0.05       # output change between the settled window's halves (an unsettled plateau)
QUIET = 1e-3          # EMF under this share of its largest is not a plateau (idle)
MIN_PER_CYCLE = 8     # time steps a cycle, at least, in every settled window


def dbm(p_watt):
    return 10 * np.log10(np.asarray(p_watt) / 1e-3)


@dataclass
class Plateau:
    first: int            # first cycle
    last: int             # last cycle (inclusive)
    ta: float = 0.0       # settled window
    tb: float = 0.0


def cycle_amplitudes(t, emf, f) -> tuple[np.ndarray, float]:
    period = 1.0 / f
    n = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    t0 = t[0]
    amp = np.array([abs(waves.phasor(t, emf, f, t0 + k * period, t0 + (k + 1) * period)) for k in range(n)])
    return amp, t0


def find_plateaus(amp: np.ndarray, min_cycles: int, step_tol: float) -> list[Plateau]:
    """Runs of cycles whose amplitude stays within step_tol of the run's first cycle."""
    floor = QUIET * amp.max()
    runs, k = [], 0
    while k < len(amp):
        ref = amp[k]
        j = k + 1
        while j < len(amp) and abs(amp[j] - ref) <= step_tol * max(ref, floor):
            j += 1
        if j - k >= min_cycles and ref > floor:
            runs.append(Plateau(k, j - 1))
        k = j
    return runs


def settled_plateaus(path, t, emf, f=FREQ, min_cycles=MIN_CYCLES, step_tol=STEP_TOL) -> list[Plateau]:
    """The EMF's plateaus, two or more, each with its settled window (ta, tb)."""
    period = 1.0 / f
    amp, t0 = cycle_amplitudes(t, emf, f)
    if amp.max() <= 0:
        raise RecordError(path, "emf is zero throughout")
    plats = find_plateaus(amp, min_cycles, step_tol)
    if len(plats) < 2:
        raise RecordError(path, f"{len(plats)} plateau(s) of at least {min_cycles} cycles found in emf; need 2 or more")
    for p in plats:
        n = p.last - p.first + 1
        p.ta = t0 + (p.last + 1 - n // 2) * period   # last half, whole cycles
        p.tb = t0 + (p.last + 1) * period
        if waves.max_step(t, p.ta, p.tb) > period / MIN_PER_CYCLE:
            raise RecordError(path, f"time steps over {period / MIN_PER_CYCLE:.3g} s near {p.ta:.4g} s: "
                                    "set the transient's maximum step")
    return plats


def measure(path, f=FREQ, min_cycles=MIN_CYCLES, step_tol=STEP_TOL, drift_db=DRIFT_DB) -> dict[str, float]:
    c = read_columns(path, ("time", "emf", "rfout"))
    t = c.pop("time")
    emf, out = c.pop("emf"), c.pop("rfout")
    extra = c                                   # every other column, in the file's order
    for name in extra:
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise RecordError(path, f"extra column {name!r} can't name a figure: write it as a plain vector name")
    period = 1.0 / f
    if t[-1] - t[0] < 2 * min_cycles * period:
        raise RecordError(path, f"record of {t[-1] - t[0]:.4g} s holds under two plateaus of {min_cycles} cycles")
    plats = settled_plateaus(path, t, emf, f, min_cycles, step_tol)

    e = np.array([abs(waves.phasor(t, emf, f, p.ta, p.tb)) for p in plats])
    v = np.array([abs(waves.phasor(t, out, f, p.ta, p.tb)) for p in plats])
    if (np.diff(e) <= 0).any():
        k = int(np.argmax(np.diff(e) <= 0))
        raise RecordError(path, f"plateau {k + 2} (at {plats[k + 1].ta:.4g} s) is not above the one before: "
                                "the EMF must step up")
    if (v <= 0).any():
        raise RecordError(path, "rfout has no fundamental on a plateau")
    for p, vk in zip(plats, v):
        mid = 0.5 * (p.ta + p.tb)
        half = np.floor((p.tb - p.ta) / period / 2) * period
        v1 = abs(waves.phasor(t, out, f, p.ta, p.ta + half))
        v2 = abs(waves.phasor(t, out, f, p.tb - half, p.tb))
        if abs(20 * np.log10(v2 / v1)) > drift_db:
            raise RecordError(path, f"rfout still moves by {20 * np.log10(v2 / v1):+.3f} dB within the plateau "
                                    f"settled at {mid:.4g} s: lengthen the plateaus")

    p_in = dbm(e ** 2 / (8 * R0))
    p_out = dbm(v ** 2 / (2 * R0))
    gain = p_out - p_in
    g0 = gain[0]
    fall = g0 - gain
    over = np.nonzero(fall >= 1.0)[0]
    if len(over) == 0:
        raise RecordError(path, f"gain falls at most {fall.max():.3f} dB over {len(plats)} plateaus "
                                f"(up to {p_in[-1]:.2f} dBm available): no 1 dB point")
    k = int(over[0])
    x = (1.0 - fall[k - 1]) / (fall[k] - fall[k - 1])
    at = lambda y: y[k - 1] + x * (y[k] - y[k - 1])
    figs = {"op1db_dbm": at(p_out), "ip1db_dbm": at(p_in), "gain_ss_db": g0}
    for name, y in extra.items():
        a = np.array([abs(waves.phasor(t, y, f, p.ta, p.tb)) for p in plats])
        if (a <= 0).any():
            raise RecordError(path, f"column {name} has no fundamental on a plateau")
        figs[f"{name}_pk_v"] = 10 ** (at(20 * np.log10(a)) / 20)
    return figs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.compression", description=__doc__.split("\n\n")[0])
    ap.add_argument("file", help="wrdata record: time emf rfout [X ...] (relative: in $SIGNOFF_DIR when set)")
    ap.add_argument("--freq", type=float, default=FREQ, help="tone frequency, Hz (default 6e9)")
    ap.add_argument("--min-cycles", type=int, default=MIN_CYCLES)
    ap.add_argument("--step-tol", type=float, default=STEP_TOL)
    ap.add_argument("--drift-db", type=float, default=DRIFT_DB)
    a = ap.parse_args(argv)
    path = resolve(a.file)
    return run("meas.compression", path, lambda: measure(path, a.freq, a.min_cycles, a.step_tol, a.drift_db))


if __name__ == "__main__":
    sys.exit(main())
