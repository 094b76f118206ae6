"""S-parameter figures from the sp bench's Touchstone file."""

from __future__ import annotations

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np

from meas.records import RecordError, read_text, resolve, run

BAND = (4.0e9, 8.0e9)
SPAN = (0.1e9, 20.0e9)
MU_FROM = 1.0e9
MIN_POINTS = 100        # in the band, where the bench's 10 MHz grid gives 401
REL = 1e-9              # slack on band edges for printed frequencies
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def parse_touchstone2(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Strict reading of a 2-port Touchstone v1 file: (f in Hz, S of shape (N, 2, 2))."""
    option = None
    rows = []
    for n, raw in enumerate(read_text(path).splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise RecordError(path, f"line {n}: a second option line")
            if rows:
                raise RecordError(path, f"line {n}: option line after data")
            option = (n, line[1:].lower().split())
            continue
        if line.startswith("["):
            raise RecordError(path, f"line {n}: Touchstone 2 keyword {line.split()[0]}; expected a v1 file from wrs2p")
        fields = line.split()
        if len(fields) != 9:
            raise RecordError(path, f"line {n}: {len(fields)} fields where a 2-port line has 9 numbers")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as e:
            raise RecordError(path, f"line {n}: not a number ({e})") from e
    if option is None:
        raise RecordError(path, "no option line ('# Hz S RI R 50')")
    n_opt, tokens = option
    unit, param, fmt, z0 = "ghz", "s", "ma", 50.0
    i = 0
    while i < len(tokens):
        tok = tokens[i]
        if tok in UNITS:
            unit = tok
        elif tok in ("s", "y", "z", "h", "g"):
            param = tok
        elif tok in ("ri", "ma", "db"):
            fmt = tok
        elif tok == "r" and i + 1 < len(tokens):
            try:
                z0 = float(tokens[i + 1])
            except ValueError:
                raise RecordError(path, f"line {n_opt}: bad reference impedance {tokens[i + 1]!r}")
            i += 1
        else:
            raise RecordError(path, f"line {n_opt}: unknown option {tok!r}")
        i += 1
    if param != "s":
        raise RecordError(path, f"line {n_opt}: {param.upper()}-parameters, expected S")
    if z0 != 50.0:
        raise RecordError(path, f"line {n_opt}: reference {z0:g} ohm; the figures are for 50 ohm")
    if len(rows) < 2:
        raise RecordError(path, f"{len(rows)} frequency line(s)")
    d = np.array(rows)
    if not np.isfinite(d).all():
        raise RecordError(path, "a value is not finite")
    f = d[:, 0] * UNITS[unit]
    if (np.diff(f) <= 0).any():
        k = int(np.argmax(np.diff(f) <= 0))
        raise RecordError(path, f"frequency does not rise after {f[k]:.6g} Hz (noise data or a garbled grid)")
    a, b = d[:, 1::2], d[:, 2::2]
    if fmt == "ri":
        v = a + 1j * b
    elif fmt == "ma":
        v = a * np.exp(1j * np.deg2rad(b))
    else:
        v = 10 ** (a / 20) * np.exp(1j * np.deg2rad(b))
    # Touchstone v1 2-port order: S11 S21 S12 S22
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = v[:, 0], v[:, 1], v[:, 2], v[:, 3]
    return f, s


def read_s2p(path: Path):
    """The file as a scikit-rf Network, checked against the strict reading.

    scikit-rf takes a falling frequency as the start of noise data and a missing option
    line as GHz and MA, so the file is first read strictly here and both readings must
    agree.
    """
    import skrf

    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise RecordError(path, "a 2-port Touchstone file must be named *.s2p")
    f, s = parse_touchstone2(path)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            net = skrf.Network(str(path))
        except Exception as e:
            raise RecordError(path, f"scikit-rf can't read it ({type(e).__name__}: {e})") from e
    if net.s.shape != s.shape:
        raise RecordError(path, f"scikit-rf read shape {net.s.shape}, the file holds {s.shape}")
    if not np.allclose(net.f, f, rtol=1e-12, atol=0):
        raise RecordError(path, "scikit-rf read other frequencies than the file holds")
    if not np.allclose(net.s, s, rtol=1e-9, atol=1e-12):
        raise RecordError(path, "scikit-rf read other S-parameters than the file holds")
    if not np.allclose(net.z0, 50.0):
        raise RecordError(path, "reference impedance is not 50 ohm")
    return net


def mu(s: np.ndarray) -> np.ndarray:
    """Edwards-Sinsky mu (stability seen from port 1's side), for S of shape (..., 2, 2)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def db(x: np.ndarray) -> np.ndarray:
    return 20 * np.log10(np.abs(x))


def figures(f: np.ndarray, s: np.ndarray, path="S-parameters", band=BAND,
            min_points=MIN_POINTS, span=SPAN, mu_from=MU_FROM) -> dict[str, float]:
    lo, hi = band
    if f[0] > lo * (1 + REL) or f[-1] < hi * (1 - REL):
        raise RecordError(path, f"grid {f[0]:.4g}..{f[-1]:.4g} Hz does not cover the band {lo:.4g}..{hi:.4g} Hz")
    if span is not None and (f[0] > span[0] * (1 + REL) or f[-1] < span[1] * (1 - REL)):
        raise RecordError(path, f"grid {f[0]:.4g}..{f[-1]:.4g} Hz does not cover {span[0]:.4g}..{span[1]:.4g} Hz for mu")
    inband = (f >= lo * (1 - REL)) & (f <= hi * (1 + REL))
    if inband.sum() < min_points:
        raise RecordError(path, f"{int(inband.sum())} points in the band, fewer than {min_points}")
    high = f >= mu_from * (1 - REL)
    if high.sum() < min_points:
        raise RecordError(path, f"{int(high.sum())} points from {mu_from:.4g} Hz, fewer than {min_points}")
    sb = s[inband]
    s21 = db(sb[:, 1, 0])
    m = mu(s)
    return {
        "s21_min_db": s21.min(),
        "flatness_db": s21.max() - s21.min(),
        "s11_max_db": db(sb[:, 0, 0]).max(),
        "s22_max_db": db(sb[:, 1, 1]).max(),
        "s12_max_db": db(sb[:, 0, 1]).max(),
        "mu_min": m.min(),
        "mu_high_min": m[high].min(),
    }


def measure(path, band=BAND, min_points=MIN_POINTS, span=SPAN, mu_from=MU_FROM) -> dict[str, float]:
    net = read_s2p(path)
    return figures(net.f, net.s, path, band, min_points, span, mu_from)


def difference(path, other) -> dict[str, float]:
    """Largest differences between two files on one frequency grid."""
    a, b = read_s2p(path), read_s2p(other)
    if a.s.shape != b.s.shape or not np.allclose(a.f, b.f, rtol=1e-12, atol=0):
        raise RecordError(other, f"its grid differs from {path}'s")
    return {"s_diff_max": float(np.abs(a.s - b.s).max()),
            "s21_diff_db_max": float(np.abs(db(a.s[:, 1, 0]) - db(b.s[:, 1, 0])).max())}


EPILOG = """\
The deck writes FILE with ngspice wrs2p, a 2-port Touchstone v1 file (# Hz S RI R 50)
with one frequency a line in the order f S11 S21 S12 S22. The band is inclusive.

  s21_min_db    lowest |S21| in the band, dB
  flatness_db   highest less lowest |S21| in the band, dB
  s11_max_db    highest |S11| in the band, dB (s22_max_db and s12_max_db likewise)
  mu_min        lowest Edwards-Sinsky factor over the whole file, which must cover --span
  mu_high_min   lowest mu from --mu-from to the file's end

With --against OTHER it prints instead s_diff_max, the largest |S - S'| over every
frequency and S-parameter of FILE and OTHER, and s21_diff_db_max, the largest difference
of |S21| in dB; both files must hold the same grid.

mu = (1 - |S11|^2) / (|S22 - conj(S11) Delta| + |S12 S21|) with Delta = S11 S22 - S12 S21,
and mu > 1 means unconditionally stable. Below 1 GHz mu tends to 1/|S22| on near-lossless
ports, which mu_high_min leaves out."""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.sparams", description=__doc__, epilog=EPILOG,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file", help="2-port Touchstone file (relative: in $SIGNOFF_DIR when set)")
    ap.add_argument("--band", nargs=2, type=float, default=BAND, metavar=("FLO", "FHI"),
                    help="band of the gain and match figures, Hz (default 4e9 8e9)")
    ap.add_argument("--min-points", type=int, default=MIN_POINTS,
                    help="fewest points in the band and from --mu-from (default 100)")
    ap.add_argument("--span", nargs=2, type=float, default=SPAN, metavar=("FLO", "FHI"),
                    help="range the file must cover, Hz (default 0.1e9 20e9)")
    ap.add_argument("--mu-from", type=float, default=MU_FROM, help="start of mu_high_min, Hz (default 1e9)")
    ap.add_argument("--against", metavar="OTHER", help="print the largest differences from this file instead")
    a = ap.parse_args(argv)
    path = resolve(a.file)
    if a.against:
        return run("meas.sparams", path, lambda: difference(path, resolve(a.against)))
    return run("meas.sparams", path,
               lambda: measure(path, tuple(a.band), a.min_points, tuple(a.span), a.mu_from))


if __name__ == "__main__":
    sys.exit(main())
