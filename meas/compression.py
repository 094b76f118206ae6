"""Output 1 dB compression from a stepped tone."""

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
MIN_CYCLES = 8        # shortest plateau, cycles
STEP_TOL = 0.005      # amplitude change that ends a plateau, relative
DRIFT_DB = 0.05       # largest output drift in a settled window
QUIET = 1e-3          # idle EMF, share of the largest
MIN_PER_CYCLE = 8     # fewest time steps a cycle


def dbm(p_watt):
    return 10 * np.log10(np.asarray(p_watt) / 1e-3)


@dataclass
class Plateau:
    first: int
    last: int
    ta: float = 0.0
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
    """The EMF's plateaus, two or more, each with its settled window (ta, tb): the last
    half of its cycles, in whole cycles."""
    period = 1.0 / f
    amp, t0 = cycle_amplitudes(t, emf, f)
    if amp.max() <= 0:
        raise RecordError(path, "emf is zero throughout")
    plats = find_plateaus(amp, min_cycles, step_tol)
    if len(plats) < 2:
        raise RecordError(path, f"{len(plats)} plateau(s) of at least {min_cycles} cycles found in emf; need 2 or more")
    for p in plats:
        n = p.last - p.first + 1
        p.ta = t0 + (p.last + 1 - n // 2) * period
        p.tb = t0 + (p.last + 1) * period
        if waves.max_step(t, p.ta, p.tb) > period / MIN_PER_CYCLE:
            raise RecordError(path, f"time steps over {period / MIN_PER_CYCLE:.3g} s near {p.ta:.4g} s: "
                                    "set the transient's maximum step")
    return plats


def measure(path, f=FREQ, min_cycles=MIN_CYCLES, step_tol=STEP_TOL, drift_db=DRIFT_DB) -> dict[str, float]:
    # read the record
    c = read_columns(path, ("time", "emf", "rfout"))
    t = c.pop("time")
    emf, out = c.pop("emf"), c.pop("rfout")
    extra = c
    for name in extra:
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise RecordError(path, f"extra column {name!r} can't name a figure: write it as a plain vector name")
    period = 1.0 / f
    if t[-1] - t[0] < 2 * min_cycles * period:
        raise RecordError(path, f"record of {t[-1] - t[0]:.4g} s holds under two plateaus of {min_cycles} cycles")
    plats = settled_plateaus(path, t, emf, f, min_cycles, step_tol)

    # take each plateau's fundamentals
    e = np.array([abs(waves.phasor(t, emf, f, p.ta, p.tb)) for p in plats])
    v = np.array([abs(waves.phasor(t, out, f, p.ta, p.tb)) for p in plats])
    if (np.diff(e) <= 0).any():
        k = int(np.argmax(np.diff(e) <= 0))
        raise RecordError(path, f"plateau {k + 2} (at {plats[k + 1].ta:.4g} s) is not above the one before: "
                                "the EMF must step up")
    if (v <= 0).any():
        raise RecordError(path, "rfout has no fundamental on a plateau")

    # refuse an output still drifting
    for p in plats:
        mid = 0.5 * (p.ta + p.tb)
        half = np.floor((p.tb - p.ta) / period / 2) * period
        v1 = abs(waves.phasor(t, out, f, p.ta, p.ta + half))
        v2 = abs(waves.phasor(t, out, f, p.tb - half, p.tb))
        if abs(20 * np.log10(v2 / v1)) > drift_db:
            raise RecordError(path, f"rfout still moves by {20 * np.log10(v2 / v1):+.3f} dB within the plateau "
                                    f"settled at {mid:.4g} s: lengthen the plateaus")

    # find the 1 dB point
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

    # report the other columns there
    for name, y in extra.items():
        a = np.array([abs(waves.phasor(t, y, f, p.ta, p.tb)) for p in plats])
        if (a <= 0).any():
            raise RecordError(path, f"column {name} has no fundamental on a plateau")
        figs[f"{name}_pk_v"] = 10 ** (at(20 * np.log10(a)) / 20)
    return figs


EPILOG = """\
The record is ngspice wrdata with wr_singlescale and wr_vecnames set, and v(emf) names the
same column as emf. emf is the source EMF behind 50 ohm, rfout the voltage on the 50 ohm
load, and every other column is a node whose fundamental is printed at the 1 dB point as
NAME_pk_v.

Plateaus are found from the EMF. Its amplitude in each whole cycle, counted from the start
of the record, is compared with the first cycle of a run, and a run of at least --min-cycles
cycles within --step-tol is a plateau. The last half of a plateau, in whole cycles, is its
settled window, where a one-bin DFT gives
    P_avail = |E|^2 / (8 * 50),  P_out = |V_out|^2 / (2 * 50),  G = P_out / P_avail.
The first plateau's G is the small-signal gain. OP1dB is P_out where G has fallen by 1 dB,
interpolated linearly in dB between the two plateaus around it, and IP1dB is P_avail there.

Printed: op1db_dbm, ip1db_dbm, gain_ss_db and NAME_pk_v. The record is refused when the gain
never falls by 1 dB, when the EMF does not step up, when the output moves by more than
--drift-db between the halves of a settled window, or when a settled window has a time step
longer than an eighth of a cycle.
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.compression", description=__doc__, epilog=EPILOG,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file", help="wrdata record: time emf rfout [X ...] (relative: in $SIGNOFF_DIR when set)")
    ap.add_argument("--freq", type=float, default=FREQ, help="tone frequency, Hz (default 6e9)")
    ap.add_argument("--min-cycles", type=int, default=MIN_CYCLES,
                    help=f"shortest plateau, cycles (default {MIN_CYCLES})")
    ap.add_argument("--step-tol", type=float, default=STEP_TOL,
                    help=f"relative EMF change that ends a plateau (default {STEP_TOL}, about 0.04 dB)")
    ap.add_argument("--drift-db", type=float, default=DRIFT_DB,
                    help=f"largest output drift within a settled window, dB (default {DRIFT_DB})")
    a = ap.parse_args(argv)
    path = resolve(a.file)
    return run("meas.compression", path, lambda: measure(path, a.freq, a.min_cycles, a.step_tol, a.drift_db))


if __name__ == "__main__":
    sys.exit(main())
