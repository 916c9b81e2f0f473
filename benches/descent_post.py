import os
import sys
from pathlib import Path

import numpy as np

# signoff starts posts as scripts from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gainmatch.measure import MeasurementError, read_log_value, read_wrdata, ready_high, trace_ready_figures


def supply_at_first(time, vdd, mask, label):
    found = np.flatnonzero(mask)
    if not found.size:
        raise MeasurementError(f"{label} never happens on the descent")
    return vdd[found[0]]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    final = read_log_value(folder / "run.log", "vref_op_mv") * 1e-3
    time, (vref, supply, vdd, ready, pd, limit) = read_wrdata(folder / "ready.dat", vectors=6)

    # the way down, to the lowest supply
    down = np.arange(time.size) <= np.argmin(supply)
    ready_fall = supply_at_first(time, vdd, down & ~ready_high(ready, vdd), "ready falling")
    band = supply_at_first(time, vdd, down & (vref < 0.99 * final), "Vref leaving its band")
    fired = supply_at_first(time, vdd, down & (limit > vdd / 2), "the limit detector firing")
    print(f"ready_fall_v = {ready_fall:.4g}")
    print(f"band_v = {band:.4g}")
    print(f"limit_v = {fired:.4g}")
    print(f"ready_margin_mv = {(ready_fall - band) * 1e3:.4g}")
    for name, value in trace_ready_figures(time, vref, supply, vdd, ready, pd, final).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"descent_post: {error}")
