"""Gain loss, standby current and pulse energy of the duty-cycled bench."""

from __future__ import annotations

import argparse
import sys

import numpy as np

from meas import waves
from meas.records import RecordError, read_columns, resolve, run

FREQ = 6e9
EDGE = 1e-3              # pulse = where |x| reaches EDGE of its peak
MIN_PER_CYCLE = 8        # time steps a carrier cycle, at least, where the pulse reaches STEPPED
STEPPED = 1e-2           # of its peak
STANDBY_WINDOW = 10e-9   # standby current over this time before en rises
TAIL = 5e-9              # the window's energy runs this long past en falling
PD_WINDOW = 100e-9       # power-down current over this time before pd falls
PD_HIGH = 1e-6           # pd high this long, at least, before it falls
PERIODS = {"50mhz": 20e-9, "10mhz": 100e-9, "1mhz": 1e-6}

# Allow 1 % on every asked duration. en and pd reach their pins through 1 kohm, where a
# rise and a fall cross half supply at slightly different delays, so an exact bench time
# can measure a hair short.
SLACK = 0.01

COLUMNS = ("time", "emf", "rfout", "en", "pd", "ref", "pass", "join", "isup", "vsup", "vcore")
ON_COLUMNS = ("time", "emf", "rfout")
STANDBY = {"duty": 20e-9, "hold": 1e-6, "powerdown": 2e-6}
AFTER = 8e-9             # a stretch runs this long past its window's en fall
HALF_CYCLE = 1 / (2 * 499.2e6)
PASS_AFTER_REF = 100e-9  # the references settle this long before the passes close


def crossings(t, x, vsup):
    """Whether x starts above half of vsup, and the times and senses of its crossings."""
    d = x - 0.5 * vsup
    high = d > 0
    k = np.flatnonzero(high[1:] != high[:-1])
    times = t[k] + (t[k + 1] - t[k]) * d[k] / (d[k] - d[k + 1])
    return bool(high[0]), times, high[k + 1]


def edges(path, name, t, x, vsup, patterns):
    """The crossing times of x, which must start and move as one of patterns, given as
    (starts high, senses) with True for a rise."""
    starts_high, times, rising = crossings(t, x, vsup)
    for start, senses in patterns:
        if starts_high == start and list(rising) == list(senses):
            return list(times)
    words = lambda start, senses: (f"starts {'high' if start else 'low'} and "
                                   + (", ".join("rises" if s else "falls" for s in senses) or "never crosses"))
    found = words(starts_high, rising) if len(rising) <= 8 else f"crosses {len(rising)} times"
    need = " or ".join(words(*p) for p in patterns)
    raise RecordError(path, f"{name} {found}; the bench's {name} {need} (edges at half of vsup)")


def crest(path, name, t, x):
    """Time and value of the refined peak of |x|, which must not be zero."""
    at, peak = waves.peak_abs(t, x)
    if peak <= 0:
        raise RecordError(path, f"{name} is zero throughout: no pulse")
    return at, peak


def extent(path, name, t, x, level=EDGE):
    """First and last sample index where |x| reaches level of its refined peak."""
    _, peak = crest(path, name, t, x)
    on = np.flatnonzero(np.abs(x) >= level * peak)
    return int(on[0]), int(on[-1])


def shift(path, c, on_path, on):
    """How much later the duty-cycled run's pulse is centred than the always-on run's."""
    return crest(path, "emf", c["time"], c["emf"])[0] - crest(on_path, "emf", on["time"], on["emf"])[0]


def check_steps(path, t, ta, tb, f):
    period = 1.0 / f
    if waves.max_step(t, ta, tb) > period / MIN_PER_CYCLE:
        raise RecordError(path, f"time steps over {period / MIN_PER_CYCLE:.3g} s in the pulse "
                                f"({ta:.4g}..{tb:.4g} s): set the transient's maximum step")


