#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "model"))
import fit  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


def main():
    parser = argparse.ArgumentParser(description="Gain and output-stage current against output power, model and transistors.")
    parser.add_argument("runs", type=Path, help="folder with one folder of model-bench tables a corner")
    parser.add_argument("png", type=Path)
    options = parser.parse_args()

    figure, (gain_axes, current_axes) = plt.subplots(1, 2, figsize=(9, 5), dpi=100)
    for corner in CORNERS:
        folder = options.runs / corner
        sweep = fit.read_sweep(folder / "model_sweep.txt")
        sweep = sweep[sweep[:, 0] > 0]
        rows = fit.read_table(folder / "whole.txt", ["ac_gain_db"], ["step", "emf_v", "output_v", "current_a"])[1]
        emf, output, current = fit.columns(rows, "emf_v", "output_v", "current_a")

        # MODEL
        power = fit.dbm(sweep[:, 1])
        shown = power >= -10
        colour = COLOURS[corner]
        gain_axes.plot(power[shown], 20 * np.log10(sweep[shown, 1] / sweep[shown, 0]), color=colour, label=corner)
        current_axes.plot(power[shown], 1e3 * sweep[shown, 2], color=colour, label=corner)

        # TRANSISTORS
        gain_axes.plot(fit.dbm(output), 20 * np.log10(output / emf), "o", color=colour, markersize=5)
        current_axes.plot(fit.dbm(output), 1e3 * current, "o", color=colour, markersize=5)

    gain_axes.set(xlabel="Output power (dBm)", ylabel="Transducer gain (dB)", title="Gain")
    current_axes.set(xlabel="Output power (dBm)", ylabel="Output-stage DC current (mA)", title="Output-stage current")
    for axes in (gain_axes, current_axes):
        axes.grid(True, alpha=0.3)
    current_axes.legend(title="lines: model, dots: transistors", fontsize=8, title_fontsize=8)
    figure.tight_layout()
    figure.savefig(options.png, metadata={"Software": "doc/plots/curves.py, make curves"})


if __name__ == "__main__":
    main()
