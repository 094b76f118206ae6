"""meas.duty: records of known answer from the duty, hold and powerdown benches, and the records
each bench must refuse."""

import numpy as np
import pytest

import synth
from conftest import assert_refused, figures_of, run_cli
from meas import duty

F0 = synth.F0
SIGMA = synth.SIGMA
V_SUP = 1.2
I_ACTIVE = 17e-3
I_STANDBY = 0.25e-3
I_POWERDOWN = 1.5e-6
I_RECHARGE = 0.35e-3      # references charging the hold capacitors after pd falls
RECHARGE_TAU = 100e-9
E_PEAK = 0.0632
GAIN_DB = 12.0
DELAY = 0.37e-9
LAG = 15e-12              # the duty-cycled copy's extra delay
LEAD, HOLD = 3.0e-9, 2.0e-9
EN_EDGE = 100e-12
RISE, FALL = 1.5e-9, 0.5e-9          # raised-cosine ramps of the supply current
WAKE_CHARGE, WAKE_SIGMA, WAKE_AT = 5e-12, 50e-12, 0.3e-9
R_FEED = 0.1
DIP, DIP_AT, DIP_SIGMA = 60e-3, 2.0e-9, 0.4e-9
COARSE = (0.2e-9, 0.5e-9)
DUTY_FIGURES = {"gain_loss_db", "standby_ma", "window_pj", "energy_50mhz_pj", "energy_10mhz_pj", "energy_1mhz_pj",
                "glitch_db", "droop_mv"}


def fine_and_coarse(t_end, fine, seed):
    """Steps of 1/60 to 1/25 of a carrier cycle inside the fine spans, 0.2 to 0.5 ns elsewhere,
    as ngspice takes them around a long standby."""
    rng = np.random.default_rng(seed)
    period = 1 / F0
    cuts = sorted({0.0, t_end, *(x for span in fine for x in span)})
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


def wake_current(t, tc, en_rise, en_fall):
    """Supply current of one en window over standby, and its charge above standby."""
    delta = I_ACTIVE - I_STANDBY
    i = delta * (ramp(t, en_rise, RISE) - ramp(t, en_fall, FALL))
    i += WAKE_CHARGE / (np.sqrt(2 * np.pi) * WAKE_SIGMA) * gauss(t, en_rise + WAKE_AT, WAKE_SIGMA)
    i += 0.2 * I_ACTIVE * gauss(t, tc + DELAY, SIGMA)
    charge = (delta * ((en_fall - en_rise) - RISE / 2 + FALL / 2) + WAKE_CHARGE
              + 0.2 * I_ACTIVE * np.sqrt(2 * np.pi) * SIGMA)
    return i, charge


def finish(rec, t, clean, seed):
    """Write isup as the clean current with a seeded 0.05 % ripple, vsup, and vcore as vsup less
    the feed's drop."""
    rng = np.random.default_rng(seed + 1)
    rec["isup"] = clean * (1 + 5e-4 * rng.standard_normal(len(t)))
    rec["vsup"] = np.full_like(t, V_SUP)
    rec["vcore"] = rec.pop("vcore", 0.0) + V_SUP - R_FEED * clean
    return rec


def duty_record(loss_db=20 * np.log10(2), standby=20e-9, lead=LEAD, hold=HOLD, glitches=(), seed=5,
                tail=8e-9, t_grid=None):
    """The duty bench: en high, falling at 2 ns, low for standby, then one window around one pulse.
    glitches are (time after the pulse's centre, amplitude) pairs added to rfout."""
    en_off = 2e-9
    en_rise = en_off + standby
    tc = en_rise + lead
    en_fall = tc + hold
    t_end = en_fall + tail
    t = synth.time_grid(t_end, seed) if t_grid is None else t_grid(t_end)
    rec = {"time": t, **pulse_columns(t, tc, loss_db), "en": level(t, True, [en_off, en_rise, en_fall])}
    for at, amp in glitches:
        rec["rfout"] += amp * gauss(t, tc + at, 0.15e-9) * np.cos(2 * np.pi * 1.5e9 * (t - tc - at))

    wake, charge = wake_current(t, tc, en_rise, en_fall)
    clean = I_STANDBY + (I_ACTIVE - I_STANDBY) * (1 - ramp(t, en_off, FALL)) + wake

    # dip after en rises, overshoot after it, and a larger dip at en's first fall that droop_mv must not see
    rec["vcore"] = (-DIP * gauss(t, en_rise + DIP_AT, DIP_SIGMA) + DIP / 2 * gauss(t, en_rise + 4.5e-9, DIP_SIGMA)
                    - 2.5 * DIP * gauss(t, en_off + 1e-9, DIP_SIGMA))
    rec = finish(rec, t, clean, seed)
    answer = {"window_pj": V_SUP * charge * 1e12, "standby_ma": I_STANDBY * 1e3,
              "droop_mv": (R_FEED * (I_ACTIVE - I_STANDBY) + DIP) * 1e3, "tc": tc}
    return rec, answer


