"""meas.sparams: an asymmetric resistive pi network through ngspice's .sp against its
S-parameters from the resistor values; swapped ports caught; mu of typed-in two-ports;
the grid checks."""

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, assert_refused, figures_of, run_cli
from meas import sparams
from meas.records import RecordError

Z0 = 50.0
R_SH1, R_SER, R_SH2 = 75.0, 33.0, 150.0     # as in tests/cases/pi_network.cir


def abcd_to_s(a, b, c, d, z0=Z0):
    den = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / den, 2 * (a * d - b * c) / den],
                     [2 / den, (-a + b / z0 - c * z0 + d) / den]])


def pi_reference():
    shunt = lambda r: np.array([[1, 0], [1 / r, 1]])
    series = lambda r: np.array([[1, r], [0, 1]])
    m = shunt(R_SH1) @ series(R_SER) @ shunt(R_SH2)
    return abcd_to_s(*m.ravel())


def matches(s, ref):
    """Every frequency's S equals the reference (to the file's 7 digits)."""
    return np.allclose(s, ref[None, :, :], rtol=0, atol=2e-6)


def run_deck(ngspice, tmp_path, deck_text, name="pi_network"):
    (tmp_path / f"{name}.cir").write_text(deck_text)
    p = subprocess.run([ngspice, "-b", f"{name}.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    out = tmp_path / f"{name}.s2p"
    assert p.returncode == 0 and out.exists(), p.stdout + p.stderr
    return out


def test_reference_is_asymmetric():
    ref = pi_reference()
    assert abs(ref[0, 0] - ref[1, 1]) > 0.05      # S11 -0.158 against S22 -0.060
    assert ref[1, 0] == pytest.approx(ref[0, 1])  # reciprocal


def test_pi_network_through_ngspice(ngspice, tmp_path):
    s2p = run_deck(ngspice, tmp_path, (CASES / "pi_network.cir").read_text())
    net = sparams.read_s2p(s2p)
    assert net.f[0] == pytest.approx(0.1e9) and net.f[-1] == pytest.approx(20e9) and len(net.f) == 1991
    ref = pi_reference()
    assert matches(net.s, ref)

    # the figures, through the command line as the sign-off tool runs it
    proc = run_cli("meas.sparams", s2p)
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    db = lambda x: 20 * np.log10(abs(x))
    assert fig["s21_min_db"] == pytest.approx(db(ref[1, 0]), abs=1e-4)
    assert fig["flatness_db"] == pytest.approx(0, abs=1e-4)
    assert fig["s11_max_db"] == pytest.approx(db(ref[0, 0]), abs=1e-4)
    assert fig["s22_max_db"] == pytest.approx(db(ref[1, 1]), abs=1e-4)
    assert fig["s12_max_db"] == pytest.approx(db(ref[0, 1]), abs=1e-4)
    assert fig["mu_min"] == pytest.approx(sparams.mu(ref), rel=1e-5)
    assert set(fig) == {"s21_min_db", "flatness_db", "s11_max_db", "s22_max_db", "s12_max_db", "mu_min", "mu_high_min"}


def test_swapped_ports_in_the_deck_are_caught(ngspice, tmp_path):
    deck = (CASES / "pi_network.cir").read_text()
    deck = deck.replace("portnum 1", "portnum @").replace("portnum 2", "portnum 1").replace("portnum @", "portnum 2")
    s2p = run_deck(ngspice, tmp_path, deck)
    s = sparams.read_s2p(s2p).s
    assert not matches(s, pi_reference())
    assert np.allclose(s[:, 0, 0], pi_reference()[1, 1], atol=2e-6)   # S11 is the network's S22


def test_swapped_ports_in_the_file_are_caught(ngspice, tmp_path):
    s2p = run_deck(ngspice, tmp_path, (CASES / "pi_network.cir").read_text())
    lines = s2p.read_text().splitlines()
    swapped = []
    for ln in lines:
        x = ln.split()
        if ln.startswith((" ", "0", "1", "2", "3", "4", "5", "6", "7", "8", "9")) and len(x) == 9:
            # f S11 S21 S12 S22 -> f S22 S12 S21 S11
            x = [x[0], x[7], x[8], x[5], x[6], x[3], x[4], x[1], x[2]]
            ln = " " + "  ".join(x)
        swapped.append(ln)
    bad = tmp_path / "swapped.s2p"
    bad.write_text("\n".join(swapped) + "\n")
    assert matches(sparams.read_s2p(s2p).s, pi_reference())
    assert not matches(sparams.read_s2p(bad).s, pi_reference())
    f_good = figures_of(run_cli("meas.sparams", s2p).stdout)
    f_bad = figures_of(run_cli("meas.sparams", bad).stdout)
    assert f_bad["s11_max_db"] == pytest.approx(f_good["s22_max_db"], abs=1e-4)
    assert abs(f_bad["s11_max_db"] - f_good["s11_max_db"]) > 8     # -24.5 against -16.0 dB


# ---- mu of typed-in active two-ports ----

def polar(mag, deg):
    return mag * np.exp(1j * np.deg2rad(deg))


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]])


