"""Model linearity summary"""

from __future__ import annotations

import sys

import numpy as np


def read(path):
    rows = []
    for line in open(path):
        parts = line.split()
        if len(parts) == 5 and parts[0][0].isdigit():
            rows.append([float(x) for x in parts])
    if not rows:
        raise ValueError(f"{path}: no sweep rows")
    return np.array(rows)


def one_db_point(rows):
    """Output and input power where the gain has fallen 1 dB from the lowest drive's."""
    fall = rows[0, 3] - rows[:, 3]
    over = np.nonzero(fall >= 1.0)[0]
    if len(over) == 0 or over[0] == 0:
        raise ValueError("no 1 dB fall in the sweep")
    k = int(over[0])
    x = (1.0 - fall[k - 1]) / (fall[k] - fall[k - 1])
    return (rows[k - 1, 2] + x * (rows[k, 2] - rows[k - 1, 2]),
            rows[k - 1, 1] + x * (rows[k, 1] - rows[k - 1, 1]))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    rows = read(argv[0])
    print("freq_ghz gain_ss_db op1db_dbm ip1db_dbm pout_at_6dbm_dbm phase_span_deg")
    for f in np.unique(rows[:, 0]):
        r = rows[rows[:, 0] == f]
        op, ip = one_db_point(r)
        print(f"{f:.1f} {r[0, 3]:.3f} {op:.2f} {ip:.2f} {r[-1, 2]:.2f} {np.ptp(r[:, 4]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
