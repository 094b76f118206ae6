"""meas.duty: records of known answer from the duty-cycled bench, and the records it must refuse."""

import re

import numpy as np
import pytest

import synth
from conftest import assert_refused, figures_of, run_cli
from meas import duty

F0 = synth.F0
SIGMA = synth.SIGMA
V_SUP = 1.2
I_ACTIVE = 17e-3
I_STANDBY = (0.25e-3, 0.21e-3, 0.23e-3)   # before the duty, hold and powerdown windows
I_POWERDOWN = 1.5e-6
I_RECHARGE = 0.35e-3      # references charging the hold capacitors after pd falls
RECHARGE_TAU = 100e-9
E_PEAK = 0.0632
GAIN_DB = 12.0
DELAY = 0.37e-9
LAG = 15e-12              # the duty-cycled copy's extra delay
LEAD, HOLD = 3.0e-9, 2.0e-9
EN_EDGE = 100e-12
EN_OFF = 2e-9
RISE, FALL = 1.5e-9, 0.5e-9          # raised-cosine ramps of the supply current
WAKE_CHARGE, WAKE_SIGMA, WAKE_AT = 5e-12, 50e-12, 0.3e-9
R_FEED = 0.1
DIP, DIP_AT, DIP_SIGMA = 60e-3, 2.0e-9, 0.4e-9
COARSE = (0.2e-9, 0.5e-9)
LOSSES = (20 * np.log10(2), 0.3, 1.1)    # duty, hold, powerdown
WINDOWS = ("duty", "hold", "powerdown")
FIGURES = ["gain_loss_db", "window_pj", "energy_50mhz_pj", "energy_10mhz_pj", "energy_1mhz_pj",
           "glitch_db", "droop_mv", "duty_standby_ma", "hold_gain_loss_db", "standby_ma", "pd_ua",
           "powerdown_standby_ma", "powerdown_gain_loss_db"]
# ref, pass and join: their falls leaving always-on before EN_OFF, the hold stretch's refresh
# before its en rise and the init after pd falls, as (rise, fall) pairs
LEAVE = {"join": 0.5e-9, "pass": 1.0e-9, "ref": 1.5e-9}
REFRESH = {"ref": (-700e-9, -400e-9), "pass": (-580e-9, -420e-9), "join": (-560e-9, -440e-9)}
INIT = {"ref": (100e-9, 1800e-9), "pass": (300e-9, 1700e-9), "join": (400e-9, 1600e-9)}


def fine_and_coarse(t_end, fine, seed):
    """Steps of 1/60 to 1/25 of a carrier cycle inside the fine spans, 0.2 to 0.5 ns elsewhere,
    as ngspice takes them around a long standby."""
    rng = np.random.default_rng(seed)
    period = 1 / F0
    # merge bounds that differ only by rounding, which would leave a zero step
    cuts = np.unique(np.round([0.0, t_end, *(x for span in fine for x in span if 0 < x < t_end)], 15))
    pieces = []
    for a, b in zip(cuts[:-1], cuts[1:]):
        inside = any(lo <= a and b <= hi for lo, hi in fine)
        lo, hi = (synth.STEP_MIN * period, synth.STEP_MAX * period) if inside else COARSE
        steps = rng.uniform(lo, hi, int((b - a) / lo) + 2)
        tt = a + np.cumsum(steps)
        pieces.append(np.concatenate(([a], tt[tt < b])))
    return np.concatenate(pieces + [[t_end]])


def ramp(t, start, length):
    """Raised-cosine step from 0 at start to 1 at start + length."""
    x = np.clip((t - start) / length, 0.0, 1.0)
    return 0.5 * (1 - np.cos(np.pi * x))


def gauss(t, centre, sigma):
    return np.exp(-0.5 * ((t - centre) / sigma) ** 2)


def level(t, start_high, edges):
    """A CMOS input at 0 or V_SUP with 100 ps linear edges centred on the given times."""
    x = np.full_like(t, 1.0 if start_high else 0.0)
    for k, at in enumerate(edges):
        step = np.clip((t - at) / EN_EDGE + 0.5, 0.0, 1.0)
        x = x - step if (k % 2 == 0) == start_high else x + step
    return V_SUP * x


