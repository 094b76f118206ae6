"""meas.pulse: a Gaussian-modulated pulse of known gain and idle power, and records that an
oscillating circuit would write, which must be refused (DR7)."""

import numpy as np
import pytest

import synth
from conftest import assert_refused, figures_of, run_cli
from meas import pulse

F0 = synth.F0


def write(tmp_path, name, rec):
    path = tmp_path / name
    synth.write_record(path, rec)
    return path


def idle_mask(t, which, rec_tc=4e-9):
    """Rough idle windows of synth.pulse_record (crest at 4 ns, |emf| > 1e-3 for +-0.74 ns)."""
    if which == "before":
        return (t > 0.6e-9) & (t < rec_tc - 1.0e-9)
    return t > rec_tc + 0.37e-9 + 3.2e-9


def test_known_pulse_gain_and_power(tmp_path):
    rec = synth.pulse_record(gain_db=12.0, e_pk=0.0632)
    proc = run_cli("meas.pulse", write(tmp_path, "pulse.txt", rec))
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    assert set(fig) == {"gain_db", "power_mw", "peak_out_v"}
    assert fig["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert fig["power_mw"] == pytest.approx(1.2 * 14.6, rel=0.01)         # 17.52 mW
    v_pk = 0.0632 / 2 * 10 ** (12 / 20)
    assert fig["peak_out_v"] == pytest.approx(v_pk, rel=0.001)
    # the factors of two it must not make: EMF for available voltage (6 dB)
    assert abs(fig["gain_db"] - (12.0 - 6.02)) > 5


@pytest.mark.parametrize("gain_db", [-3.0, 9.0, 15.5])
def test_pulse_gain_other_values(tmp_path, gain_db):
    fig = pulse.measure(write(tmp_path, "p.txt", synth.pulse_record(gain_db=gain_db, seed=11)))
    assert fig["gain_db"] == pytest.approx(gain_db, abs=0.01)


def test_idle_power_is_a_time_mean(tmp_path):
    """Steps crowded where the current is high must not weigh it more: a square ripple of
    +-0.5 % whose high half has 8x the samples still averages to the DC value."""
    rec = synth.pulse_record()
    t = rec["time"]
    t_fine = np.sort(np.concatenate([t, *[t[:-1] + (k / 8) * np.diff(t) for k in range(1, 8)]]))
    keep = (np.floor(t_fine / 0.25e-9) % 2 == 0) | np.isin(t_fine, t)   # fine steps in "high" halves
    t2 = t_fine[keep]
    new = {k: np.interp(t2, t, v) for k, v in rec.items() if k != "time"}
    high = np.floor(t2 / 0.25e-9) % 2 == 0
    new["isup"] = 14.6e-3 * (1 + np.where(high, 0.005, -0.005))
    new = {"time": t2, **new}
    fig = pulse.measure(write(tmp_path, "crowded.txt", new))
    assert fig["power_mw"] == pytest.approx(17.52, rel=0.002)


@pytest.mark.parametrize("where", ["before", "after"])
def test_12ghz_tone_in_idle_window_is_refused(tmp_path, where):
    rec = synth.pulse_record()
    t = rec["time"]
    v_pk = np.max(np.abs(rec["rfout"]))
    m = idle_mask(t, where)
    rec["rfout"] = rec["rfout"] + np.where(m, 0.03 * v_pk * np.sin(2 * np.pi * 12e9 * t), 0)   # 2.1 % RMS
    path = write(tmp_path, f"osc_{where}.txt", rec)
    proc = run_cli("meas.pulse", path)
    assert_refused(proc, path)
    assert "oscillation" in proc.stderr and where in proc.stderr


def test_small_12ghz_tone_passes(tmp_path):
    """The limit is 1 % RMS, not zero: a 0.5 % tone (0.35 % RMS) is let through."""
    rec = synth.pulse_record()
    t = rec["time"]
    v_pk = np.max(np.abs(rec["rfout"]))
    rec["rfout"] = rec["rfout"] + np.where(idle_mask(t, "before"), 0.005 * v_pk * np.sin(2 * np.pi * 12e9 * t), 0)
    assert pulse.measure(write(tmp_path, "small.txt", rec))["gain_db"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("where", ["before", "after"])
def test_supply_ripple_is_refused(tmp_path, where):
    rec = synth.pulse_record()
    t = rec["time"]
    m = idle_mask(t, where)
    rec["isup"] = rec["isup"] * (1 + np.where(m, 0.03 * np.sin(2 * np.pi * 0.9e9 * t), 0))     # 2.1 % RMS
    path = write(tmp_path, f"ripple_{where}.txt", rec)
    proc = run_cli("meas.pulse", path)
    assert_refused(proc, path)
    assert "ripple" in proc.stderr


def test_negative_supply_current_is_refused(tmp_path):
    rec = synth.pulse_record()
    rec["isup"] = -rec["isup"]            # i(vdd) written as it is: the current into the source
    path = write(tmp_path, "sign.txt", rec)
    assert_refused(run_cli("meas.pulse", path), path)


def test_pulse_at_record_end_is_refused(tmp_path):
    rec = synth.pulse_record(t_end=5.5e-9)      # no idle window after the pulse
    path = write(tmp_path, "short.txt", rec)
    proc = run_cli("meas.pulse", path)
    assert_refused(proc, path)
    assert "after" in proc.stderr


def test_missing_column_is_refused(tmp_path):
    rec = synth.pulse_record()
    del rec["vsup"]
    path = write(tmp_path, "novsup.txt", rec)
    proc = run_cli("meas.pulse", path)
    assert_refused(proc, path)
    assert "vsup" in proc.stderr


def test_garbled_record_is_refused():
    proc = run_cli("meas.pulse", "tests/cases/garbled_record.txt")
    assert_refused(proc, "tests/cases/garbled_record.txt")
