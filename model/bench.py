"""Model against transistors"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import compression, pulse, sparams, waves
from meas.records import RecordError, read_columns
from model import fit

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "sp": ROOT / "benches/sp.spice",
    "pulse": ROOT / "benches/pulse.spice",
    "ramp": ROOT / "benches/startup.spice",
    "tone": ROOT / "model/tone.spice",
}
IDLE_TOLERANCE = 0.03           # idle current against the supply-ramp run's
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                            r"unable to open|undefined parameter|no such command|failed!?$", re.I | re.M)
SV_FILES = [ROOT / "model/vanlume.sv", ROOT / "model/vanlume_tb.sv"]


class BenchError(Exception):
    pass


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# transistor runs

def deck_text(source: Path, header: Path, netlist: Path) -> str:
    """A bench deck with the sign-off header and the extracted core in place of the core's schematic."""
    lines = source.read_text().splitlines()
    out = [lines[0], f'.include "{header}"']
    for line in lines[1:]:
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if m and Path(m[1]).name == "core.spice":
            out.append(f'.include "{netlist}"')
        elif m:
            out.append(f'.include "{(source.parent / m[1]).resolve()}"')
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def ngspice(name: str, folder: Path, header: Path, netlist: Path) -> str:
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(DECKS[name], header, netlist))
    say(f"ngspice {name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {done.returncode} (see {log})")
    bad = NGSPICE_ERRORS.search(text)
    if bad:
        raise BenchError(f"ngspice {name}: {bad[0].strip()} (see {log})")
    return text


def printed(text: str, name: str) -> float:
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"the log prints no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def tone_plateaus(path: Path):
    """Available and output amplitudes, and the mean supply current, on each plateau at 6 GHz."""
    c = read_columns(path, ("time", "emf", "rfout", "isup"))
    t, emf, out, isup = c["time"], c["emf"], c["rfout"], c["isup"]
    f = compression.FREQ
    rows = [(abs(waves.phasor(t, emf, f, p.ta, p.tb)) / 2, abs(waves.phasor(t, out, f, p.ta, p.tb)),
             waves.mean(t, isup, p.ta, p.tb))
            for p in compression.settled_plateaus(path, t, emf, f)]
    if len(rows) != 8:
        raise RecordError(path, f"{len(rows)} plateaus found; the tone deck has 8")
    return np.array(rows).T


def transistors(folder: Path, header: Path, netlist: Path) -> dict:
    """Every figure that the model is fitted to or compared with, from the extracted core."""
    ngspice("sp", folder, header, netlist)
    network = sparams.read_s2p(folder / "sp.s2p")
    freq, s21 = network.f, network.s[:, 1, 0]
    mu_min = float(sparams.mu(network.s).min())

    ngspice("pulse", folder, header, netlist)
    pulse_figures = pulse.measure(folder / "pulse.txt")
    vdd = float(read_columns(folder / "pulse.txt", ("time", "vsup"))["vsup"][0])
    idle = pulse_figures["power_mw"] / 1e3 / vdd

    ramp_log = ngspice("ramp", folder, header, netlist)
    ramp_ma = printed(ramp_log, "idd_ma")
    off = abs(idle * 1e3 / ramp_ma - 1) if ramp_ma > 0 else math.inf
    say(f"idle current {idle * 1e3:.3f} mA against {ramp_ma:.3f} mA after the supply ramp")
    if off > IDLE_TOLERANCE:
        raise BenchError(f"idle current {idle * 1e3:.3f} mA is {off:.1%} off the supply-ramp run's "
                         f"{ramp_ma:.3f} mA: this operating point is not the one the supply reaches")

    ngspice("tone", folder, header, netlist)
    v_in, v_out, i_sup = tone_plateaus(folder / "tone.txt")

    figures = {"mu_min": mu_min, "idle_a": idle, "pulse_peak_v": pulse_figures["peak_out_v"]}
    for g in (4, 6, 8):
        k = int(np.argmin(abs(freq - g * 1e9)))
        figures[f"gain_{g}ghz_db"] = 20 * math.log10(abs(s21[k]))
    for name, level in (("out_0dbm_dbm", 6), ("out_3dbm_dbm", 7)):
        figures[name] = 10 * math.log10(v_out[level] ** 2 / (2 * fit.R0) / 1e-3)
    figures["idd_idle_ma"] = idle * 1e3
    figures["idd_3dbm_ma"] = i_sup[7] * 1e3
    return {"figures": figures, "freq": freq, "s21": s21, "v_in": v_in, "v_out": v_out, "i_sup": i_sup}


# model fit and run

def fit_model(run: dict) -> fit.Model:
    say("fitting the model")
    cascade = fit.fit_gain(run["freq"], run["s21"])
    say(f"S21 fitted within {fit.fit_error_db(cascade, run['freq'], run['s21']):.3f} dB from 3 to 9 GHz")
    gain6 = abs(cascade.response(np.array([6e9]))[0])
    vsat, p = fit.fit_compression(run["v_in"], run["v_out"], gain6)
    idle = run["figures"]["idle_a"]
    p_out = run["v_out"] ** 2 / (2 * fit.R0)
    k_pout = fit.fit_supply(p_out, run["i_sup"], idle)
    say(f"Rapp vsat {vsat:.4f} V, p {p:.3f}; supply {idle * 1e3:.3f} mA + {k_pout:.4f} A/W")
    return fit.Model(cascade, vsat, p, idle, k_pout)


def icarus(folder: Path, model: fit.Model, reference: Path | None = None) -> str:
    (folder / "fit.svh").write_text(fit.svh(model))
    binary = folder / "vanlume_tb.vvp"
    say("building the model bench in Icarus")
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-o", str(binary),
                            *map(str, SV_FILES)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    args = ["vvp", "-n", str(binary)]
    if reference is not None:
        args.append(f"+reference={reference}")
    say("running the model bench")
    done = subprocess.run(args, capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    (folder / "model.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", text, re.M):
        raise BenchError(f"the model bench failed:\n{text}")
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="model.bench")
    ap.add_argument("mode", choices=("agreement", "table"))
    ap.add_argument("--reference", default=str(ROOT / "tests/cases/model_reference.csv"))
    a = ap.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as e:
        print(f"model.bench: {e.args[0]} is not set: run it as a sign-off command bench", file=sys.stderr)
        return 2
    try:
        run = transistors(folder, header, netlist)
        model = fit_model(run)
        text = icarus(folder, model, Path(a.reference) if a.mode == "table" else None)
        ours = {k: printed(text, k) for k in run["figures"] if k not in ("mu_min", "idle_a")}
        with open(folder / "transistors.csv", "w") as out:
            out.write("name,value\n")
            for k, v in run["figures"].items():
                out.write(f"{k},{v:.9g}\n")
        if a.mode == "table":
            failures = printed(text, "failures")
            print(f"failures = {failures:.0f}")
        else:
            err = 20 * math.log10(ours["pulse_peak_v"] / run["figures"]["pulse_peak_v"])
            print(f"peak_err_db = {abs(err):.4f}")
            print(f"peak_err_signed_db = {err:+.4f}")
        print(f"mu_min = {run['figures']['mu_min']:.5f}")
        print(f"rapp_p = {model.p:.4f}")
        print(f"rapp_vsat_v = {model.vsat:.5f}")
        return 0
    except (BenchError, RecordError, ValueError, OSError) as e:
        print(f"model.bench: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