def pulse_columns(t, tc, loss_db):
    """The EMF, the always-on output and the duty-cycled output at loss_db below it."""
    emf = E_PEAK * gauss(t, tc, SIGMA) * np.cos(2 * np.pi * F0 * (t - tc))
    amp = 2 * synth.gain_to_av(GAIN_DB) * E_PEAK / 2
    on = amp * gauss(t, tc + DELAY, SIGMA) * np.cos(2 * np.pi * F0 * (t - tc - DELAY))
    tl = tc + DELAY + LAG
    out = amp * 10 ** (-loss_db / 20) * gauss(t, tl, SIGMA) * np.cos(2 * np.pi * F0 * (t - tl))
    return {"emf": emf, "rfout": out, "rfout_on": on}


def window_current(t, tc, en_rise, en_fall, before, after):
    """Supply current of one en window, from the standby current before it to the one after."""
    i = (I_ACTIVE - before) * ramp(t, en_rise, RISE) - (I_ACTIVE - after) * ramp(t, en_fall, FALL)
    i += WAKE_CHARGE / (np.sqrt(2 * np.pi) * WAKE_SIGMA) * gauss(t, en_rise + WAKE_AT, WAKE_SIGMA)
    i += 0.2 * I_ACTIVE * gauss(t, tc + DELAY, SIGMA)
    return i


def timeline(standby=(20e-9, 1e-6), pd_after=10e-9, pd_high=1.1e-6, wait=2e-6, leads=(LEAD,) * 3, tail=8e-9):
    """The bench's times: en falls at EN_OFF, then a window after standby[0] (duty), one after
    standby[1] (hold), pd rising pd_after the hold window's en fall and high for pd_high, and a
    window wait after pd falls (powerdown). A window's en rises leads[k] before its pulse's centre
    and falls HOLD after it."""
    rises, centres, falls = [], [], []
    start = EN_OFF
    for k, lead in enumerate(leads):
        if k == 2:
            pd_rise = falls[-1] + pd_after
            pd_fall = pd_rise + pd_high
            rises.append(pd_fall + wait)
        else:
            rises.append(start + standby[k])
        centres.append(rises[-1] + lead)
        falls.append(centres[-1] + HOLD)
        start = falls[-1]
    return {"rises": rises, "centres": centres, "falls": falls, "pd": (pd_rise, pd_fall), "end": falls[-1] + tail}


