"""meas.sweep: worst figures and the largest passing value of a printed sweep."""

import subprocess
import sys

from conftest import ROOT, run_cli

LIMITS = ["--limit", "s21_min_db>=9", "--limit", "mu_min>1"]

SWEEP = """== reference
bench typ: s21_min_db=13.3, mu_min=1.2
Not a sign-off. Configured netlists
== lead
bench typ lgnd=0.2n: s21_min_db=12.1, mu_min=0.09
bench typ lgnd=0: s21_min_db=13.3, mu_min=1.2
bench typ lgnd=50p: s21_min_db=13.5, mu_min=1.1
bench typ lgnd=0.1n: s21_min_db=12.9, mu_min=0.7
bench typ lgnd=70p: ngspice: Fatal error: timestep too small
"""


def sweep(text, *args):
    return subprocess.run([sys.executable, "-m", "meas.sweep", *args], cwd=ROOT, input=text,
                          capture_output=True, text=True, timeout=60)


def test_worst_and_largest():
    proc = sweep(SWEEP, *LIMITS, "--largest", "lgnd")
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout
    assert out.startswith(SWEEP.splitlines()[0])
    assert "-- lead: 5 runs" in out
    assert "mu_min         worst       0.09 at bench typ lgnd=0.2n, -1.11 from bench typ; limit > 1: FAILED" in out
    assert "bench typ lgnd=70p: the run failed" in out
    assert "largest lgnd with every figure within its limit: 50p; at lgnd = 70p: the run failed" in out


def test_all_met():
    proc = sweep("== one\nbench typ k=0.02: s21_min_db=13, mu_min=1.3\n", *LIMITS)
    assert "every run meets every limit" in proc.stdout


def test_bad_limit_is_refused():
    proc = run_cli("meas.sweep", "--limit", "s21_min_db=9")
    assert proc.returncode != 0
    assert "limit" in proc.stderr


PAIRS = """== plateaus
p1db typ plateaus=7: op1db_dbm=2.84, m3_idle_ma=11.17
p1db typ plateaus=14: op1db_dbm=2.83, m3_idle_ma=11.17
p1db slow_hot_sample_3 plateaus=7: op1db_dbm=0.95, m3_idle_ma=10.9
p1db slow_hot_sample_3 plateaus=14: op1db_dbm=1.02, m3_idle_ma=10.9
p1db fast_cold plateaus=7: op1db_dbm=3.1, m3_idle_ma=11.5
p1db fast_cold plateaus=14: ngspice: timestep too small
"""


def test_pairs_give_the_largest_move_either_way():
    """A fall of 0.01 dB and a rise of 0.07 dB: the rise is the larger; a failed run is counted."""
    proc = sweep(PAIRS, "--pair", "plateaus")
    assert proc.returncode == 0, proc.stderr
    out = proc.stdout
    assert "plateaus: 3 pairs of runs, 1 with a failed run" in out
    assert "op1db_dbm      moves by at most 0.07 (+0.07 at p1db slow_hot_sample_3, plateaus=14 against 7)" in out
    assert "m3_idle_ma     moves by at most 0 " in out


VALUES = """row,where,value,unit,netlist
op1db,typ plateaus=7 sample 1,2.801,dBm,extracted
op1db,typ plateaus=14 sample 1,2.799,dBm,extracted
op1db,typ plateaus=7 sample 2,2.901,dBm,extracted
op1db,typ plateaus=14 sample 2,2.941,dBm,extracted
m3_current,typ plateaus=7 sample 2,11.1,mA,extracted
m3_current,typ plateaus=14 sample 2,11.1,mA,extracted
"""


def test_pairs_from_values_csv(tmp_path):
    """Samples pair with their own sample: +0.04 dBm on sample 2 outweighs -0.002 on sample 1."""
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    proc = run_cli("meas.sweep", "--pair", "plateaus", "--values", path)
    assert proc.returncode == 0, proc.stderr
    assert "plateaus: 2 pairs of runs, 0 with a failed run" in proc.stdout
    assert "op1db          moves by at most 0.04 (+0.04 at typ sample 2, plateaus=14 against 7)" in proc.stdout
