"""Model fit and model bench"""

import math
from pathlib import Path

import numpy as np
import pytest

from meas.records import RecordError
from model import bench, fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
GRID = np.arange(0.1e9, 20e9 + 1, 10e6)


def known_filter():
    return fit.Cascade(gain=3.0, sections=[
        fit.Section(f=3.5e9, q=1.6, b2=0.0, b1=1.0, b0=0.0),
        fit.Section(f=6.0e9, q=1.2, b2=1.0, b1=0.3, b0=0.8),
        fit.Section(f=8.5e9, q=1.8, b2=0.0, b1=1.0, b0=0.0),
    ])


def db(x):
    return 20 * np.log10(np.abs(x))


# gain fit

def test_known_filter_fitted_back_within_a_tenth_of_a_db():
    print("fitting a cascade of three known biquads from its response on the sp grid")
    h = known_filter().response(GRID)
    fitted = fit.fit_gain(GRID, h)
    band = (GRID >= 1e9) & (GRID <= 14e9)
    err = np.abs(db(fitted.response(GRID[band])) - db(h[band])).max()
    print(f"largest error 1-14 GHz: {err:.4f} dB")
    assert err < 0.1


def test_fitted_sections_hold_their_cascade():
    h = known_filter().response(GRID)
    fitted = fit.fit_gain(GRID, h)
    assert len(fitted.sections) == fit.SECTIONS
    assert all(s.q > 0 and s.f > 0 for s in fitted.sections)
    assert fit.fit_error_db(fitted, GRID, h) < 0.1


def test_factor_of_two_is_caught_by_the_fit():
    h = known_filter().response(GRID)
    once = fit.fit_gain(GRID, h)
    twice = fit.fit_gain(GRID, 2 * h)
    step = db(twice.response(np.array([6e9])))[0] - db(once.response(np.array([6e9])))[0]
    print(f"S21 doubled moves the fitted gain at 6 GHz by {step:.3f} dB")
    assert abs(step - 20 * math.log10(2)) < 0.05


@pytest.mark.parametrize("case", ["nan", "short", "falling", "mismatched"])
def test_garbled_response_refused(case):
    h = known_filter().response(GRID)
    f = GRID.copy()
    if case == "nan":
        h = h.copy()
        h[500] = np.nan
    elif case == "short":
        f, h = f[:20], h[:20]
    elif case == "falling":
        f = f[::-1]
    else:
        h = h[:-1]
    with pytest.raises(ValueError):
        fit.fit_gain(f, h)


# compression and supply fit

def test_rapp_fitted_back():
    print("fitting Rapp's vsat and p to tones made by the model's own compression")
    gain = 5.0
    v_in = np.array([0.0178, 0.063, 0.089, 0.126, 0.178, 0.251, 0.316, 0.447])
    v_out = fit.rapp_fundamental(gain * v_in, 0.6, 2.0)
    vsat, p = fit.fit_compression(v_in, v_out, gain)
    print(f"vsat {vsat:.4f} V, p {p:.3f}")
    assert abs(vsat / 0.6 - 1) < 0.01 and abs(p - 2.0) < 0.05


def test_rapp_refuses_bad_tones():
    with pytest.raises(ValueError):
        fit.fit_compression([0.1, 0.2], [0.5, 0.9], 5.0)
    with pytest.raises(ValueError):
        fit.fit_compression([0.1, 0.2, np.nan], [0.5, 0.9, 1.0], 5.0)
    with pytest.raises(ValueError):
        fit.fit_compression([0.1, 0.2, 0.3], [0.5, -0.9, 1.0], 5.0)


def test_supply_slope():
    p = np.array([1e-4, 1e-3, 2e-3, 4e-3])
    assert abs(fit.fit_supply(p, 0.017 + 1.2 * p, 0.017) - 1.2) < 1e-9


# transistor records and decks

def test_garbled_tone_record_refused():
    with pytest.raises(RecordError):
        bench.tone_plateaus(CASES / "garbled_record.txt")