def bench_record(losses=LOSSES, currents=I_STANDBY, glitches=(), pd_falls=True, regrid=None, seed=5,
                 refresh=REFRESH, init=INIT, leave=LEAVE, **times):
    """The bench's duty-cycled record of the given timeline, with each window's output losses[k]
    below the always-on one and the standby currents before the three windows. glitches are (time
    after the duty pulse's centre, amplitude) pairs added to rfout. Returns the record and the
    figures it must give."""
    when = timeline(**times)
    rises, centres, falls, t_end = when["rises"], when["centres"], when["falls"], when["end"]
    pd_rise, pd_fall = when["pd"]
    fine = [(0, falls[0] + 12e-9), (rises[1] - 12e-9, falls[1] + 12e-9), (pd_rise - 2e-9, pd_rise + 2e-9),
            (pd_fall - 5e-9, pd_fall + 5e-9), (rises[2] - 12e-9, t_end)]
    t = fine_and_coarse(t_end, fine, seed)
    if regrid:
        t = regrid(t)

    # one pulse a window
    rec = {"time": t, "emf": 0.0, "rfout": 0.0}
    for tc, loss in zip(centres, losses):
        cols = pulse_columns(t, tc, loss)
        rec["emf"] = rec["emf"] + cols["emf"]
        rec["rfout"] = rec["rfout"] + cols["rfout"]
    for at, amp in glitches:
        tg = centres[0] + at
        rec["rfout"] += amp * gauss(t, tg, 0.15e-9) * np.cos(2 * np.pi * 1.5e9 * (t - tg))
    rec["en"] = level(t, True, [EN_OFF] + [x for pair in zip(rises, falls) for x in pair])
    rec["pd"] = level(t, False, [pd_rise, pd_fall] if pd_falls else [pd_rise])
    for name in ("ref", "pass", "join"):
        edges = [leave[name], rises[1] + refresh[name][0], rises[1] + refresh[name][1],
                 pd_fall + init[name][0], pd_fall + init[name][1]]
        rec[name] = level(t, True, edges)

    # supply current through the windows and power-down
    after = list(currents[1:]) + [currents[-1]]
    clean = currents[0] + (I_ACTIVE - currents[0]) * (1 - ramp(t, EN_OFF, FALL))
    for k in range(3):
        clean = clean + window_current(t, centres[k], rises[k], falls[k], currents[k], after[k])
    clean -= (currents[2] - I_POWERDOWN) * ramp(t, pd_rise, FALL)
    if pd_falls:
        clean += (currents[2] - I_POWERDOWN) * ramp(t, pd_fall, FALL)
        clean += I_RECHARGE * ramp(t, pd_fall, FALL) * np.exp(-np.clip(t - pd_fall, 0, None) / RECHARGE_TAU)

    # dip after en rises, overshoot after it, and a larger dip at en's first fall that droop_mv must not see
    rise = rises[0]
    dips = (-DIP * gauss(t, rise + DIP_AT, DIP_SIGMA) + DIP / 2 * gauss(t, rise + 4.5e-9, DIP_SIGMA)
            - 2.5 * DIP * gauss(t, EN_OFF + 1e-9, DIP_SIGMA))
    rng = np.random.default_rng(seed + 1)
    rec["isup"] = clean * (1 + 5e-4 * rng.standard_normal(len(t)))
    rec["vsup"] = np.full_like(t, V_SUP)
    rec["vcore"] = V_SUP - R_FEED * clean + dips

    # work out the duty window's charge above standby, to 5 ns after en falls
    end = falls[0] + duty.TAIL
    charge = ((I_ACTIVE - currents[0]) * (end - rise - RISE / 2) - (I_ACTIVE - currents[1]) * (duty.TAIL - FALL / 2)
              + WAKE_CHARGE + 0.2 * I_ACTIVE * np.sqrt(2 * np.pi) * SIGMA)
    window = V_SUP * charge
    standby_power = V_SUP * currents[0]
    answer = {"gain_loss_db": losses[0], "duty_standby_ma": currents[0] * 1e3, "window_pj": window * 1e12}
    for name, period in (("50mhz", 20e-9), ("10mhz", 100e-9), ("1mhz", 1e-6)):
        answer[f"energy_{name}_pj"] = (window + standby_power * period) * 1e12
    answer["droop_mv"] = (R_FEED * (I_ACTIVE - currents[0]) + DIP) * 1e3
    answer.update(hold_gain_loss_db=losses[1], standby_ma=currents[1] * 1e3, pd_ua=I_POWERDOWN * 1e6,
                  powerdown_standby_ma=currents[2] * 1e3, powerdown_gain_loss_db=losses[2])
    return rec, answer


def always_on_record(tc=8e-9, t_end=14e-9, seed=3):
    """The always-on run on its own steps, with its pulse centred at tc."""
    t = synth.time_grid(t_end, seed)
    cols = pulse_columns(t, tc, 0.0)
    return {"time": t, "emf": cols["emf"], "rfout": cols["rfout_on"]}


def on_of(path):
    return path.with_name(path.stem + "_on" + path.suffix)


def write(tmp_path, name, rec, on=None):
    """Write the duty-cycled record as name and the always-on one beside it as name_on."""
    path = tmp_path / name
    synth.write_record(path, rec)
    synth.write_record(on_of(path), always_on_record() if on is None else on)
    return path


def figures(path):
    proc = run_cli("meas.duty", path, on_of(path))
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    print(f"{path.name}: " + ", ".join(f"{k} {v:.6g}" for k, v in fig.items()))
    return fig


def refused(path, *words, named=None):
    proc = run_cli("meas.duty", path, on_of(path))
    assert_refused(proc, named or path)
    for word in words:
        assert word in proc.stderr, proc.stderr
    print(f"{path.name} refused: {proc.stderr.strip()}")
    return proc.stderr


