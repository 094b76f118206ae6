"""Reading bench records and printing figures."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path
from typing import Callable, Iterable, Mapping

import numpy as np

EXIT_REFUSED = 1  # a record that can't be read or measured


class RecordError(Exception):
    """A file that can't be read, or a figure that can't be measured from it."""

    def __init__(self, path: os.PathLike | str, message: str):
        self.path = str(path)
        self.message = message
        super().__init__(f"{self.path}: {message}")


def resolve(name: os.PathLike | str) -> Path:
    """The path of FILE, a relative name taken in $SIGNOFF_DIR when that is set.

    The sign-off tool runs `post` from the project root with the deck's outputs in its
    run folder, named by $SIGNOFF_DIR.
    """
    p = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not p.is_absolute() and run_dir:
        p = Path(run_dir) / p
    return p


def read_text(path: os.PathLike | str) -> str:
    """The whole text of a file that exists and holds more than white space."""
    p = Path(path)
    if not p.exists():
        raise RecordError(p, "no such file")
    if not p.is_file():
        raise RecordError(p, "not a regular file")
    try:
        raw = p.read_bytes()
    except OSError as e:
        raise RecordError(p, f"can't be read ({e.strerror})") from e
    if not raw.strip():
        raise RecordError(p, "empty file")
    if b"\x00" in raw:
        raise RecordError(p, "binary content (NUL bytes): not a text record")
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError as e:
        raise RecordError(p, f"non-ASCII byte at offset {e.start}: garbled") from e


def column_name(token: str) -> str:
    """ngspice writes a vector as it was named: `v(rfout)` and `rfout` are one column."""
    t = token.strip().lower()
    if t.startswith("v(") and t.endswith(")") and "," not in t:
        t = t[2:-1]
    return t


def read_columns(path: os.PathLike | str, required: Iterable[str],
                 min_rows: int = 16) -> dict[str, np.ndarray]:
    """Columns of an ngspice `wrdata` record (wr_singlescale, wr_vecnames).

    The first line names the columns; every other line holds one finite number a
    column.  The first column must be `time`, rising strictly.  Returns
    {name: array} with every name in `required`, and every other column.
    """
    p = Path(path)
    lines = [ln for ln in read_text(p).splitlines() if ln.strip()]
    names = [column_name(t) for t in lines[0].split()]
    if not names or names[0] != "time":
        raise RecordError(p, f"header line must start with 'time', found {lines[0].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise RecordError(p, f"repeated column name in header {names}")
    try:
        [float(t) for t in names]
    except ValueError:
        pass
    else:
        raise RecordError(p, "no header line of column names (set wr_vecnames in the deck)")
    missing = [c for c in required if c not in names]
    if missing:
        raise RecordError(p, f"missing column(s) {missing}; header has {names}")
    rows = []
    for n, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise RecordError(p, f"line {n}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as e:
            raise RecordError(p, f"line {n}: not a number ({e})") from e
    if len(rows) < min_rows:
        raise RecordError(p, f"{len(rows)} data rows, fewer than {min_rows}")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise RecordError(p, f"line {r + 2}: column {names[c]} is not finite ({data[r, c]})")
    t = data[:, 0]
    steps = np.diff(t)
    if (steps <= 0).any():
        r = int(np.argmax(steps <= 0))
        raise RecordError(p, f"line {r + 3}: time does not rise ({t[r]!r} then {t[r + 1]!r}); "
                             "raise wrdata's precision (option numdgt)")
    return {name: data[:, i].copy() for i, name in enumerate(names)}


def format_figures(figures: Mapping[str, float]) -> str:
    """Lines `name = number`, after checking that every figure is finite."""
    out = []
    for name, value in figures.items():
        v = float(value)
        if not math.isfinite(v):
            raise ValueError(f"figure {name} is not finite ({v})")
        out.append(f"{name} = {v:.6g}")
    return "\n".join(out) + "\n"


def run(prog: str, path: os.PathLike | str, measure: Callable[[], Mapping[str, float]]) -> int:
    """Run one measurement; print its figures, or one error line naming the file.

    Figures are printed only after all of them are computed and found finite, so a
    failing run prints none and returns EXIT_REFUSED.
    """
    try:
        figures = measure()
        text = format_figures(figures)
    except RecordError as e:
        print(f"{prog}: error: {e.path}: {e.message}", file=sys.stderr)
        return EXIT_REFUSED
    except Exception as e:  # a bug or an unforeseen garble prints no figure either
        print(f"{prog}: error: {path}: {type(e).__name__}: {e}", file=sys.stderr)
        return EXIT_REFUSED
    sys.stdout.write(text)
    sys.stdout.flush()
    return 0
