"""Model parameter fit"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting


SECTIONS = 5                 # biquads in the model's cascade
FIT_BAND = (1e9, 14e9)       # S21 is fitted here; the pulse's spectrum lies well inside it
FIT_DECIMATE = 5             # every fifth point of the 10 MHz grid is plenty for ten poles
W0 = 2 * math.pi * 6e9       # frequency scale of the fit's polynomials
F_MAX = 100e9                # poles above this would alias at the model's 1 ps step
GOOD_FIT_DB = 0.05           # error from 1 to 14 GHz at which fewer biquads are enough
R0 = 50.0


@dataclass
class Section:
    """H(s) = (b2 u^2 + b1 u + b0) / (u^2 + u / q + 1), u = s / (2 pi f)."""
    f: float
    q: float
    b2: float
    b1: float
    b0: float

    def response(self, freq):
        u = 1j * np.asarray(freq) / self.f
        return (self.b2 * u**2 + self.b1 * u + self.b0) / (u**2 + u / self.q + 1)


@dataclass
class Cascade:
    gain: float
    sections: list[Section] = field(default_factory=list)

    def response(self, freq):
        h = np.full(np.shape(freq), self.gain, dtype=complex)
        for s in self.sections:
            h = h * s.response(freq)
        return h


@dataclass
class Model:
    cascade: Cascade
    vsat: float                 # Rapp saturation of the output voltage, V
    p: float                    # Rapp smoothness
    idle: float                 # supply current with no signal, A
    k_pout: float               # supply current per watt of output power, A/W


# band-pass gain

def _check_response(freq, s21):
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape:
        raise ValueError("frequency and S21 must be vectors of one length")
    if not (np.isfinite(freq).all() and np.isfinite(s21).all()):
        raise ValueError("S21 holds a value that is not finite")
    if (np.diff(freq) <= 0).any():
        raise ValueError("frequencies must rise")
    sel = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if sel.sum() < 10 * SECTIONS:
        raise ValueError(f"{sel.sum()} points from {FIT_BAND[0]:.3g} to {FIT_BAND[1]:.3g} Hz; "
                         f"the fit needs {10 * SECTIONS}")
    return freq[sel], s21[sel]


def _quadratic_sections(poles):
    """Pole pairs as (f, q): a complex pole and its conjugate, or two real poles."""
    cplx = [p for p in poles if abs(p.imag) > 1e-9 * abs(p)]
    real = sorted(p.real for p in poles if abs(p.imag) <= 1e-9 * abs(p))
    if len(real) % 2:
        raise ValueError(f"the fit left {len(real)} real poles, which can't pair into biquads")
    pairs = [(p, p.conjugate()) for p in cplx]
    pairs += [(real[k], real[k + 1]) for k in range(0, len(real), 2)]
    out = []
    for a, b in pairs:
        w = math.sqrt((a * b).real)
        out.append((w, w / (-(a + b).real)))
    return out


def _numerator(poles, residues):
    """Coefficients, highest power first, of sum r_k prod_{j != k} (s - p_j)."""
    num = np.zeros(len(poles), dtype=complex)
    for k, r in enumerate(residues):
        others = np.delete(poles, k)
        num = num + r * np.poly(others)
    return num


def _zero_factors(zeros):
    """Monic factors of the numerator: quadratics, then one linear where the count is odd."""
    zeros = list(zeros)
    cplx = [z for z in zeros if z.imag > 1e-9 * abs(z)]
    real = sorted((z.real for z in zeros if abs(z.imag) <= 1e-9 * abs(z)), key=abs)
    factors = [np.array([1.0, -2 * z.real, abs(z) ** 2]) for z in cplx]
    while len(real) >= 2:
        a, b = real.pop(0), real.pop(0)
        factors.append(np.array([1.0, -(a + b), a * b]))
    if real:
        factors.append(np.array([1.0, -real[0]]))
    return factors


def _factor_frequency(factor):
    return max(abs(factor[-1]) ** (1 / (len(factor) - 1)), 1e-12)


def _vector_fit(f, h, pairs) -> Cascade:
    """Vector fitting with this many pole pairs, then poles and zeros paired by frequency."""
    one_port = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=h.reshape(-1, 1, 1))
    vf = VectorFitting(one_port)
    vf.vector_fit(n_poles_real=0, n_poles_cmplx=pairs, fit_constant=False, fit_proportional=False)

    # expand the pole-residue form in s / W0
    poles_c = np.asarray(vf.poles, dtype=complex) / W0
    res_c = np.asarray(vf.residues[0], dtype=complex) / W0
    if (poles_c.real >= 0).any():
        raise ValueError("the fit holds an unstable pole")
    pair = poles_c.imag != 0
    poles = np.concatenate([poles_c, poles_c[pair].conj()])
    residues = np.concatenate([res_c, res_c[pair].conj()])
    num = np.trim_zeros(_numerator(poles, residues).real, "f")
    if len(num) == 0:
        raise ValueError("the fitted response is zero")
    zeros = np.roots(num)

    # give each pole pair the zero factor nearest in frequency
    quads = sorted(_quadratic_sections(poles_c.tolist()), key=lambda wq: wq[0])
    factors = _zero_factors(zeros)
    free = list(range(len(factors)))
    gain = num[0]
    out = []
    for w, q in quads:
        if free:
            pick = min(free, key=lambda i: abs(math.log(_factor_frequency(factors[i]) / w)))
            free.remove(pick)
            fac = factors[pick]
        else:
            fac = np.array([1.0])
        deg = len(fac) - 1
        coef = np.pad(fac, (2 - deg, 0))                 # in s / W0, highest power first
        scale = w ** deg
        gain *= scale / w**2
        out.append(Section(f=w * W0 / (2 * math.pi), q=q,
                           b2=coef[0] * w**2 / scale, b1=coef[1] * w / scale, b0=coef[2] / scale))
    if free:
        raise ValueError("zeros left over after every pole pair had its factor")
    return Cascade(gain=float(gain), sections=out)


def fit_gain(freq, s21, sections=SECTIONS) -> Cascade:
    """Fit S21 with the fewest biquads, up to `sections`, that hold it within GOOD_FIT_DB."""
    f, h = _check_response(freq, s21)
    f, h = f[::FIT_DECIMATE], h[::FIT_DECIMATE]
    best = None
    for pairs in range(2, sections + 1):
        try:
            cascade = _vector_fit(f, h, pairs)
        except (ValueError, np.linalg.LinAlgError):
            continue
        if max(s.f for s in cascade.sections) > F_MAX:
            continue
        err = fit_error_db(cascade, f, h, FIT_BAND)
        if best is None or err < best[0]:
            best = (err, cascade)
        if err <= GOOD_FIT_DB:
            break
    if best is None:
        raise ValueError(f"no fit of up to {sections} biquads with every pole under {F_MAX:.3g} Hz")
    cascade = best[1]
    while len(cascade.sections) < sections:
        cascade.sections.append(Section(f=6e9, q=1.0, b2=1.0, b1=1.0, b0=1.0))
    return cascade


def fit_error_db(cascade: Cascade, freq, s21, band=(3e9, 9e9)) -> float:
    freq = np.asarray(freq)
    sel = (freq >= band[0]) & (freq <= band[1])
    return float(np.abs(20 * np.log10(np.abs(cascade.response(freq[sel]) / np.asarray(s21)[sel]))).max())


# Rapp compression

def rapp(x, vsat, p):
    return x / (1 + np.abs(x / vsat) ** (2 * p)) ** (1 / (2 * p))


def rapp_fundamental(amplitude, vsat, p, points=256):
    """Fundamental amplitude of rapp() driven by a sine, since the model compresses each sample."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    a = np.asarray(amplitude, dtype=float)[..., None]
    return 2 * np.mean(rapp(a * np.sin(theta), vsat, p) * np.sin(theta), axis=-1)


