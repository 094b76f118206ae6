"""ind_q12, the project's inductor model, through ngspice's .ac: its Q at 4, 6 and 8 GHz
and its DC resistance against the model's formula (architecture: Q 12 at 6 GHz, 11 to 12
across the band, DC resistance half the 6 GHz loss)."""

import subprocess

import numpy as np
import pytest

from conftest import ROOT

L = 2e-9
W0 = 2 * np.pi * 6e9


def formula(f):
    """Z of L in parallel with 24 w0 L, then w0 L / 24 in series."""
    w = 2 * np.pi * f
    zl, rp, rs = 1j * w * L, 24 * W0 * L, W0 * L / 24
    return zl * rp / (zl + rp) + rs


@pytest.fixture(scope="module")
def simulated(ngspice, tmp_path_factory):
    d = tmp_path_factory.mktemp("ind_q12")
    deck = f"""ind_q12 impedance
.include {ROOT / 'ip' / 'ind_q12.spice'}
I1 0 a dc 1 ac 1
X1 a 0 ind_q12 l={L}
.control
set num_threads=1
op
print v(a)
ac lin 3 4e9 8e9
wrdata z.txt v(a)
.endc
.end
"""
    (d / "z.cir").write_text(deck)
    p = subprocess.run([ngspice, "-b", "z.cir"], cwd=d, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    rdc = float(p.stdout.split("v(a) =")[1].split()[0])
    a = np.loadtxt(d / "z.txt")
    return rdc, a[:, 0], a[:, 1] + 1j * a[:, 2]


def test_q_is_12_at_6ghz(simulated):
    _, f, z = simulated
    q = z.imag / z.real
    assert f[1] == pytest.approx(6e9)
    assert q[1] == pytest.approx(12.0, rel=0.01)


def test_q_against_formula_across_band(simulated):
    _, f, z = simulated
    q_ref = formula(f).imag / formula(f).real
    assert np.allclose(z, formula(f), rtol=1e-4)
    assert np.allclose(z.imag / z.real, q_ref, rtol=1e-3)
    assert all(10.9 < q < 12.05 for q in z.imag / z.real)


def test_dc_resistance_is_half_the_6ghz_loss(simulated):
    rdc, f, z = simulated
    assert rdc == pytest.approx(W0 * L / 24, rel=1e-3)
    assert rdc == pytest.approx(z[1].real / 2, rel=0.01)
