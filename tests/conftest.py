"""Shared helpers: the project root, running a meas module as the sign-off tool does,
and reading its `name = number` lines."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eEinfINFnaN]+)\s*$")


def run_cli(module, *args, cwd=ROOT, env_extra=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


def figures_of(stdout):
    """Every `name = number` line of stdout; any other line there is a failure."""
    out = {}
    for line in stdout.splitlines():
        m = FIGURE.match(line)
        assert m, f"stdout line not a figure: {line!r}"
        out[m.group(1)] = float(m.group(2))
    return out


def assert_refused(proc, path_part):
    """Non-zero exit, no figure on stdout, and a message naming the file on stderr."""
    assert proc.returncode != 0, proc.stdout
    assert not any(FIGURE.match(l) for l in proc.stdout.splitlines()), proc.stdout
    assert str(path_part) in proc.stderr, proc.stderr


@pytest.fixture(scope="session")
def ngspice():
    """The ngspice binary; a missing one fails the test (it must not skip)."""
    import shutil
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH: the S-parameter test needs it"
    return exe
