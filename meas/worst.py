"""Worst value over corners, for the datasheet."""

from __future__ import annotations

import argparse
import math
import numbers
import sys
from typing import Mapping


def worst(values: Mapping[str, float], direction: str) -> tuple[str, float]:
    """The worst (corner, value): the lowest for a 'min' row, the highest for a 'max' row.

    A tie goes to the corner whose name sorts first, so the answer does not depend on the
    order the values came in. An empty mapping, or a value that is not a finite number,
    is refused.
    """
    if direction not in ("min", "max"):
        raise ValueError(f"direction must be 'min' or 'max', not {direction!r}")
    if not values:
        raise ValueError("no corners given")
    for corner, v in values.items():
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
            raise ValueError(f"corner {corner}: value {v!r} is not a finite number")
    sign = 1.0 if direction == "min" else -1.0
    corner = min(values, key=lambda c: (sign * float(values[c]), c))
    return corner, float(values[corner])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="meas.worst", description=__doc__,
                                 epilog="Prints `worst = VALUE` on stdout and the worst corner on stderr.")
    ap.add_argument("direction", choices=("min", "max"),
                    help="min for a lower bound such as gain or mu, max for an upper bound such as S11 or power")
    ap.add_argument("values", nargs="+", metavar="CORNER=VALUE", help="one corner's value; repeat for each")
    a = ap.parse_args(argv)
    values = {}
    try:
        for arg in a.values:
            name, sep, text = arg.partition("=")
            if not sep or not name or name in values:
                raise ValueError(f"bad or repeated argument {arg!r}")
            values[name] = float(text)
        corner, value = worst(values, a.direction)
    except ValueError as e:
        print(f"meas.worst: error: {e}", file=sys.stderr)
        return 1
    print(f"worst = {value:.6g}")
    print(f"meas.worst: worst corner {corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
