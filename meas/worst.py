"""Worst value over corners, for the datasheet.

    worst({"typ": 12.1, "slow_hot": 10.4}, "min")  ->  ("slow_hot", 10.4)

A 'min' row (a lower bound: gain, OP1dB, mu) is worst at its lowest value; a 'max'
row (an upper bound: S11, power) at its highest.  Ties go to the corner whose name
sorts first, so the answer does not depend on the order the values came in.
An empty mapping, or a value that is not a finite number, is refused.

    python3 -m meas.worst {min,max} CORNER=VALUE ...
prints `worst = VALUE` on stdout and the corner on stderr.
"""

from __future__ import annotations

import math
import numbers
import sys
from typing import Mapping


def worst(values: Mapping[str, float], direction: str) -> tuple[str, float]:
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
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or argv[0] not in ("min", "max"):
        print("usage: python3 -m meas.worst {min,max} CORNER=VALUE ...", file=sys.stderr)
        return 2
    values = {}
    try:
        for arg in argv[1:]:
            name, sep, text = arg.partition("=")
            if not sep or not name or name in values:
                raise ValueError(f"bad or repeated argument {arg!r}")
            values[name] = float(text)
        corner, value = worst(values, argv[0])
    except ValueError as e:
        print(f"meas.worst: error: {e}", file=sys.stderr)
        return 1
    print(f"worst = {value:.6g}")
    print(f"meas.worst: worst corner {corner}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