def fit_compression(v_in, v_out, gain):
    """Rapp's vsat and p from tone amplitudes: v_in available and v_out on the load, volts.

    gain is the linear gain at the tone's frequency from fit_gain; vsat and p are found by a
    search over a grid, each p with the vsat that fits best, the error taken in dB.
    """
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.shape != v_out.shape or v_in.size < 3:
        raise ValueError("compression needs three or more tone amplitudes, in and out")
    if not (np.isfinite(v_in).all() and np.isfinite(v_out).all()) or (v_in <= 0).any() or (v_out <= 0).any():
        raise ValueError("tone amplitudes must be positive and finite")
    drive = gain * v_in
    target = 20 * np.log10(v_out)
    best = (math.inf, None, None)
    for p in np.arange(0.5, 8.0001, 0.05):
        for vsat in np.geomspace(0.05, 5.0, 400):
            err = np.sum((20 * np.log10(rapp_fundamental(drive, vsat, p)) - target) ** 2)
            if err < best[0]:
                best = (err, vsat, p)
    _, vsat, p = best
    for span in (1.02, 1.002):
        for v in np.geomspace(vsat / span, vsat * span, 41):
            for q in np.linspace(max(0.5, p - 0.05), p + 0.05, 21):
                err = np.sum((20 * np.log10(rapp_fundamental(drive, v, q)) - target) ** 2)
                if err < best[0]:
                    best = (err, v, q)
        _, vsat, p = best
    return float(vsat), float(p)


# supply current

def fit_supply(p_out, i_supply, idle):
    """Supply current per watt of output power, by least squares through the idle current."""
    p_out = np.asarray(p_out, dtype=float)
    di = np.asarray(i_supply, dtype=float) - idle
    if p_out.shape != di.shape or p_out.size < 2 or not np.isfinite(di).all():
        raise ValueError("supply fit needs two or more finite points")
    return float(np.dot(p_out, di) / np.dot(p_out, p_out))


# parameter file

def svh(model: Model) -> str:
    """The model's parameters as a SystemVerilog parameter list, for #( `include ... )."""
    lines = [f".G({model.cascade.gain:.12e})"]
    for k, s in enumerate(model.cascade.sections, 1):
        lines += [f".S{k}_F({s.f:.12e})", f".S{k}_Q({s.q:.12e})",
                  f".S{k}_B2({s.b2:.12e})", f".S{k}_B1({s.b1:.12e})", f".S{k}_B0({s.b0:.12e})"]
    lines += [f".VSAT({model.vsat:.9e})", f".P({model.p:.6f})",
              f".IDLE({model.idle:.9e})", f".K_POUT({model.k_pout:.9e})"]
    return ",\n".join(lines) + "\n"
