"""Synthetic bench records of known answer, generated inside the tests (fixed seeds).

Time steps are uneven (random between STEP_MIN and STEP_MAX of a carrier cycle), as
ngspice's are, so that the measurement code's time-weighted sums are exercised.
Records are written as ngspice `wrdata` writes them with wr_singlescale and wr_vecnames:
a header of vector names, then one row a time point, 9 significant digits.
"""

from __future__ import annotations

import numpy as np

R0 = 50.0
F0 = 6e9
STEP_MIN, STEP_MAX = 1 / 60, 1 / 25     # of a carrier cycle


def time_grid(t_end: float, seed: int, f=F0) -> np.ndarray:
    rng = np.random.default_rng(seed)
    period = 1 / f
    n = int(t_end / (STEP_MIN * period)) + 10
    steps = rng.uniform(STEP_MIN * period, STEP_MAX * period, n)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def write_record(path, columns: dict[str, np.ndarray]) -> None:
    names = list(columns)
    data = np.column_stack([columns[k] for k in names])
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<18s}" for n in names) + "\n")
        for row in data:
            fh.write(" " + " ".join(f"{v: .9e}" for v in row) + "\n")


def dbm_to_emf(p_dbm):
    """EMF peak behind 50 ohm whose available power is p_dbm: P = E^2 / (8 R0)."""
    return np.sqrt(8 * R0 * 1e-3 * 10 ** (np.asarray(p_dbm) / 10))


# ---- stepped tone through a compressing amplifier ----

LEVELS_DBM = np.concatenate(([-25.0, -20.0, -16.0, -13.0], np.arange(-11.0, 5.01, 0.5)))
CYCLES = 40          # cycles a plateau
RAMP = 4             # cycles of linear ramp between plateaus


def stepped_emf(t, levels_dbm=LEVELS_DBM, cycles=CYCLES, ramp=RAMP, f=F0):
    """Envelope and EMF: plateaus of `cycles` cycles, the first `ramp` of each a ramp from
    the level before (the first from its own level)."""
    period = 1 / f
    amps = dbm_to_emf(levels_dbm)
    k = np.minimum((t // (cycles * period)).astype(int), len(amps) - 1)
    into = (t - k * cycles * period) / (ramp * period)
    prev = amps[np.maximum(k - 1, 0)]
    env = np.where(into < 1, prev + (amps[k] - prev) * np.clip(into, 0, 1), amps[k])
    return env, env * np.sin(2 * np.pi * f * t + 0.3)


def rapp(a_lin, vsat, p):
    """Rapp AM-AM: output amplitude of a small-signal amplitude a_lin."""
    return a_lin / (1 + (a_lin / vsat) ** (2 * p)) ** (1 / (2 * p))


def rapp_op1db_dbm(vsat, p):
    """Closed form: a_lin/out = 10^(1/20) at (a_lin/vsat)^(2p) = 10^(p/10) - 1."""
    a1 = vsat * (10 ** (p / 10) - 1) ** (1 / (2 * p))
    v1 = a1 * 10 ** (-1 / 20)
    return 10 * np.log10(v1 ** 2 / (2 * R0) / 1e-3)


def gain_to_av(gain_db):
    """Voltage ratio rfout/EMF for a power gain (P_out over P_available) in dB."""
    return 10 ** (gain_db / 20) / 2


# ---- Gaussian-modulated pulse ----

SIGMA = 0.2e-9


def pulse_record(gain_db=12.0, e_pk=0.0632, t_end=12e-9, tc=4e-9, delay=0.37e-9,
                 i_idle=14.6e-3, v_sup=1.2, seed=7, f=F0):
    """A Gaussian-modulated carrier (crest at tc), its copy at rfout gain_db up and delayed,
    a supply current that rises during the pulse and a 0.05 % seeded ripple."""
    t = time_grid(t_end, seed, f)
    rng = np.random.default_rng(seed + 1)
    g = lambda tt: np.exp(-0.5 * ((t - tt) / SIGMA) ** 2)
    emf = e_pk * g(tc) * np.cos(2 * np.pi * f * (t - tc))
    out = 2 * gain_to_av(gain_db) * (e_pk / 2) * g(tc + delay) * np.cos(2 * np.pi * f * (t - tc - delay))
    isup = i_idle * (1 + 0.2 * g(tc + delay) + 5e-4 * rng.standard_normal(len(t)))
    vsup = np.full_like(t, v_sup)              # the source itself, not the pin behind its feed
    return {"time": t, "emf": emf, "rfout": out, "isup": isup, "vsup": vsup}
