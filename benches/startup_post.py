import os
import sys
from pathlib import Path

# signoff starts posts as scripts from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gainmatch.measure import MeasurementError, peak_excess, read_log_value, read_wrdata, ready_figures, settling_time


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    final = read_log_value(Path(folder) / "run.log", "vref_op_mv") * 1e-3
    time, (vref,) = read_wrdata(Path(folder) / "startup.dat", vectors=1)
    figures = {
        "settle_us": settling_time(time, vref, final) * 1e6,
        "peak_pct": peak_excess(vref, final) * 100,
        **ready_figures(Path(folder) / "ready.dat", final),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup_post: {error}")