def mu_by_hand(s11, s21, s12, s22):
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * d) + abs(s12 * s21))


def mu_without_conjugate(s11, s21, s12, s22):
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - s11 * d) + abs(s12 * s21))


@pytest.mark.parametrize("s22_mag, expected", [(0.5, 2.0), (1.25, 0.8)])
def test_mu_unilateral_is_one_over_s22(s22_mag, expected):
    """S12 = 0: mu = (1 - |S11|^2) / (|S22| |1 - |S11|^2|) = 1 / |S22|, for any S11, S21.
    A lost conjugate gives |S22| |1 - S11^2| instead, which differs for complex S11."""
    s = (polar(0.6, -70), polar(4.0, 110), 0.0, polar(s22_mag, -35))
    assert sparams.mu(two_port(*s)) == pytest.approx(expected, rel=1e-12)
    assert abs(mu_without_conjugate(*s) - expected) > 0.2 * expected


CASES_MU = {
    # name: (S11, S21, S12, S22), each an active amplifier-like two-port
    "stable": (polar(0.30, -60), polar(3.0, 100), polar(0.02, 40), polar(0.40, -30)),
    "unstable": (polar(0.80, -120), polar(5.0, 80), polar(0.15, 30), polar(0.70, -50)),
}


@pytest.mark.parametrize("name", CASES_MU)
def test_mu_typed_in(name):
    s = CASES_MU[name]
    expected = mu_by_hand(*s)
    got = sparams.mu(two_port(*s))
    assert got == pytest.approx(expected, rel=1e-12)
    assert (expected > 1) == (name == "stable")
    assert abs(mu_without_conjugate(*s) - expected) > 0.02, "case does not see a lost conjugate"


def test_mu_over_a_frequency_axis():
    s = np.array([two_port(*CASES_MU["stable"]), two_port(*CASES_MU["unstable"])])
    m = sparams.mu(s)
    assert m.shape == (2,) and m[0] > 1 > m[1]
    # figures() takes the lowest mu over the whole file
    f = np.linspace(0.1e9, 20e9, 1991)
    ss = np.repeat(s[:1], len(f), axis=0)
    ss[1500] = s[1]                          # one unstable point out of band, at 15 GHz
    fig = sparams.figures(f, ss)
    assert fig["mu_min"] == pytest.approx(mu_by_hand(*CASES_MU["unstable"]))
    assert fig["mu_high_min"] == pytest.approx(mu_by_hand(*CASES_MU["unstable"]))


@pytest.mark.parametrize("low, high", [("unstable", "stable"), ("stable", "unstable")])
def test_mu_high_starts_at_1ghz(low, high):
    """mu_high_min sees only 1 GHz up; mu_min sees the whole file; both orders."""
    f = np.linspace(0.1e9, 20e9, 1991)
    ss = np.repeat(two_port(*CASES_MU[high])[None], len(f), axis=0)
    ss[f < 1e9 - 1] = two_port(*CASES_MU[low])
    fig = sparams.figures(f, ss)
    worst = min(mu_by_hand(*CASES_MU[low]), mu_by_hand(*CASES_MU[high]))
    assert fig["mu_min"] == pytest.approx(worst)
    assert fig["mu_high_min"] == pytest.approx(mu_by_hand(*CASES_MU[high]))


# ---- grid checks ----

def grid_case(f):
    ss = np.repeat(two_port(*CASES_MU["stable"])[None], len(f), axis=0)
    return sparams.figures(f, ss)


def test_grid_must_cover_band():
    with pytest.raises(RecordError, match="does not cover"):
        grid_case(np.linspace(0.1e9, 7.9e9, 1000))


def test_grid_must_cover_span_for_mu():
    with pytest.raises(RecordError, match="for mu"):
        grid_case(np.linspace(3e9, 20e9, 1000))


def test_grid_needs_points_in_band():
    with pytest.raises(RecordError, match="fewer than 100"):
        grid_case(np.linspace(0.1e9, 20e9, 200))     # 100 MHz steps: 41 in band
    assert grid_case(np.linspace(0.1e9, 20e9, 1991))["s21_min_db"] == pytest.approx(20 * np.log10(3))


