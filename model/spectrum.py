"""Pulse-train spectrum"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

R0 = 50.0
BAND = 1e6          # the mask's resolution bandwidth
HOLD = 250e6        # the plot's peak-hold span, wider than the fastest train's line spacing

# FCC indoor UWB emission limit, EIRP in dBm/MHz (47 CFR Part 15, section 15.517), typed in
MASK = [(0.96e9, 1.61e9, -75.3), (1.61e9, 1.99e9, -53.3), (1.99e9, 3.1e9, -51.3),
        (3.1e9, 10.6e9, -41.3), (10.6e9, 40e9, -51.3)]


def mask_at(f):
    out = np.full(np.shape(f), np.nan)
    for lo, hi, level in MASK:
        out[(f >= lo) & (f < hi)] = level
    return out


def psd(path: Path):
    """Output power in each 1 MHz band, dBm, from a record of time and output voltage."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 1000 or not np.isfinite(data).all():
        raise ValueError(f"{path}: not a record of time and voltage")
    t, v = data[:, 0], data[:, 1]
    dt = np.diff(t)
    if np.ptp(dt) > 1e-3 * dt.mean():
        raise ValueError(f"{path}: uneven time steps")
    n = len(v)
    spectrum = np.fft.rfft(v) / n
    power = 2 * np.abs(spectrum) ** 2 / R0
    power[0] /= 2
    f = np.fft.rfftfreq(n, dt.mean())
    edges = np.arange(0, f[-1], BAND)
    index = np.digitize(f, edges) - 1
    band_power = np.bincount(index, weights=power, minlength=len(edges))[: len(edges)]
    with np.errstate(divide="ignore"):
        return edges + BAND / 2, 10 * np.log10(band_power / 1e-3), 10 * np.log10(power.sum() / 1e-3)


def peak_hold(f, level, span=HOLD, top=14e9):
    """The highest 1 MHz band in each span, for the plot: lines of a fast train sit far apart."""
    edges = np.arange(0, top, span)
    index = np.digitize(f, edges) - 1
    held = np.full(len(edges), -np.inf)
    np.maximum.at(held, index[(index >= 0) & (f < top)], level[(index >= 0) & (f < top)])
    return edges + span / 2, held


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m model.spectrum OUT.png PRF_HZ=RECORD ...", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    print("prf_mhz peak_dbm_per_mhz at_ghz mean_dbm margin_to_mask_db")
    for item in argv[1:]:
        prf, path = item.split("=", 1)
        f, level, mean = psd(Path(path))
        in_mask = (f >= MASK[0][0]) & (f < MASK[-1][1])
        margin = np.nanmin(mask_at(f[in_mask]) - level[in_mask])
        k = int(np.nanargmax(level))
        print(f"{float(prf) / 1e6:g} {level[k]:.2f} {f[k] / 1e9:.3f} {mean:.2f} {margin:.2f}", flush=True)
        hold = peak_hold(f, level)
        ax.plot(hold[0] / 1e9, hold[1], lw=1.0, label=f"PRF {float(prf) / 1e6:g} MHz")
    for lo, hi, lev in MASK:
        if lo < 14e9:
            ax.plot([lo / 1e9, min(hi, 14e9) / 1e9], [lev, lev], "k", lw=1.5)
    ax.plot([], [], "k", lw=1.5, label="FCC indoor limit (EIRP)")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("output power (dBm/MHz, peak in 250 MHz)")
    ax.set_title("Pulse train on the model, typ, -20 dBm peak available")
    ax.set_ylim(-90, 0)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(argv[0])
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