def test_missing_tone_record_refused(tmp_path):
    with pytest.raises(RecordError):
        bench.tone_plateaus(tmp_path / "tone.txt")


def test_deck_takes_the_extracted_core(tmp_path):
    text = bench.deck_text(bench.DECKS["pulse"], tmp_path / "header.spice", tmp_path / "core.spice")
    lines = text.splitlines()
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert f'.include "{tmp_path / "core.spice"}"' in lines
    assert f'.include "{ROOT / "ip/vanlume.spice"}"' in lines
    assert not any("ip/core.spice" in line for line in lines)


def test_printed_figure_missing_refused():
    with pytest.raises(bench.BenchError):
        bench.printed("idd_ma = 17.0\n", "iop_ma")


# model bench in Icarus

def icarus_bench(folder, reference):
    h = known_filter().response(GRID)
    model = fit.Model(fit.fit_gain(GRID, h), vsat=0.6, p=2.0, idle=17e-3, k_pout=1.0)
    return bench.icarus(folder, model, reference)


def outputs(text):
    return {k: bench.printed(text, k) for k in
            ("gain_4ghz_db", "gain_6ghz_db", "gain_8ghz_db", "pulse_peak_v",
             "out_0dbm_dbm", "out_3dbm_dbm", "idd_idle_ma", "idd_3dbm_ma")}


def table(path, values, units=None):
    units = units or {k: ("mA" if k.startswith("idd") else "V" if k.endswith("_v") else
                          "dBm" if k.endswith("dbm") else "dB") for k in values}
    lines = ["# test table", "name,value,unit"] + [f"{k},{v:.6f},{units[k]}" for k, v in values.items()]
    path.write_text("\n".join(lines) + "\n")


def test_model_gain_follows_its_parameters(tmp_path):
    print("running the model bench in Icarus on a known filter")
    got = outputs(icarus_bench(tmp_path, None))
    for g in (4, 6, 8):
        want = db(known_filter().response(np.array([g * 1e9])))[0]
        print(f"gain at {g} GHz: model {got[f'gain_{g}ghz_db']:.3f} dB, filter {want:.3f} dB")
        assert abs(got[f"gain_{g}ghz_db"] - want) < 0.05


def test_table_of_its_own_outputs_passes(tmp_path):
    got = outputs(icarus_bench(tmp_path, None))
    table(tmp_path / "ref.csv", got)
    text = icarus_bench(tmp_path, tmp_path / "ref.csv")
    assert bench.printed(text, "failures") == 0


@pytest.mark.parametrize("name", ["gain_6ghz_db", "pulse_peak_v", "idd_idle_ma"])
def test_factor_of_two_is_caught_by_the_table(tmp_path, name):
    got = outputs(icarus_bench(tmp_path, None))
    if name.endswith("_db"):
        got[name] += 20 * math.log10(2)
    else:
        got[name] *= 2
    table(tmp_path / "ref.csv", got)
    text = icarus_bench(tmp_path, tmp_path / "ref.csv")
    print(f"{name} doubled in the table: failures = {bench.printed(text, 'failures'):.0f}")
    assert bench.printed(text, "failures") == 1


@pytest.mark.parametrize("case", ["garbled", "missing_row", "unknown_row", "wrong_unit", "no_file"])
def test_bad_table_refused(tmp_path, case):
    got = outputs(icarus_bench(tmp_path, None))
    path = tmp_path / "ref.csv"
    if case == "garbled":
        table(path, got)
        path.write_text(path.read_text().replace("gain_6ghz_db,", "gain_6ghz_db;"))
    elif case == "missing_row":
        table(path, {k: v for k, v in got.items() if k != "out_3dbm_dbm"})
    elif case == "unknown_row":
        table(path, {**got, "gain_9ghz_db": 10.0})
    elif case == "wrong_unit":
        table(path, got, units={k: "dB" for k in got})
    with pytest.raises(bench.BenchError):
        icarus_bench(tmp_path, path)
