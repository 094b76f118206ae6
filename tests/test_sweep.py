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
