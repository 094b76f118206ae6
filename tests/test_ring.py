"""meas.ring: kicks of known ringing, a growing ring and an idle ring."""

import numpy as np

import synth
from conftest import assert_refused, figures_of, run_cli

KICKS = {"d2": 1e-9, "g3": 11e-9}
END = 21e-9
VDD = 1.32
GRID_FREQ = 20e9    # steps of 0.8 to 2 ps, as in the deck


def triangle(t, at, peak=0.5e-3, half=10e-12):
    return peak * np.clip(1 - np.abs(t - at - half) / half, 0, None)


def ring(t, at, f, tau, amp):
    u = t - at - 20e-12
    return np.where(u > 0, amp * np.exp(-u / tau) * np.sin(2 * np.pi * f * u), 0.0)


def record(tmp_path, extra=None, idle=None):
    t = synth.time_grid(END, seed=7, f=GRID_FREQ)
    rec = {"time": t, "kick_d2": triangle(t, KICKS["d2"]), "kick_g3": triangle(t, KICKS["g3"])}
    waves = {
        "d2": 1.3 + ring(t, KICKS["d2"], 6.5e9, 0.2e-9, 10e-3) + ring(t, KICKS["d2"], 1e9, 0.5e-9, 1e-3),
        "g3": 0.7 + ring(t, KICKS["g3"], 6.5e9, 0.2e-9, 8e-3),
        "rfout": ring(t, KICKS["d2"], 6.5e9, 0.2e-9, 5e-3) + ring(t, KICKS["g3"], 6.5e9, 0.2e-9, 9e-3),
    }
    for name, add in (extra or {}).items():
        waves[name] = waves[name] + add(t)
    if idle is not None:
        waves["rfout"] = waves["rfout"] + idle(t)
    rec.update(waves)
    rec["isup"] = np.full_like(t, 17e-3)
    rec["vsup"] = np.full_like(t, VDD)
    path = tmp_path / "kick.txt"
    synth.write_record(path, rec)
    return path


def test_known_rings(tmp_path):
    proc = run_cli("meas.ring", record(tmp_path))
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    assert fig["decays"] == 1
    assert abs(fig["d2kick_d2_ring_ghz"] - 1.0) < 0.01
    assert abs(fig["d2kick_d2_ring_db_ns"] + 8.686 / 0.5) < 0.1
    assert abs(fig["d2kick_d2_sharpest_ghz"] - 6.5) < 0.01
    assert abs(fig["d2kick_d2_sharpest_q"] - np.pi * 6.5 * 0.2) < 0.05
    assert abs(fig["d2kick_d2_slowest_db_ns"] + 8.686 / 0.5) < 0.1
    assert abs(fig["g3kick_rfout_ring_ghz"] - 6.5) < 0.01
    assert abs(fig["g3kick_rfout_ring_db_ns"] + 8.686 / 0.2) < 0.1
    assert fig["g3kick_rfout_tail_db"] < -60


def test_growing_ring_is_an_oscillation(tmp_path):
    grow = {"g3": lambda t: ring(t, KICKS["g3"], 3e9, -10e-9, 1e-3)}
    proc = run_cli("meas.ring", record(tmp_path, extra=grow))
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    assert fig["decays"] == 0
    assert abs(fig["g3kick_g3_ring_ghz"] - 3.0) < 0.01
    assert abs(fig["g3kick_g3_ring_db_ns"] - 8.686 / 10) < 0.1
    assert fig["g3kick_g3_slowest_db_ns"] > 0
    assert "OSCILLATION" in proc.stderr


def test_idle_ring_is_an_oscillation(tmp_path):
    proc = run_cli("meas.ring", record(tmp_path, idle=lambda t: 1e-3 * np.sin(2 * np.pi * 9e9 * t)))
    assert proc.returncode == 0, proc.stderr
    assert figures_of(proc.stdout)["decays"] == 0
    assert "idle stretch" in proc.stderr


def test_record_without_kick_is_refused(tmp_path):
    t = synth.time_grid(END, seed=7, f=GRID_FREQ)
    path = tmp_path / "kick.txt"
    zero = np.zeros_like(t)
    synth.write_record(path, {"time": t, "kick_d2": zero, "kick_g3": zero, "d2": zero, "g3": zero,
                              "rfout": zero, "isup": zero + 17e-3, "vsup": zero + VDD})
    assert_refused(run_cli("meas.ring", path), "kick.txt")
