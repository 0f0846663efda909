#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ramp_plot.py  ramp transfer and deviation plot for the datasheet
# ---------------------------------------------------------------------------

"""Writes doc/plots/ramp_tt.png from the ramp_samples.txt of a ramp run."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from moorgainstage.measure import ramp_figures  # noqa: E402


def main(samples, output, label):
    data = np.loadtxt(samples, ndmin=2)
    if data.shape != (16, 3):
        sys.exit(f"ramp_plot: {samples} holds {data.shape[0]} samples, expected 16")
    vin, vout = data[:, 1], data[:, 2]
    figures = ramp_figures(vin, vout)
    slope, intercept = np.polyfit(vin, vout, 1)
    deviation = (vout - slope * vin - intercept) * 1e3
    ideal = (vout - 2 * vin - figures.offset) * 1e3

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    upper.plot(vin * 1e3, vout, "o-", markersize=3)
    upper.set_ylabel("differential output (V)")
    upper.grid(True, alpha=0.3)
    upper.set_title(f"16-point ramp, {label}")
    lower.plot(vin * 1e3, ideal, "o-", markersize=3, label=f"from 2 x input (worst {figures.error * 1e3:.2f} mV)")
    lower.plot(vin * 1e3, deviation, "s--", markersize=3, label="from the fitted line")
    lower.set_xlabel("differential input (mV)")
    lower.set_ylabel("deviation (mV)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: ramp_plot.py RAMP_SAMPLES OUTPUT_PNG LABEL")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