def hold_record(loss_db=0.3, standby=1e-6, seed=9):
    """The hold bench: the duty bench's window after a microsecond of standby on coarse steps."""
    en_off = 2e-9
    en_rise = en_off + standby
    tc = en_rise + LEAD
    en_fall = tc + HOLD
    t_end = en_fall + 8e-9
    t = fine_and_coarse(t_end, [(0, en_off + 2e-9), (en_rise - 12e-9, t_end)], seed)
    rec = {"time": t, **pulse_columns(t, tc, loss_db), "en": level(t, True, [en_off, en_rise, en_fall])}
    wake, _ = wake_current(t, tc, en_rise, en_fall)
    clean = I_STANDBY + (I_ACTIVE - I_STANDBY) * (1 - ramp(t, en_off, FALL)) + wake
    return finish(rec, t, clean, seed)


def powerdown_record(loss_db=0.2, pd_rise=2e-9, pd_fall=1002e-9, wait=2e-6, en_off=1e-9, seed=13,
                     pd_falls=True):
    """The powerdown bench: en falls, pd high for a microsecond, then one window around one pulse
    wait after pd falls."""
    tc = pd_fall + wait
    en_rise, en_fall = tc - LEAD, tc + HOLD
    t_end = en_fall + 8e-9
    fine = [(0, 5e-9), (en_off - 2e-9, en_off + 2e-9), (pd_rise - 2e-9, pd_rise + 2e-9),
            (pd_fall - 5e-9, pd_fall + 5e-9), (en_rise - 12e-9, t_end)]
    t = fine_and_coarse(t_end, [(max(a, 0), b) for a, b in fine], seed)
    pd_edges = [pd_rise, pd_fall] if pd_falls else [pd_rise]
    rec = {"time": t, **pulse_columns(t, tc, loss_db), "en": level(t, True, [en_off, en_rise, en_fall]),
           "pd": level(t, False, pd_edges)}
    wake, _ = wake_current(t, tc, en_rise, en_fall)
    clean = (I_ACTIVE - (I_ACTIVE - I_STANDBY) * ramp(t, en_off, FALL)
             - (I_STANDBY - I_POWERDOWN) * ramp(t, pd_rise, FALL) + wake)
    if pd_falls:
        clean += (I_STANDBY - I_POWERDOWN) * ramp(t, pd_fall, FALL)
        clean += np.where(t > pd_fall, I_RECHARGE * np.exp(-(t - pd_fall) / RECHARGE_TAU), 0.0)
    return finish(rec, t, clean, seed)


def on_of(path):
    return path.with_name(path.stem + "_on" + path.suffix)


def write(tmp_path, name, rec, on=None):
    """Write the duty-cycled record as name and the always-on one beside it as name_on:
    by default the same run's rfout_on on the same steps, else the given record."""
    path = tmp_path / name
    rec = dict(rec)
    rfout_on = rec.pop("rfout_on")
    synth.write_record(path, rec)
    if on is None:
        on = {"time": rec["time"], "emf": rec["emf"], "rfout": rfout_on}
    synth.write_record(on_of(path), on)
    return path


def always_on_record(tc=8e-9, t_end=14e-9, seed=3):
    """The always-on run on its own steps, with its pulse centred at tc."""
    t = synth.time_grid(t_end, seed)
    cols = pulse_columns(t, tc, 0.0)
    return {"time": t, "emf": cols["emf"], "rfout": cols["rfout_on"]}


def figures(bench, path):
    proc = run_cli("meas.duty", bench, path, on_of(path))
    assert proc.returncode == 0, proc.stderr
    fig = figures_of(proc.stdout)
    print(f"{bench} {path.name}: " + ", ".join(f"{k} {v:.6g}" for k, v in fig.items()))
    return fig


def refused(bench, path, *words, named=None):
    proc = run_cli("meas.duty", bench, path, on_of(path))
    assert_refused(proc, named or path)
    for word in words:
        assert word in proc.stderr, proc.stderr
    print(f"{bench} {path.name} refused: {proc.stderr.strip()}")


# ---- duty ----

