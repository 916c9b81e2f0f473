"""The model's records from the folders that make model leaves.

    make model      (build/model/temperature, build/model/grid, build/model/terms)
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gainmatch.measure import MeasurementError, box_tc_ppm

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CORNERS = ["tt", "slow", "fast", "sf_cold"]


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{log}: {match.group(1)} is not a number") from None
    if not found:
        raise MeasurementError(f"{log}: no figures")
    return found


def runs(folder, bench):
    """(corner, vdd, temperature, figures) of every run of one bench."""
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise MeasurementError(f"{bench_folder}: no such run folder")
    found = []
    for run in sorted(bench_folder.iterdir()):
        log = run / "command.log"
        if not log.is_file():
            raise MeasurementError(f"{run}: no command.log")
        header = (run / "header.spice").read_text()
        temperature = float(re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE).group(1))
        vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE).group(1))
        corner = re.sub(r"_(vdd|temp)_.*$", "", run.name)
        found.append((corner, vdd, temperature, figures(log)))
    if not found:
        raise MeasurementError(f"{bench_folder}: no runs")
    return found


def temperature_curves(folder):
    """For each corner: temperatures, Vref as simulated and with the resistor coefficient (mV)."""
    curves = {}
    for corner, _, temperature, values in runs(Path(folder) / "temperature", "model_blocks"):
        curves.setdefault(corner, []).append((temperature, values["vref_mv"], values["vref_silicon_mv"]))
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise MeasurementError(f"no model runs at {', '.join(missing)}")
    return {corner: np.array(sorted(points)).T for corner, points in curves.items()}


def main(folder):
    folder = Path(folder)
    print("model, Vref over temperature (mV), as simulated / with the resistor coefficient")
    for corner, (temperature, simulated, silicon) in temperature_curves(folder).items():
        print(
            f"  {corner}: {simulated.min():.2f} to {simulated.max():.2f}, box {box_tc_ppm(temperature, simulated):.1f} ppm/C"
            f" / {silicon.min():.2f} to {silicon.max():.2f}, box {box_tc_ppm(temperature, silicon):.1f} ppm/C"
        )

    grid = runs(folder / "grid", "model_blocks")
    vref = np.array([values["vref_mv"] for _, _, _, values in grid])
    print(f"model, tt over {len(grid)} points of supply and temperature: {vref.min():.2f} to {vref.max():.2f} mV")
    by_temperature = {}
    for _, vdd, temperature, values in grid:
        by_temperature.setdefault(temperature, []).append((vdd, values["vref_mv"]))
    slopes = []
    for temperature, points in sorted(by_temperature.items()):
        supply, values = np.array(sorted(points)).T
        slopes.append(np.polyfit(supply, values, 1)[0])
    print(f"  supply slope {min(slopes):.3f} to {max(slopes):.3f} mV/V")

    terms = figures(folder / "terms" / "spec" / "model_terms" / "tt" / "command.log")
    print("model, sigma/mean at tt (%)")
    for name, value in terms.items():
        if name.startswith("sigma_"):
            print(f"  {name[6:-4]}: {value:.4f}")
    print("model, noise at 1 kHz at tt (uV/rtHz)")
    for name, value in terms.items():
        if name.startswith("noise_"):
            print(f"  {name[6:-3]}: {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/model")
    except (MeasurementError, OSError, AttributeError) as error:
        sys.exit(f"model records: {error}")