def coarse_over(k):
    """A regrid with steps of a sixth of a carrier cycle over window k's pulse."""
    tc = timeline()["centres"][k]

    def regrid(t):
        around = (t > tc - 1.5e-9) & (t < tc + 1.5e-9)
        return np.sort(np.concatenate([t[~around], np.arange(tc - 1.5e-9, tc + 1.5e-9, 1 / F0 / 6)]))
    return regrid


# ---- known answers ----

def test_known_answer(tmp_path):
    rec, answer = bench_record()
    fig = figures(write(tmp_path, "duty.txt", rec))
    assert list(fig) == FIGURES
    for name, value in answer.items():
        if name.endswith("gain_loss_db"):
            assert fig[name] == pytest.approx(value, abs=0.005), name
        elif name == "droop_mv":
            assert fig[name] == pytest.approx(value, abs=0.005), name
        else:
            assert fig[name] == pytest.approx(value, rel=2e-4), name
    # the duty-cycled pulse's own tail, 15 ps later than the always-on one's extent
    assert fig["glitch_db"] < -50


@pytest.mark.parametrize("losses", [(0.0, 0.3, 3.0), (3.0, 0.0, 0.3), (0.3, 3.0, 0.0)])
def test_each_window_gives_its_own_gain_loss(tmp_path, losses):
    rec, _ = bench_record(losses=losses, seed=21)
    fig = duty.measure(write(tmp_path, "d.txt", rec), on_of(tmp_path / "d.txt"))
    found = (fig["gain_loss_db"], fig["hold_gain_loss_db"], fig["powerdown_gain_loss_db"])
    assert found == pytest.approx(losses, abs=0.005)


def test_each_stretch_gives_its_own_standby(tmp_path):
    """Twice the hold stretch's standby current moves standby_ma alone."""
    currents = (I_STANDBY[0], 2 * I_STANDBY[1], I_STANDBY[2])
    rec, answer = bench_record(currents=currents, seed=23)
    path = write(tmp_path, "doubled.txt", rec)
    fig = duty.measure(path, on_of(path))
    assert fig["standby_ma"] == pytest.approx(2 * I_STANDBY[1] * 1e3, rel=2e-4)
    assert fig["duty_standby_ma"] == pytest.approx(I_STANDBY[0] * 1e3, rel=2e-4)
    assert fig["powerdown_standby_ma"] == pytest.approx(I_STANDBY[2] * 1e3, rel=2e-4)
    assert fig["window_pj"] == pytest.approx(answer["window_pj"], rel=2e-4)


@pytest.mark.parametrize("before_db, after_db", [(-22.0, -28.0), (-28.0, -22.0), (-25.0, -25.5)])
def test_larger_glitch_either_side(tmp_path, before_db, after_db):
    """A wake glitch 2.2 ns before the duty pulse's centre and a sleep glitch 2.3 ns after it, of
    either sign; the larger sets glitch_db whichever comes first."""
    peak = 2 * synth.gain_to_av(GAIN_DB) * E_PEAK / 2 / 2
    glitches = [(-2.2e-9, peak * 10 ** (before_db / 20)), (2.3e-9, -peak * 10 ** (after_db / 20))]
    rec, _ = bench_record(glitches=glitches, seed=31)
    fig = figures(write(tmp_path, "glitch.txt", rec))
    assert fig["glitch_db"] == pytest.approx(max(before_db, after_db), abs=0.01)
    assert fig["gain_loss_db"] == pytest.approx(LOSSES[0], abs=0.005)


def test_energy_is_a_time_integral(tmp_path):
    """Steps eight times denser over the wake spike must not weigh it more."""
    tr = timeline()["rises"][0]

    def crowd(t):
        near = (t[:-1] > tr) & (t[:-1] < tr + 0.6e-9)
        extra = np.concatenate([t[:-1][near] + (k / 8) * np.diff(t)[near] for k in range(1, 8)])
        return np.sort(np.concatenate([t, extra]))

    rec, answer = bench_record(seed=41, regrid=crowd)
    path = write(tmp_path, "crowded.txt", rec)
    assert duty.measure(path, on_of(path))["window_pj"] == pytest.approx(answer["window_pj"], rel=2e-4)


