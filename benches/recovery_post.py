import os
import sys
from pathlib import Path

import numpy as np

# signoff starts posts as scripts from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gainmatch.measure import MeasurementError, peak_excess, read_log_value, read_wrdata, ready_figures, settling_time

LATE = 2e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    final = read_log_value(folder / "run.log", "vref_op_mv") * 1e-3
    back = read_log_value(folder / "run.log", "event_end_us") * 1e-6
    time, (vref,) = read_wrdata(folder / "recovery.dat", vectors=1)
    if time[-1] < back + LATE:
        raise MeasurementError(f"trace ends at {time[-1] * 1e6:g} us, before {(back + LATE) * 1e6:g} us")
    after = time >= back
    late = np.interp(back + LATE, time, vref)
    figures = {
        "peak_pct": peak_excess(vref[after], final) * 100,
        "error_2ms_pct": abs(late - final) / final * 100,
        **ready_figures(folder / "ready.dat", final),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # A trace that has not settled gives no recovery time, and its row then fails for
    # want of a figure, while the peak and the late error above still stand.
    try:
        recovery = settling_time(time[after] - back, vref[after], final)
    except MeasurementError as error:
        print(f"recovery_post: no recovery_us: {error}", file=sys.stderr)
        return
    print(f"recovery_us = {recovery * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"recovery_post: {error}")
