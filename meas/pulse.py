"""Gain, idle power and the oscillation check of the pulse bench."""

from __future__ import annotations

import argparse
import sys

import numpy as np

from meas import waves
from meas.records import RecordError, read_columns, resolve, run

FREQ = 6e9
LIMIT = 0.01           # idle RMS, of the peak output or the mean current
EDGE = 1e-3            # pulse = where |emf| > EDGE * peak
LEAD = 0.5e-9          # idle before starts this long after the record's start
TRAIL = 2e-9           # idle after starts this long after the pulse's end
MIN_IDLE = 1e-9
MIN_PER_CYCLE = 8      # time steps a carrier cycle, at least, over the pulse


def measure(path, f=FREQ, limit=LIMIT, min_idle=MIN_IDLE) -> dict[str, float]:
    c = read_columns(path, ("time", "emf", "rfout", "isup", "vsup"))
    t, emf, out, isup, vsup = (c[k] for k in ("time", "emf", "rfout", "isup", "vsup"))
    e_abs = np.abs(emf)
    e_max = e_abs.max()
    if e_max <= 0:
        raise RecordError(path, "emf is zero throughout: no pulse")
    on = np.nonzero(e_abs > EDGE * e_max)[0]
    i0, i1 = int(on[0]), int(on[-1])
    t_start, t_end = t[i0], t[i1]
    windows = {"before": (t[0] + LEAD, t_start), "after": (t_end + TRAIL, t[-1])}
    for name, (ta, tb) in windows.items():
        if tb - ta < min_idle:
            raise RecordError(path, f"idle window {name} the pulse ({ta:.4g}..{tb:.4g} s) is shorter than "
                                    f"{min_idle:.3g} s: lengthen the record")
    period = 1.0 / f
    if waves.max_step(t, t_start, t_end) > period / MIN_PER_CYCLE:
        raise RecordError(path, f"time steps over {period / MIN_PER_CYCLE:.3g} s in the pulse: "
                                "set the transient's maximum step")

    _, e_pk = waves.peak_abs(t, emf)
    _, v_pk = waves.peak_abs(t, out)
    if v_pk <= 0:
        raise RecordError(path, "rfout is zero throughout")

    for name, (ta, tb) in windows.items():
        out_rms = waves.rms(t, out, ta, tb)
        if out_rms > limit * v_pk:
            raise RecordError(path, f"oscillation: rfout RMS {out_rms:.4g} V in the idle window {name} the pulse "
                                    f"({ta:.4g}..{tb:.4g} s) is {100 * out_rms / v_pk:.3g}% of the peak output "
                                    f"(limit {100 * limit:g}%)")
        i_mean = waves.mean(t, isup, ta, tb)
        if i_mean <= 0:
            raise RecordError(path, f"supply current {i_mean:.4g} A in the idle window {name} the pulse is not "
                                    "positive: isup must be the current drawn")
        i_dev = waves.rms(t, isup - i_mean, ta, tb)
        if i_dev > limit * i_mean:
            raise RecordError(path, f"oscillation: supply ripple {i_dev:.4g} A RMS in the idle window {name} the "
                                    f"pulse ({ta:.4g}..{tb:.4g} s) is {100 * i_dev / i_mean:.3g}% of its mean "
                                    f"{i_mean:.4g} A (limit {100 * limit:g}%)")

    ta, tb = windows["before"]
    power = waves.mean(t, vsup * isup, ta, tb)
    return {
        "gain_db": 20 * np.log10(v_pk / (e_pk / 2)),
        "power_mw": power * 1e3,
        "peak_out_v": v_pk,
    }


EPILOG = """\
The record is an ngspice wrdata file (wr_singlescale, wr_vecnames). emf is the source
EMF behind 50 ohm, rfout the voltage on the 50 ohm load, isup the supply current drawn
(positive) and vsup the supply source's voltage. Other columns are ignored.

The pulse is where |emf| exceeds 1e-3 of its peak. The idle window before it starts
0.5 ns after the record's start, and the one after it starts 2 ns after the pulse's end.
Each must be at least --min-idle long. Peaks are refined by a parabola through the top
sample and its neighbours.

  gain_db     20 log10(peak |rfout| / (peak |emf| / 2)), output over available input voltage
  power_mw    time mean of vsup * isup over the idle window before the pulse, mW
  peak_out_v  peak |rfout|, V

An oscillating circuit must not pass. The record is refused when, in either idle window,
the RMS of rfout exceeds --limit of the peak output, or the RMS of isup about its window
mean exceeds --limit of that mean."""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.pulse", description=__doc__, epilog=EPILOG,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file", help="wrdata record: time emf rfout isup vsup (relative: in $SIGNOFF_DIR when set)")
    ap.add_argument("--freq", type=float, default=FREQ, help="carrier, Hz, for the time-step check (default 6e9)")
    ap.add_argument("--limit", type=float, default=LIMIT, help="idle RMS limit, share of peak or mean (default 0.01)")
    ap.add_argument("--min-idle", type=float, default=MIN_IDLE, help="shortest idle window, s (default 1e-9)")
    a = ap.parse_args(argv)
    path = resolve(a.file)
    return run("meas.pulse", path, lambda: measure(path, a.freq, a.limit, a.min_idle))


if __name__ == "__main__":
    sys.exit(main())