def pulse(path, c, on_path, on, f, en_rise, en_fall):
    """Gain loss, the duty-cycled peak and the output's extent of the pulse in the en window.

    The always-on record is the same circuit's own run with its pulse at another time, so
    its output's extent moves onto the duty-cycled record by the distance between the two
    EMF centres."""
    t, t_on = c["time"], on["time"]
    e0, e1 = extent(path, "emf", t, c["emf"])
    if not en_rise <= t[e0] < t[e1] <= en_fall:
        raise RecordError(path, f"the pulse on emf ({t[e0]:.4g}..{t[e1]:.4g} s) is not inside the "
                                f"en window ({en_rise:.4g}..{en_fall:.4g} s)")

    # place the always-on output's extent on the duty-cycled record
    moved = shift(path, c, on_path, on)
    o0, o1 = extent(on_path, "rfout", t_on, on["rfout"])
    ta, tb = t_on[o0] + moved, t_on[o1] + moved
    if not en_rise <= ta < tb <= en_fall:
        raise RecordError(on_path, f"the always-on output's pulse, placed on the duty-cycled record "
                                   f"({ta:.4g}..{tb:.4g} s), is not inside the en window "
                                   f"({en_rise:.4g}..{en_fall:.4g} s)")
    if o0 == 0 or o1 == len(t_on) - 1:
        raise RecordError(on_path, "the always-on output's pulse runs to the record's edge")

    # check the time steps over the pulse's top 40 dB in both records
    # ngspice's own step control lengthens the steps in the far tails, where they move no figure.
    s0, s1 = extent(path, "emf", t, c["emf"], STEPPED)
    n0, n1 = extent(on_path, "rfout", t_on, on["rfout"], STEPPED)
    check_steps(path, t, min(t[s0], t_on[n0] + moved), max(t[s1], t_on[n1] + moved), f)
    check_steps(on_path, t_on, t_on[n0], t_on[n1], f)

    d0, d1 = int(np.searchsorted(t, ta)), int(np.searchsorted(t, tb, side="right")) - 1
    _, on_peak = waves.peak_abs(t_on, on["rfout"], o0, o1 + 1)
    _, peak = waves.peak_abs(t, c["rfout"], d0, d1 + 1)
    if peak <= 0:
        raise RecordError(path, "rfout is zero over the pulse: the duty-cycled run gives no output")
    return 20 * np.log10(on_peak / peak), peak, (d0, d1)


def standby(path, c, en_rise, low_from, asked):
    """Mean supply current and power over the standby window before en rises."""
    t, isup, vsup = c["time"], c["isup"], c["vsup"]
    if en_rise - low_from < (1 - SLACK) * asked:
        raise RecordError(path, f"standby of {en_rise - low_from:.4g} s before en rises is shorter than "
                                f"the bench's {asked:.4g} s")
    ta = en_rise - STANDBY_WINDOW
    if ta < low_from:
        raise RecordError(path, f"en is not low throughout the standby window ({ta:.4g}..{en_rise:.4g} s): "
                                f"standby starts at {low_from:.4g} s")
    current = waves.mean(t, isup, ta, en_rise)
    if current <= 0:
        raise RecordError(path, f"standby current {current:.4g} A is not positive: isup must be the current drawn")
    return current, waves.mean(t, vsup * isup, ta, en_rise)


def glitch(path, t, out, peak, span):
    """Largest refined |rfout| outside the output's extent, in dB of the pulse's peak."""
    o0, o1 = span
    sides = [(lo, hi) for lo, hi in ((0, o0), (o1 + 1, len(t))) if hi > lo]
    if not sides:
        raise RecordError(path, "the pulse fills the record: no rfout outside it")
    largest = max(waves.peak_abs(t, out, lo, hi)[1] for lo, hi in sides)
    if largest <= 0:
        raise RecordError(path, "rfout is exactly zero outside the pulse: no glitch to measure")
    return 20 * np.log10(largest / peak)


def stretches(path, c):
    """The record cut into its duty, hold and powerdown stretches, as (columns, en window)
    pairs with the window's (en's fall before it, rise, fall), and pd's rise and fall."""
    t, vsup = c["time"], c["vsup"]
    en = edges(path, "en", t, c["en"], vsup, [(True, (False, True, False, True, False, True, False))])
    pd = edges(path, "pd", t, c["pd"], vsup, [(False, (True, False))])
    windows = [tuple(en[k:k + 3]) for k in range(0, len(en) - 1, 2)]

    # end each stretch AFTER past its en fall, or halfway to the next rise when that is sooner
    cuts = [t[0]]
    for (_, _, fall), (_, rise, _) in zip(windows[:-1], windows[1:]):
        cuts.append(min(fall + AFTER, 0.5 * (fall + rise)))
    cuts.append(t[-1])

    parts = []
    for ta, tb in zip(cuts[:-1], cuts[1:]):
        i, j = int(np.searchsorted(t, ta)), int(np.searchsorted(t, tb, side="right"))
        parts.append({name: x[i:j] for name, x in c.items()})
    return list(zip(parts, windows)), tuple(pd)