def test_always_on_run_on_the_same_steps(tmp_path):
    """An always-on record on the duty-cycled record's own steps and time gives the same."""
    rec, answer = bench_record(seed=43)
    t = rec["time"][rec["time"] < 40e-9]
    cols = pulse_columns(t, timeline()["centres"][0], 0.0)
    path = write(tmp_path, "same_steps.txt", rec, on={"time": t, "emf": cols["emf"], "rfout": cols["rfout_on"]})
    fig = duty.measure(path, on_of(path))
    assert fig["gain_loss_db"] == pytest.approx(answer["gain_loss_db"], abs=0.005)
    assert fig["powerdown_gain_loss_db"] == pytest.approx(answer["powerdown_gain_loss_db"], abs=0.005)


# ---- edges and order ----

def test_swapped_en_is_refused(tmp_path):
    rec, _ = bench_record()
    rec["en"] = V_SUP - rec["en"]
    refused(write(tmp_path, "en_swapped.txt", rec), "en")


def test_en_that_never_moves_is_refused(tmp_path):
    rec, _ = bench_record()
    rec["en"] = np.full_like(rec["en"], V_SUP)
    refused(write(tmp_path, "en_high.txt", rec), "en", "never crosses")


def test_two_windows_are_refused(tmp_path):
    """A record of the old duty bench alone: one window, and pd low throughout."""
    rec, _ = bench_record()
    keep = rec["time"] < timeline()["falls"][0] + 8e-9
    rec = {name: x[keep] for name, x in rec.items()}
    rec["pd"] = np.zeros_like(rec["pd"])
    refused(write(tmp_path, "one_window.txt", rec), "en starts high and falls, rises, falls;")


def test_short_duty_standby_is_refused(tmp_path):
    rec, _ = bench_record(standby=(15e-9, 1e-6))
    refused(write(tmp_path, "short_standby.txt", rec), "duty window", "standby", "shorter")


def test_short_hold_standby_is_refused(tmp_path):
    refresh = {"ref": (-450e-9, -150e-9), "pass": (-330e-9, -170e-9), "join": (-310e-9, -190e-9)}
    rec, _ = bench_record(standby=(20e-9, 0.5e-6), refresh=refresh)
    refused(write(tmp_path, "short_hold.txt", rec), "hold window", "standby", "shorter", "1e-06 s")


def test_hold_window_too_close_is_refused(tmp_path):
    """A hold window 6 ns after the duty window cuts the duty stretch before its energy's end."""
    rec, _ = bench_record(standby=(20e-9, 6e-9))
    refused(write(tmp_path, "close.txt", rec), "duty window", "window's end")


@pytest.mark.parametrize("k", [0, 1, 2])
def test_pulse_outside_its_window_is_refused(tmp_path, k):
    leads = [LEAD] * 3
    leads[k] = 0.5e-9
    rec, _ = bench_record(leads=tuple(leads))
    refused(write(tmp_path, f"late_en_{k}.txt", rec), f"{WINDOWS[k]} window", "not inside the en window")


def test_negative_standby_current_is_refused(tmp_path):
    rec, _ = bench_record()
    rec["isup"] = -rec["isup"]
    refused(write(tmp_path, "sign.txt", rec), "not positive")


@pytest.mark.parametrize("k", [0, 1, 2])
def test_coarse_steps_over_a_pulse_are_refused(tmp_path, k):
    rec, _ = bench_record(regrid=coarse_over(k))
    path = write(tmp_path, f"coarse_{k}.txt", rec)
    message = refused(path, f"{WINDOWS[k]} window", "time steps")

    # name the span of this window's pulse
    ta, tb = map(float, re.search(r"in the pulse \(([-+.e\d]+)\.\.([-+.e\d]+) s\)", message).groups())
    assert ta < timeline()["centres"][k] < tb


# ---- ref, pass and join ----

def test_pass_too_soon_after_ref_is_refused(tmp_path):
    refresh = dict(REFRESH, ref=(-600e-9, -400e-9))
    refused(write(tmp_path, "pass_soon.txt", bench_record(refresh=refresh)[0]), "refresh", "pass rises", "after ref")


