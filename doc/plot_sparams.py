"""Draws the datasheet's S-parameter page, doc/sparams.png, from Touchstone files that the
sp deck wrote (make plots runs the deck at each corner, no mismatch, on the schematic).

    python3 doc/plot_sparams.py OUT.png CORNER=FILE.s2p [CORNER=FILE.s2p ...]
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from meas.sparams import mu, read_s2p


def main(out, pairs):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for pair in pairs:
        corner, path = pair.split("=", 1)
        net = read_s2p(path)
        f = net.f / 1e9
        db = lambda x: 20 * np.log10(np.abs(x))
        line, = ax[0].plot(f, db(net.s[:, 1, 0]), label=f"S21 {corner}")
        ax[0].plot(f, db(net.s[:, 0, 0]), "--", color=line.get_color(), lw=0.8)
        ax[0].plot(f, db(net.s[:, 1, 1]), ":", color=line.get_color(), lw=0.8)
        ax[1].plot(f, mu(net.s), color=line.get_color(), label=corner)
    ax[0].axvspan(4, 8, color="0.92")
    ax[0].axhline(9, color="k", lw=0.5)
    ax[0].set(xlim=(0, 12), ylim=(-30, 20), xlabel="GHz", ylabel="dB",
              title="S21 (solid), S11 (dashed), S22 (dotted)")
    ax[0].legend(fontsize=7)
    ax[1].axhline(1, color="k", lw=0.5)
    ax[1].set(xlim=(0, 20), ylim=(0.8, 5), xlabel="GHz", title="stability factor mu")
    ax[1].legend(fontsize=7)
    fig.suptitle("Vanlume, schematic, sp deck at each corner (no mismatch)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
