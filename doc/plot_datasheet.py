# Datasheet plots

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import compression, duty, pulse, waves
from meas.records import read_columns
from meas.sparams import db, mu, read_s2p
from meas.worst import worst

R0 = 50.0
BAND = (4.0, 8.0)
COLOURS = {"typ": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100


def pairs(items):
    records = {}
    for item in items:
        corner, sep, path = item.partition("=")
        if not sep or not corner or not path:
            sys.exit(f"plot_datasheet: error: {item!r} is not CORNER=FILE")
        records[corner] = Path(path)
    return records


def colour(corner):
    return COLOURS.get(corner, "0.4")


def read_worst(values, row, direction):
    """Worst value of one row of a run's values.csv."""
    found = {}
    with open(values, newline="") as f:
        for line in csv.DictReader(f):
            if line["row"] == row:
                found[line["where"]] = float(line["value"])
    if not found:
        sys.exit(f"plot_datasheet: error: {values} has no row {row}")
    where, value = worst(found, direction)
    print(f"plot_datasheet: {row} worst {value:.3f} at {where} ({len(found)} values)")
    return value


def compression_curve(path, f=compression.FREQ):
    """Available input and output power of every settled plateau, dBm."""
    columns = read_columns(path, ("time", "emf", "rfout"))
    t, emf, out = columns["time"], columns["emf"], columns["rfout"]
    amplitudes, t0 = compression.cycle_amplitudes(t, emf, f)
    plateaus = compression.find_plateaus(amplitudes, compression.MIN_CYCLES, compression.STEP_TOL)
    period = 1.0 / f
    p_in, p_out = [], []
    for plateau in plateaus:
        # take the last half of the plateau, in whole cycles, as meas.compression does
        cycles = plateau.last - plateau.first + 1
        ta = t0 + (plateau.last + 1 - cycles // 2) * period
        tb = t0 + (plateau.last + 1) * period
        e = abs(waves.phasor(t, emf, f, ta, tb))
        v = abs(waves.phasor(t, out, f, ta, tb))
        p_in.append(e ** 2 / (8 * R0))
        p_out.append(v ** 2 / (2 * R0))
    return compression.dbm(p_in), compression.dbm(p_out)


def plot_sparams(records, out, values):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, path in records.items():
        print(f"plot_datasheet: reading {path}")
        net = read_s2p(path)
        f = net.f / 1e9
        c = colour(corner)
        left.plot(f, db(net.s[:, 1, 0]), color=c, lw=1.2, label=corner)
        left.plot(f, db(net.s[:, 0, 0]), "--", color=c, lw=0.8)
        left.plot(f, db(net.s[:, 1, 1]), ":", color=c, lw=0.9)
        right.plot(f, mu(net.s), color=c, lw=1.0)

    # mark the limits in the band, and the signoff run's worst where given
    left.axvspan(*BAND, color="0.93", lw=0)
    for row, limit, direction in (("s21", 9, "min"), ("s11", -5, "max"), ("s22", -6, "max")):
        left.hlines(limit, *BAND, color="k", lw=1.0, label="limit" if row == "s21" else None)
        if values:
            left.hlines(read_worst(values, row, direction), *BAND, color="0.35", lw=1.0, linestyles=(0, (4, 2)),
                        label="signoff run worst" if row == "s21" else None)
    left.set(xlim=(0, 12), ylim=(-30, 20), xlabel="frequency (GHz)", ylabel="dB")
    left.set_title("S21 solid, S11 dashed, S22 dotted; limits in the band", fontsize=8)
    left.legend(fontsize=7, loc="lower right")

    right.axhline(1.0, color="k", lw=1.0)
    right.hlines(1.2, 1, 20, color="0.35", lw=1.0, linestyles=(0, (4, 2)), label="1.2 from 1 GHz")
    right.set(xlim=(0, 20), ylim=(0.8, 4), xlabel="frequency (GHz)")
    right.set_title("stability factor mu", fontsize=8)
    right.legend(fontsize=7, loc="upper right")

    fig.suptitle("Vanlume S-parameters, extracted core, no mismatch", fontsize=9)
    save(fig, out)


def plot_pulse(path, out):
    print(f"plot_datasheet: reading {path}")
    figures = pulse.measure(path)
    columns = read_columns(path, ("time", "emf", "rfout"))
    t = columns["time"] * 1e9
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(t, 1e3 * columns["emf"] / 2, color="0.5", lw=0.9, label="available input (EMF/2)")
    ax.plot(t, 1e3 * columns["rfout"], color=colour("typ"), lw=1.0, label="rfout into 50 ohm")
    ax.set(xlim=(2.0, 5.0), xlabel="time (ns)", ylabel="mV")
    ax.set_title(f"Vanlume pulse at typ, extracted core: peak gain {figures['gain_db']:.2f} dB", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    save(fig, out)


def plot_compression(records, out, values):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, path in records.items():
        print(f"plot_datasheet: reading {path}")
        p_in, p_out = compression_curve(path)
        figures = compression.measure(path)
        c = colour(corner)
        ax.plot(p_in, p_out, "o-", color=c, ms=3, lw=1.0,
                label=f"{corner}: OP1dB {figures['op1db_dbm']:+.2f} dBm")
        ax.plot(p_in, p_in + figures["gain_ss_db"], ":", color=c, lw=0.8)
        ax.plot(figures["ip1db_dbm"], figures["op1db_dbm"], "s", color=c, mfc="none", ms=7)

    # mark the limit, and the signoff run's worst where given
    ax.axhline(0.0, color="k", lw=1.0, label="limit 0 dBm")
    if values:
        least = read_worst(values, "op1db", "min")
        ax.axhline(least, color="0.35", lw=1.0, ls=(0, (4, 2)), label=f"signoff run worst {least:+.2f} dBm")
    ax.set(xlim=(-26, 6), ylim=(-14, 8), xlabel="available input power (dBm)", ylabel="output power (dBm)")
    ax.set_title("Vanlume compression at 6 GHz, extracted core, no mismatch", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    save(fig, out)


def plot_duty(path, on_path, out):
    print(f"plot_datasheet: reading {path} and {on_path}")
    figures = duty.measure(path, on_path)
    on = read_columns(on_path, duty.ON_COLUMNS)
    windows, _ = duty.stretches(path, read_columns(path, duty.COLUMNS))
    c, (_, en_rise, en_fall) = windows[0]

    # move the always-on pulse onto the duty-cycled run's time
    t, t_on = c["time"] * 1e9, (on["time"] + duty.shift(path, c, on_path, on)) * 1e9
    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(SIZE[0], 5.2), dpi=DPI, sharex=True,
                                       gridspec_kw={"height_ratios": [1, 2.2, 1.6]})
    top.plot(t, c["en"], color="k", lw=1.0)
    top.set(ylabel="en (V)")
    mid.plot(t_on, 1e3 * on["rfout"], color="0.6", lw=1.6, label="always on")
    mid.plot(t, 1e3 * c["rfout"], color=colour("typ"), lw=0.9, label="duty cycled")
    mid.set(ylabel="rfout (mV)")
    mid.legend(fontsize=7, loc="upper left")
    low.plot(t, 1e3 * c["isup"], color="tab:red", lw=1.0)
    low.set(ylabel="supply (mA)", xlabel="time (ns)", xlim=(en_rise * 1e9 - 2, en_fall * 1e9 + 6))
    top.set_title(f"Vanlume duty cycled at typ, extracted core\ngain loss {figures['gain_loss_db']:+.3f} dB, "
                  f"glitch {figures['glitch_db']:.1f} dB, {figures['energy_10mhz_pj']:.0f} pJ a pulse at 10 MHz",
                  fontsize=8)
    save(fig, out)


def save(fig, out):
    print(f"plot_datasheet: writing {out}")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(prog="plot_datasheet")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--values", help="a signoff run's spec/values.csv, for its worst figures")
    parser.add_argument("--sp", nargs="+", metavar="CORNER=FILE.s2p")
    parser.add_argument("--p1db", nargs="+", metavar="CORNER=FILE")
    parser.add_argument("--pulse", metavar="FILE")
    parser.add_argument("--duty", nargs=2, metavar=("FILE", "ON_FILE"),
                        help="the duty bench's duty-cycled and always-on records, plotted at the first window")
    args = parser.parse_args()
    out = Path(args.out)
    if not (args.sp or args.p1db or args.pulse or args.duty):
        parser.error("give at least one of --sp, --p1db, --pulse and --duty")
    if not args.values and (args.sp or args.p1db):
        print("plot_datasheet: no values.csv given, so the worst-case lines are left out")

    if args.sp:
        plot_sparams(pairs(args.sp), out / "sparams.png", args.values)
    if args.pulse:
        plot_pulse(Path(args.pulse), out / "pulse.png")
    if args.p1db:
        plot_compression(pairs(args.p1db), out / "compression.png", args.values)
    if args.duty:
        plot_duty(Path(args.duty[0]), Path(args.duty[1]), out / "duty.png")


if __name__ == "__main__":
    main()