def test_band_is_inclusive():
    f = np.linspace(0.1e9, 20e9, 1991)
    s = np.repeat(two_port(*CASES_MU["stable"])[None], len(f), axis=0)
    s[f == 8e9, 1, 0] *= 0.5                     # a dip at the band's top edge only
    assert np.sum(f == 8e9) == 1
    assert sparams.figures(f, s)["flatness_db"] == pytest.approx(20 * np.log10(2))


# ---- garbled Touchstone ----

def test_garbled_touchstone_is_refused():
    proc = run_cli("meas.sparams", "tests/cases/garbled.s2p")
    assert_refused(proc, "tests/cases/garbled.s2p")
    assert "line 62" in proc.stderr


def test_garbled_touchstone_repaired_passes(tmp_path):
    """The same file with its broken line mended reads: the garble alone is what failed."""
    lines = (CASES / "garbled.s2p").read_text().splitlines()
    assert lines[61].split()[0] == "5.600000e+09"
    rest = lines[61].split()[3:]                          # the 5.7 GHz line run into it
    lines[61:62] = [lines[60].replace("5.500000e+09", "5.600000e+09"), " " + "  ".join(rest)]
    good = tmp_path / "mended.s2p"
    good.write_text("\n".join(lines) + "\n")
    proc = run_cli("meas.sparams", good, "--min-points", "40")
    assert proc.returncode == 0, proc.stderr
    assert figures_of(proc.stdout)["s11_max_db"] == pytest.approx(-16.0154, abs=1e-3)


@pytest.mark.parametrize("variant", ["no_option", "noise_data", "not_s", "z0_75", "nan", "touchstone2"])
def test_other_bad_touchstone_is_refused(tmp_path, variant):
    lines = (CASES / "garbled.s2p").read_text().splitlines()
    del lines[61]                                  # mend by dropping the broken line
    opt = next(i for i, l in enumerate(lines) if l.startswith("#"))
    first = opt + 2
    if variant == "no_option":
        del lines[opt]
    elif variant == "noise_data":
        lines.insert(first + 50, lines[first + 10])
    elif variant == "not_s":
        lines[opt] = "# Hz Y RI R 50"
    elif variant == "z0_75":
        lines[opt] = "# Hz S RI R 75"
    elif variant == "nan":
        lines[first + 40] = lines[first + 40].replace("4.477612e-01", "nan", 1)
    elif variant == "touchstone2":
        lines.insert(0, "[Version] 2.0")
    bad = tmp_path / f"{variant}.s2p"
    bad.write_text("\n".join(lines) + "\n")
    assert_refused(run_cli("meas.sparams", bad, "--min-points", "40"), bad)


def test_wrong_suffix_is_refused(tmp_path):
    bad = tmp_path / "pi.txt"
    shutil.copy(CASES / "garbled.s2p", bad)
    assert_refused(run_cli("meas.sparams", bad), bad)


# ---- two files against each other ----

def write_s2p(path, f, s):
    rows = [f"{x:.9e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in (m[0, 0], m[1, 0], m[0, 1], m[1, 1]))
            for x, m in zip(f, s)]
    path.write_text("# Hz S RI R 50\n" + "\n".join(rows) + "\n")


def test_against_gives_the_largest_difference_either_way(tmp_path):
    """A known S21 step at one frequency, read with the files in both orders."""
    f = np.linspace(0.1e9, 20e9, 1991)
    s = np.repeat(two_port(*CASES_MU["stable"])[None], len(f), axis=0)
    other = s.copy()
    other[700, 1, 0] *= 0.5
    write_s2p(tmp_path / "a.s2p", f, s)
    write_s2p(tmp_path / "b.s2p", f, other)
    for first, second in (("a.s2p", "b.s2p"), ("b.s2p", "a.s2p")):
        proc = run_cli("meas.sparams", tmp_path / first, "--against", tmp_path / second)
        assert proc.returncode == 0, proc.stderr
        figs = figures_of(proc.stdout)
        assert figs["s_diff_max"] == pytest.approx(0.5 * abs(s[700, 1, 0]), rel=1e-6)
        assert figs["s21_diff_db_max"] == pytest.approx(20 * np.log10(2), rel=1e-6)


def test_against_refuses_another_grid_or_a_missing_file(tmp_path):
    f = np.linspace(0.1e9, 20e9, 1991)
    s = np.repeat(two_port(*CASES_MU["stable"])[None], len(f), axis=0)
    write_s2p(tmp_path / "a.s2p", f, s)
    write_s2p(tmp_path / "b.s2p", f * 1.001, s)
    proc = run_cli("meas.sparams", tmp_path / "a.s2p", "--against", tmp_path / "b.s2p")
    assert_refused(proc, "b.s2p")
    assert "grid differs" in proc.stderr
    proc = run_cli("meas.sparams", tmp_path / "a.s2p", "--against", tmp_path / "none.s2p")
    assert_refused(proc, "none.s2p")