def test_ref_falling_with_pass_is_refused(tmp_path):
    init = dict(INIT, ref=(100e-9, 1700.5e-9))
    refused(write(tmp_path, "ref_with_pass.txt", bench_record(init=init)[0]), "init", "ref falls", "half a cycle")


def test_join_outside_pass_is_refused(tmp_path):
    refresh = dict(REFRESH, join=(-590e-9, -440e-9))
    refused(write(tmp_path, "join_early.txt", bench_record(refresh=refresh)[0]), "refresh", "join", "not inside pass")


def test_leaving_always_on_out_of_order_is_refused(tmp_path):
    leave = dict(LEAVE, ref=0.2e-9)
    refused(write(tmp_path, "leave.txt", bench_record(leave=leave)[0]), "leaving always-on")


def test_refresh_in_the_standby_window_is_refused(tmp_path):
    """A refresh that ends 5 ns before en rises leaves standby_ma no standby state to read."""
    refresh = {"ref": (-300e-9, -5e-9), "pass": (-180e-9, -25e-9), "join": (-160e-9, -30e-9)}
    refused(write(tmp_path, "late_refresh.txt", bench_record(refresh=refresh)[0]), "hold window", "refresh",
            "standby window")


def test_init_before_pd_falls_is_refused(tmp_path):
    init = {"ref": (-50e-9, 1800e-9), "pass": (300e-9, 1700e-9), "join": (400e-9, 1600e-9)}
    refused(write(tmp_path, "early_init.txt", bench_record(init=init)[0]), "powerdown window", "init")


# ---- power-down ----

def test_short_pd_is_refused(tmp_path):
    refused(write(tmp_path, "short_pd.txt", bench_record(pd_high=0.5e-6)[0]), "powerdown window", "pd is high")


def test_pd_that_never_falls_is_refused(tmp_path):
    refused(write(tmp_path, "pd_stuck.txt", bench_record(pd_falls=False)[0]), "pd")


def test_pd_rising_in_the_hold_window_is_refused(tmp_path):
    refused(write(tmp_path, "pd_early.txt", bench_record(pd_after=-1e-9)[0]), "en is still high")


def test_short_wait_after_pd_is_refused(tmp_path):
    init = {"ref": (100e-9, 800e-9), "pass": (300e-9, 700e-9), "join": (400e-9, 600e-9)}
    rec, _ = bench_record(wait=1e-6, init=init)
    refused(write(tmp_path, "short_wait.txt", rec), "powerdown window", "standby", "2e-06 s")


# ---- missing and garbled input ----

@pytest.mark.parametrize("column", ["emf", "rfout", "en", "pd", "ref", "pass", "join", "isup", "vsup", "vcore"])
def test_missing_column_is_refused(tmp_path, column):
    rec, _ = bench_record()
    del rec[column]
    refused(write(tmp_path, f"no_{column}.txt", rec), column)


def test_always_on_record_without_rfout_is_refused(tmp_path):
    on = always_on_record()
    del on["rfout"]
    path = write(tmp_path, "no_rfout.txt", bench_record()[0], on=on)
    refused(path, "rfout", named=on_of(path))


def test_missing_record_is_refused(tmp_path):
    refused(tmp_path / "absent.txt", "no such file")


def test_missing_always_on_record_is_refused(tmp_path):
    path = write(tmp_path, "alone.txt", bench_record()[0])
    on_of(path).unlink()
    refused(path, "no such file", named=on_of(path))


def test_always_on_pulse_cut_by_its_record_is_refused(tmp_path):
    path = write(tmp_path, "cut.txt", bench_record()[0], on=always_on_record(tc=0.2e-9))
    refused(path, "edge", named=on_of(path))


def test_garbled_record_is_refused(tmp_path):
    """Line 15 cut inside a number and run into the next line."""
    path = write(tmp_path, "garbled.txt", bench_record()[0])
    lines = path.read_text().splitlines(keepends=True)
    lines[14] = lines[14][:40]
    path.write_text("".join(lines))
    refused(path, "line 15")
