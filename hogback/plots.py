# ----------------------------------------------------------------------------
# plots.py  datasheet plots from the charge-level model
# ----------------------------------------------------------------------------
"""python3 -m hogback.plots FOLDER writes the datasheet's PNG plots.

Every curve here is the ideal charge-level model of the channel, not a
transistor simulation, and each plot says so in its title.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hogback import design, section

FS = design.FS


def frequency_plot(path):
    freqs = np.logspace(1, np.log10(0.99 * FS / 2), 400)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(freqs, design.cascade_response_db(freqs), color="tab:blue", label="charge-level model")
    axes.plot([1e3, 1e3], [-6.5, -5.5], color="tab:red", linewidth=4, label="gain at 1 kHz, limits")
    axes.plot([4e3], [-44], marker="v", color="tab:red", linestyle="none", label="4 kHz, at most -44 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-90, 5)
    axes.set_title("Channel response, ideal charge-level model")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def step_plot(path):
    periods = 180
    out = section.cascade([design.capacitors(1), design.capacitors(2)], np.ones(periods))
    time = (np.arange(periods) + 0.5) / FS * 1e3
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.step(time, out, where="post", color="tab:blue")
    axes.set_xlabel("time after release (ms)")
    axes.set_ylabel("output / input step")
    axes.set_title("Step response at the end of ph1, ideal charge-level model")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(folder="doc/img"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency_plot(folder / "response_model.png")
    step_plot(folder / "step_model.png")


if __name__ == "__main__":
    main(*sys.argv[1:])