def test_duty_known_answer(tmp_path):
    rec, answer = duty_record()
    fig = figures("duty", write(tmp_path, "duty.txt", rec))
    assert set(fig) == DUTY_FIGURES
    assert fig["gain_loss_db"] == pytest.approx(6.0206, abs=0.005)
    assert fig["standby_ma"] == pytest.approx(answer["standby_ma"], rel=2e-4)
    assert fig["window_pj"] == pytest.approx(answer["window_pj"], rel=2e-4)
    standby_pw = V_SUP * I_STANDBY
    assert fig["energy_50mhz_pj"] == pytest.approx(answer["window_pj"] + standby_pw * 20e-9 * 1e12, rel=2e-4)
    assert fig["energy_10mhz_pj"] == pytest.approx(answer["window_pj"] + standby_pw * 100e-9 * 1e12, rel=2e-4)
    assert fig["energy_1mhz_pj"] == pytest.approx(answer["window_pj"] + standby_pw * 1e-6 * 1e12, rel=2e-4)
    assert fig["droop_mv"] == pytest.approx(answer["droop_mv"], abs=0.005)
    # the duty-cycled pulse's own tail, 15 ps later than the always-on one's extent
    assert fig["glitch_db"] < -50


@pytest.mark.parametrize("loss_db", [0.0, 0.3, 3.0])
def test_duty_gain_loss_other_values(tmp_path, loss_db):
    rec, _ = duty_record(loss_db=loss_db, seed=21)
    path = write(tmp_path, "d.txt", rec)
    assert duty.measure_duty(path, on_of(path))["gain_loss_db"] == pytest.approx(loss_db, abs=0.005)


@pytest.mark.parametrize("before_db, after_db", [(-22.0, -28.0), (-28.0, -22.0), (-25.0, -25.5)])
def test_duty_larger_glitch_either_side(tmp_path, before_db, after_db):
    """A wake glitch 2.2 ns before the pulse's centre and a sleep glitch 2.3 ns after it, of either
    sign; the larger sets glitch_db whichever comes first."""
    peak = 2 * synth.gain_to_av(GAIN_DB) * E_PEAK / 2 / 2
    glitches = [(-2.2e-9, peak * 10 ** (before_db / 20)), (2.3e-9, -peak * 10 ** (after_db / 20))]
    rec, _ = duty_record(glitches=glitches, seed=31)
    fig = figures("duty", write(tmp_path, "glitch.txt", rec))
    assert fig["glitch_db"] == pytest.approx(max(before_db, after_db), abs=0.01)
    assert fig["gain_loss_db"] == pytest.approx(6.0206, abs=0.005)


def test_duty_energy_is_a_time_integral(tmp_path):
    """Steps eight times denser over the wake spike must not weigh it more."""
    rec, answer = duty_record(seed=41)
    t = rec["time"]
    tr = answer["tc"] - LEAD
    near = (t > tr) & (t < tr + 0.6e-9)
    extra = np.concatenate([t[:-1][near[:-1]] + (k / 8) * np.diff(t)[near[:-1]] for k in range(1, 8)])
    t2 = np.sort(np.concatenate([t, extra]))
    rec2, _ = duty_record(seed=41, t_grid=lambda t_end: t2)
    path = write(tmp_path, "crowded.txt", rec2)
    fig = duty.measure_duty(path, on_of(path))
    assert fig["window_pj"] == pytest.approx(answer["window_pj"], rel=2e-4)


def test_duty_swapped_en_is_refused(tmp_path):
    rec, _ = duty_record()
    rec["en"] = V_SUP - rec["en"]
    refused("duty", write(tmp_path, "en_swapped.txt", rec), "en")


def test_duty_en_that_never_moves_is_refused(tmp_path):
    rec, _ = duty_record()
    rec["en"] = np.full_like(rec["en"], V_SUP)
    refused("duty", write(tmp_path, "en_high.txt", rec), "en", "never crosses")


def test_duty_short_standby_is_refused(tmp_path):
    rec, _ = duty_record(standby=15e-9)
    refused("duty", write(tmp_path, "short_standby.txt", rec), "standby")


def test_duty_pulse_outside_the_window_is_refused(tmp_path):
    rec, _ = duty_record(lead=0.5e-9)
    refused("duty", write(tmp_path, "late_en.txt", rec), "not inside the en window")


def test_duty_record_ending_before_the_window_is_refused(tmp_path):
    rec, _ = duty_record(tail=3e-9)
    refused("duty", write(tmp_path, "short_tail.txt", rec), "window's end")


def test_duty_negative_standby_current_is_refused(tmp_path):
    rec, _ = duty_record()
    rec["isup"] = -rec["isup"]
    refused("duty", write(tmp_path, "sign.txt", rec), "not positive")


def test_duty_coarse_steps_over_the_pulse_are_refused(tmp_path):
    period = 1 / F0

    def grid(t_end):
        t = synth.time_grid(t_end, 5)
        tc = 2e-9 + 20e-9 + LEAD
        around = (t > tc - 1.5e-9) & (t < tc + 1.5e-9)
        return np.sort(np.concatenate([t[~around], np.arange(tc - 1.5e-9, tc + 1.5e-9, period / 6)]))

    rec, _ = duty_record(t_grid=grid)
    refused("duty", write(tmp_path, "coarse.txt", rec), "time steps")


