"""Time-domain sums on ngspice's uneven time steps."""

from __future__ import annotations

import numpy as np


# Average by integrating over time and dividing by the window's length, never by a plain
# mean of samples. ngspice crowds its steps where the circuit moves, and a sample mean
# would weigh those moments more.
def _trapz(y: np.ndarray, t: np.ndarray):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))


def window(t: np.ndarray, x: np.ndarray, ta: float, tb: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples of x with ta < t < tb, plus x interpolated at ta and tb."""
    if not (t[0] <= ta < tb <= t[-1]):
        raise ValueError(f"window {ta:.4g}..{tb:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    i, j = np.searchsorted(t, ta, side="right"), np.searchsorted(t, tb, side="left")
    tw = np.concatenate(([ta], t[i:j], [tb]))
    xw = np.concatenate(([np.interp(ta, t, x)], x[i:j], [np.interp(tb, t, x)]))
    return tw, xw


def max_step(t: np.ndarray, ta: float, tb: float) -> float:
    """The longest time step inside [ta, tb] (as cut by window())."""
    tw, _ = window(t, t, ta, tb)
    return float(np.max(np.diff(tw)))


def mean(t, x, ta, tb) -> float:
    """Time average of x over [ta, tb]."""
    tw, xw = window(t, x, ta, tb)
    return float(_trapz(xw, tw) / (tb - ta))


def rms(t, x, ta, tb) -> float:
    """Root of the time average of x^2 over [ta, tb] (about zero, not about the mean)."""
    tw, xw = window(t, x, ta, tb)
    return float(np.sqrt(_trapz(xw * xw, tw) / (tb - ta)))


def phasor(t, x, f: float, ta: float, tb: float) -> complex:
    """Complex peak amplitude of x at frequency f: (2/T) * integral x(t) exp(-j w t) dt.

    [ta, tb] should hold whole cycles of f, so that other harmonics of f and DC
    integrate to zero.  On even steps this is the DFT of the samples at that bin.
    """
    tw, xw = window(t, x, ta, tb)
    return complex(2.0 * _trapz(xw * np.exp(-2j * np.pi * f * tw), tw) / (tb - ta))


def peak_abs(t: np.ndarray, x: np.ndarray, lo: int = 0, hi: int | None = None) -> tuple[float, float]:
    """Largest |x| in samples lo..hi-1 as (time, value), refined by a parabola through
    the largest sample and its two neighbours (a sampled crest sits below the true one)."""
    hi = len(x) if hi is None else hi
    a = np.abs(x[lo:hi])
    k = lo + int(np.argmax(a))
    best_t, best = float(t[k]), float(abs(x[k]))
    if 0 < k < len(x) - 1:
        s = np.sign(x[k]) or 1.0
        h = t[k + 1] - t[k - 1]
        u = (t[k - 1:k + 2] - t[k]) / h           # times in units of the two steps
        yy = s * x[k - 1:k + 2]
        c2, c1, c0 = np.polyfit(u, yy, 2)
        if c2 < 0:
            uv = -c1 / (2 * c2)
            if u[0] < uv < u[2]:
                yv = c0 + c1 * uv + c2 * uv * uv
                if yv > best:
                    best_t, best = float(t[k] + uv * h), float(yv)
    return best_t, best
