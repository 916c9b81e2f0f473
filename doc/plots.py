"""Draws the datasheet's curves from the run folders of a sign-off run.

    signoff run signoff/gainmatch.toml && python3 doc/plots.py
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gainmatch.measure import read_wrdata

RUNS = Path("build/signoff/gainmatch/spec")
CORNERS = ["tt", "slow", "fast", "sf_cold"]


def temperature_plot(target):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        temperature, (vref,) = read_wrdata(RUNS / "tc" / corner / "tc.dat", vectors=1)
        axes.plot(temperature, vref * 1e3, marker="o", markersize=3, label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


def startup_plot(target):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for folder in sorted((RUNS / "startup").iterdir()):
        time, (vref,) = read_wrdata(folder / "startup.dat", vectors=1)
        axes.plot(time * 1e6, vref * 1e3, linewidth=1, label=folder.name.replace("_temp_", " ").replace("_", " "))
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("Vref (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    temperature_plot("doc/vref_temperature.png")
    startup_plot("doc/startup.png")
