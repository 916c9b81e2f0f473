"""Sigma over mean from the folder of a many-sample op run; doc/plots.py draws its histogram.

    make mismatch      (signoff sim ... op --samples 300 --out build/mismatch)
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gainmatch.measure import MeasurementError, read_log_value, sigma_interval, sigma_over_mean


def sample_values(folder):
    runs = sorted((folder / "spec" / "op").glob("tt_sample_*"), key=lambda run: int(run.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasurementError(f"{folder}: no sample runs")

    # every sample must give a figure
    return np.array([read_log_value(run / "run.log", "vref_mv") for run in runs])


def main(folder):
    values = sample_values(Path(folder))
    ratio = sigma_over_mean(values)
    low, high = sigma_interval(values)
    print(f"samples = {values.size}")
    print(f"mean_mv = {values.mean():.3f}")
    print(f"min_mv = {values.min():.3f}")
    print(f"max_mv = {values.max():.3f}")
    print(f"sigma_mean_pct = {ratio * 100:.4f}")
    print(f"interval_95_pct = {low * 100:.4f} to {high * 100:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (IndexError, MeasurementError) as error:
        sys.exit(f"mismatch: {error}")