def sequences(path, c):
    """The spans of ref for the hold stretch's refresh and for the init after power-down, with
    ref, pass and join checked against the sequencer's order."""
    t, vsup = c["time"], c["vsup"]
    pins = {name: edges(path, name, t, c[name], vsup, [(True, (False, True, False, True, False))])
            for name in ("ref", "pass", "join")}
    ref, passes, join = pins["ref"], pins["pass"], pins["join"]

    # leave always-on from the inside out
    if not join[0] <= passes[0] <= ref[0]:
        raise RecordError(path, "leaving always-on, join, pass and ref must fall in that order")

    # check each refresh: pass inside ref, join inside pass
    for k, name in ((1, "refresh"), (3, "init")):
        if passes[k] - ref[k] < (1 - SLACK) * PASS_AFTER_REF:
            raise RecordError(path, f"{name}: pass rises {passes[k] - ref[k]:.4g} s after ref, "
                                    f"under {PASS_AFTER_REF:.3g} s")
        if ref[k + 1] - passes[k + 1] < (1 - SLACK) * HALF_CYCLE:
            raise RecordError(path, f"{name}: ref falls {ref[k + 1] - passes[k + 1]:.4g} s after pass, "
                                    f"under half a cycle")
        if join[k] < passes[k] or passes[k + 1] - join[k + 1] < (1 - SLACK) * HALF_CYCLE:
            raise RecordError(path, f"{name}: join ({join[k]:.4g}..{join[k + 1]:.4g} s) is not inside pass "
                                    f"({passes[k]:.4g}..{passes[k + 1]:.4g} s) with half a cycle before it opens")
    return (ref[1], ref[2]), (ref[3], ref[4])


def quiet(path, span, start, en_rise, what):
    """Require a refresh's span of ref to lie after start and to end before the standby window."""
    if span[0] < start or span[1] > en_rise - STANDBY_WINDOW:
        raise RecordError(path, f"the {what} ({span[0]:.4g}..{span[1]:.4g} s) does not lie between "
                                f"{start:.4g} s and the standby window before en rises at {en_rise:.4g} s")


def measure_duty(path, c, on_path, on, f, window, asked=STANDBY["duty"]) -> dict[str, float]:
    t = c["time"]
    en_low, en_rise, en_fall = window
    loss, peak, span = pulse(path, c, on_path, on, f, en_rise, en_fall)
    current, power = standby(path, c, en_rise, en_low, asked)

    # integrate the supply energy over the window
    end = en_fall + TAIL
    if end > t[-1]:
        raise RecordError(path, f"the stretch ends at {t[-1]:.4g} s, before the window's end at {end:.4g} s "
                                f"({TAIL:.3g} s after en falls)")
    energy = (waves.mean(t, c["vsup"] * c["isup"], en_rise, end) - power) * (end - en_rise)

    # measure the droop from en rising to the stretch's end
    rest = waves.mean(t, c["vcore"], en_rise - STANDBY_WINDOW, en_rise)
    _, vcore = waves.window(t, c["vcore"], en_rise, t[-1])

    figures = {"gain_loss_db": loss, "standby_ma": current * 1e3, "window_pj": energy * 1e12}
    for name, period in PERIODS.items():
        figures[f"energy_{name}_pj"] = (energy + power * period) * 1e12
    figures["glitch_db"] = glitch(path, t, c["rfout"], peak, span)
    figures["droop_mv"] = float(np.max(rest - vcore)) * 1e3
    return figures


def measure_hold(path, c, on_path, on, f, window, refresh, asked=STANDBY["hold"]) -> dict[str, float]:
    en_low, en_rise, en_fall = window
    quiet(path, refresh, en_low, en_rise, "refresh")
    loss, _, _ = pulse(path, c, on_path, on, f, en_rise, en_fall)
    current, _ = standby(path, c, en_rise, en_low, asked)
    return {"gain_loss_db": loss, "standby_ma": current * 1e3}


def measure_powerdown(path, c, on_path, on, f, window, pd_edges, init,
                      asked=STANDBY["powerdown"]) -> dict[str, float]:
    en_low, en_rise, en_fall = window
    pd_rise, pd_fall = pd_edges

    # require pd high long enough, with en low throughout
    if pd_fall - pd_rise < (1 - SLACK) * PD_HIGH:
        raise RecordError(path, f"pd is high for {pd_fall - pd_rise:.4g} s before it falls, "
                                f"under the bench's {PD_HIGH:.3g} s")
    if en_low > pd_rise:
        raise RecordError(path, f"en is still high when pd rises at {pd_rise:.4g} s "
                                f"(en falls at {en_low:.4g} s)")
    if en_rise < pd_fall:
        raise RecordError(path, f"en rises at {en_rise:.4g} s, before pd falls at {pd_fall:.4g} s")
    quiet(path, init, pd_fall, en_rise, "init")
    pd_current = waves.mean(c["time"], c["isup"], pd_fall - PD_WINDOW, pd_fall)

    loss, _, _ = pulse(path, c, on_path, on, f, en_rise, en_fall)
    current, _ = standby(path, c, en_rise, pd_fall, asked)
    return {"pd_ua": pd_current * 1e6, "standby_ma": current * 1e3, "gain_loss_db": loss}


