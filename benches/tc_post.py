import os
import sys
from pathlib import Path

# signoff starts posts as scripts from the project root, so the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gainmatch.measure import MeasurementError, box_tc_ppm, check_sweep, read_wrdata


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    temperatures, (vref,) = read_wrdata(Path(folder) / "tc.dat", vectors=1)
    check_sweep(temperatures, 0.0, 70.0)
    print(f"tc_ppm = {box_tc_ppm(temperatures, vref):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tc_post: {error}")