@pytest.mark.parametrize("bench, column", [("duty", "vcore"), ("powerdown", "pd")])
def test_missing_column_is_refused(tmp_path, bench, column):
    rec = powerdown_record() if bench == "powerdown" else duty_record()[0]
    del rec[column]
    refused(bench, write(tmp_path, f"no_{column}.txt", rec), column)


def test_always_on_record_without_rfout_is_refused(tmp_path):
    on = always_on_record()
    del on["rfout"]
    path = write(tmp_path, "no_rfout.txt", hold_record(), on=on)
    refused("hold", path, "rfout", named=on_of(path))


@pytest.mark.parametrize("bench", ["duty", "hold", "powerdown"])
def test_missing_record_is_refused(tmp_path, bench):
    refused(bench, tmp_path / "absent.txt", "no such file")


def test_missing_always_on_record_is_refused(tmp_path):
    path = write(tmp_path, "alone.txt", duty_record()[0])
    on_of(path).unlink()
    refused("duty", path, "no such file", named=on_of(path))


@pytest.mark.parametrize("bench", ["duty", "hold", "powerdown"])
def test_always_on_run_at_another_time(tmp_path, bench):
    """The always-on run's pulse at 8 ns on steps of its own, as the benches make it."""
    loss = 0.3
    rec = {"duty": lambda: duty_record(loss_db=loss)[0], "hold": lambda: hold_record(loss_db=loss),
           "powerdown": lambda: powerdown_record(loss_db=loss)}[bench]()
    fig = figures(bench, write(tmp_path, f"{bench}.txt", rec, on=always_on_record()))
    assert fig["gain_loss_db"] == pytest.approx(loss, abs=0.005)


def test_always_on_pulse_cut_by_its_record_is_refused(tmp_path):
    path = write(tmp_path, "cut.txt", duty_record()[0], on=always_on_record(tc=0.2e-9))
    refused("duty", path, "edge", named=on_of(path))


@pytest.mark.parametrize("bench", ["duty", "hold", "powerdown"])
def test_garbled_record_is_refused(tmp_path, bench):
    """Line 15 cut inside a number and run into the next line."""
    rec = powerdown_record() if bench == "powerdown" else duty_record()[0]
    path = write(tmp_path, "garbled.txt", rec)
    lines = path.read_text().splitlines(keepends=True)
    lines[14] = lines[14][:40]
    path.write_text("".join(lines))
    refused(bench, path, "line 15")


# ---- hold ----

def test_hold_known_answer(tmp_path):
    fig = figures("hold", write(tmp_path, "hold.txt", hold_record(loss_db=0.3)))
    assert set(fig) == {"gain_loss_db", "standby_ma"}
    assert fig["gain_loss_db"] == pytest.approx(0.3, abs=0.005)
    assert fig["standby_ma"] == pytest.approx(I_STANDBY * 1e3, rel=2e-4)


def test_hold_short_standby_is_refused(tmp_path):
    """The duty bench's 20 ns of standby is too short for hold."""
    rec, _ = duty_record()
    refused("hold", write(tmp_path, "duty_as_hold.txt", rec), "standby", "shorter")


# ---- powerdown ----

def test_powerdown_known_answer(tmp_path):
    fig = figures("powerdown", write(tmp_path, "powerdown.txt", powerdown_record(loss_db=0.2)))
    assert set(fig) == {"pd_ua", "standby_ma", "gain_loss_db"}
    assert fig["pd_ua"] == pytest.approx(I_POWERDOWN * 1e6, rel=2e-4)
    assert fig["standby_ma"] == pytest.approx(I_STANDBY * 1e3, rel=2e-4)
    assert fig["gain_loss_db"] == pytest.approx(0.2, abs=0.005)


def test_powerdown_short_pd_is_refused(tmp_path):
    refused("powerdown", write(tmp_path, "short_pd.txt", powerdown_record(pd_rise=502e-9)), "pd is high")


def test_powerdown_pd_that_never_falls_is_refused(tmp_path):
    refused("powerdown", write(tmp_path, "pd_stuck.txt", powerdown_record(pd_falls=False)), "pd")


def test_powerdown_en_high_at_pd_fall_is_refused(tmp_path):
    refused("powerdown", write(tmp_path, "en_late.txt", powerdown_record(en_off=1.5e-6)), "en is still high")


def test_powerdown_short_wait_is_refused(tmp_path):
    refused("powerdown", write(tmp_path, "short_wait.txt", powerdown_record(wait=1e-6)), "standby")