def named(window, measure, path, *args):
    """A stretch's figures, with any refusal of the duty-cycled record naming its window."""
    try:
        return measure(path, *args)
    except RecordError as e:
        if e.path != str(path):
            raise
        raise RecordError(path, f"{window} window: {e.message}") from e


def measure(path, on_path, f=FREQ) -> dict[str, float]:
    c = read_columns(path, COLUMNS)
    on = read_columns(on_path, ON_COLUMNS)
    ((duty, duty_window), (hold, hold_window), (down, down_window)), pd_edges = stretches(path, c)
    figures = named("duty", measure_duty, path, duty, on_path, on, f, duty_window)
    figures["duty_standby_ma"] = figures.pop("standby_ma")
    refresh, init = sequences(path, c)
    held = named("hold", measure_hold, path, hold, on_path, on, f, hold_window, refresh)
    figures["hold_gain_loss_db"] = held["gain_loss_db"]
    figures["standby_ma"] = held["standby_ma"]
    powered = named("powerdown", measure_powerdown, path, down, on_path, on, f, down_window, pd_edges, init)
    figures["pd_ua"] = powered["pd_ua"]
    figures["powerdown_standby_ma"] = powered["standby_ma"]
    figures["powerdown_gain_loss_db"] = powered["gain_loss_db"]
    return figures


EPILOG = """\
The bench writes two ngspice wrdata records (wr_singlescale, wr_vecnames) of one circuit:
the duty-cycled run, and the always-on run that the deck makes after it with en high and
pd low throughout and its pulse at another time. The duty-cycled run starts always on
(en, ref, pass and join high), leaves it with join, pass, ref and en falling in that order,
then makes three windows of en, each around one pulse: after 20 ns of standby (duty),
after 1 us of standby with a refresh in it (hold), and 2 us after pd has been high for
1.1 us, with the init in those 2 us (powerdown). A refresh and the init are ref, then pass
at least 100 ns later, join inside pass, join opening half a cycle of 499.2 MHz or more
before pass and pass as much before ref; each ends before the standby window of its
stretch. Each stretch of the record ends 8 ns after its window's en fall, or halfway to the
next window when that is sooner, and is measured alone.

emf is the source EMF behind 50 ohm and rfout the output on 50 ohm. In the duty-cycled
record isup is the supply current drawn (positive), vsup the source's voltage and vcore
vdd at the core's pin. An edge of a control pin is where it crosses half of vsup. The pulse's
extent on the output is where the always-on |rfout| reaches 1e-3 of its peak, moved onto
the duty-cycled record by the distance between the two EMF centres. Peaks are refined by
a parabola through the top sample and its neighbours.

  gain_loss_db            20 log10(always-on peak |rfout| / duty-cycled peak |rfout|), duty
  duty_standby_ma         mean isup over the 10 ns before en rises, duty, mA
  window_pj               supply energy from en rising to 5 ns after en falls, less duty standby, pJ
  energy_50mhz_pj         window_pj plus the standby power over 20 ns, pJ
  energy_10mhz_pj         window_pj plus the standby power over 100 ns, pJ
  energy_1mhz_pj          window_pj plus the standby power over 1 us, pJ
  glitch_db               largest |rfout| in the duty stretch outside the pulse, in dB of its peak
  droop_mv                largest fall of vcore below its standby mean, from en rising on, mV
  hold_gain_loss_db       gain_loss_db of the hold window
  standby_ma              mean isup over the 10 ns before en rises, hold, mA
  pd_ua                   mean isup over the 100 ns before pd falls, uA
  powerdown_standby_ma    mean isup over the 10 ns before en rises, powerdown, mA
  powerdown_gain_loss_db  gain_loss_db of the powerdown window

A record is refused, with no figure printed, when it lacks a column, when a control pin
does not make the bench's edges or breaks the order above, when a refresh runs into a
standby window, when pd is high for under 1 us or while en is high, when a
standby is shorter than the bench's or en is not low throughout it, when a pulse leaves
its en window, when the standby current is not positive, or when the time steps are
longer than an eighth of a carrier cycle anywhere a pulse reaches 1e-2 of its peak."""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.duty", description=__doc__, epilog=EPILOG,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file", help=f"duty-cycled record: {' '.join(COLUMNS)} (relative: in $SIGNOFF_DIR when set)")
    ap.add_argument("on", help=f"always-on record: {' '.join(ON_COLUMNS)}")
    ap.add_argument("--freq", type=float, default=FREQ,
                    help="carrier, Hz, for the time-step check (default 6e9)")
    a = ap.parse_args(argv)
    path, on_path = resolve(a.file), resolve(a.on)
    return run("meas.duty", path, lambda: measure(path, on_path, a.freq))


if __name__ == "__main__":
    sys.exit(main())
