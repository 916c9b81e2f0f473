"""Draws the datasheet's curves from the run folders of a sign-off run, of make
mismatch and of make model, or only the curves named after RUNS.

    signoff run signoff/gainmatch.toml && make mismatch model && python3 doc/plots.py [RUNS [CURVE ...]]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import MaxNLocator, NullFormatter, ScalarFormatter

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gainmatch.measure import MeasurementError, read_log_value, read_wrdata, sigma_over_mean

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch import sample_values
from model_records import figures, temperature_curves

RUNS = Path("build/signoff/gainmatch/spec")
MISMATCH = Path("build/mismatch")
MODEL = Path("build/model")
CORNERS = ["tt", "slow", "fast", "sf_cold"]

# depths as the dip_recovery row spells them, which names the run folders
DIPS = ["1.0", "0.5", "0"]
DIP_LINES = {"1.0": "-", "0.5": "--", "0": ":"}
RECOVERY_WINDOW = 600e-6


def bench_folder(runs, bench):
    folder = runs / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    return folder


def corner_colors():
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return dict(zip(CORNERS, cycle))


def temperature_plot(runs, model, target):
    folder = bench_folder(runs, "tc")
    curves = temperature_curves(model)
    colors = corner_colors()
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for corner in CORNERS:
        temperature, (vref,) = read_wrdata(folder / corner / "tc.dat", vectors=1)
        axes.plot(temperature, vref * 1e3, marker="o", markersize=3, linestyle="none", color=colors[corner])
        model_temperature, simulated, silicon = curves[corner]
        axes.plot(model_temperature, simulated, color=colors[corner], linewidth=1)
        axes.plot(model_temperature, silicon, color=colors[corner], linewidth=1, linestyle="--")
    handles = [Line2D([], [], color=colors[corner], label=corner) for corner in CORNERS]
    handles += [
        Line2D([], [], color="0.3", marker="o", markersize=3, linestyle="none", label="transistors, extracted core"),
        Line2D([], [], color="0.3", linewidth=1, label="model, as simulated"),
        Line2D([], [], color="0.3", linewidth=1, linestyle="--", label="model, resistor coefficient"),
    ]
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.grid(alpha=0.3)
    axes.legend(handles=handles, fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


def mismatch_plot(samples, model, target):
    values = sample_values(samples)
    ratio = sigma_over_mean(values)
    terms = figures(model / "terms" / "spec" / "model_terms" / "tt" / "command.log")
    if "sigma_mean_pct" not in terms:
        raise MeasurementError("the model's terms hold no sigma_mean_pct")
    predicted = terms["sigma_mean_pct"] / 100
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(values, bins=24, density=True, color="0.7", edgecolor="white", label=f"{values.size} samples, {100 * ratio:.4f} %")
    mean = values.mean()
    grid = np.linspace(values.min(), values.max(), 200)
    sigma = predicted * mean
    density = np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))
    axes.plot(grid, density, color="black", linewidth=1, label=f"model, {100 * predicted:.4f} %")
    axes.set_xlabel("Vref at tt (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def startup_plot(runs, target):
    folders = sorted(path for path in bench_folder(runs, "startup").iterdir() if path.is_dir())
    if not folders:
        raise MeasurementError(f"{runs / 'startup'}: no runs in it")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for folder in folders:
        time, (vref,) = read_wrdata(folder / "startup.dat", vectors=1)
        axes.plot(time * 1e6, vref * 1e3, linewidth=1, label=folder.name.replace("_temp_", " ").replace("_", " "))
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("Vref (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


def rejection_plot(runs, target):
    folder = bench_folder(runs, "psrr")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        frequency, (rejection,) = read_wrdata(folder / corner / "psrr.dat", vectors=1)
        axes.semilogx(frequency, rejection, linewidth=1, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


def noise_plot(runs, target):
    folder = bench_folder(runs, "noise")
    frequency, (restored, kit_only) = read_wrdata(folder / "tt" / "noise.dat", vectors=2)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(frequency, restored * 1e6, marker="o", markersize=3, label="resistor noise restored")
    axes.loglog(frequency, kit_only * 1e6, marker="o", markersize=3, label="kit models alone")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/rtHz)")

    # the density spans less than a decade, so decade ticks would leave the axis bare
    axes.yaxis.set_major_locator(MaxNLocator(6, steps=[1, 2, 5, 10]))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(target)


def supply_events_plot(runs, target):
    folder = bench_folder(runs, "supply_dip")
    corners = [corner for corner in CORNERS if any((folder / f"{corner}_dip_{dip}").is_dir() for dip in DIPS)]
    if not corners:
        raise MeasurementError(f"{folder}: no run of any corner in it")
    colors = corner_colors()

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in corners:
        runs_of_corner = [folder / f"{corner}_dip_{dip}" for dip in DIPS]
        operating_point = read_log_value(runs_of_corner[0] / "run.log", "vref_op_mv")
        axes.axhspan(operating_point * 0.99, operating_point * 1.01, color=colors[corner], alpha=0.12, linewidth=0)
        for dip, run in zip(DIPS, runs_of_corner):
            back = read_log_value(run / "run.log", "event_end_us") * 1e-6
            time, (vref,) = read_wrdata(run / "recovery.dat", vectors=1)
            after = (time >= back) & (time <= back + RECOVERY_WINDOW)
            axes.plot(
                (time[after] - back) * 1e6,
                vref[after] * 1e3,
                color=colors[corner],
                linestyle=DIP_LINES[dip],
                linewidth=1,
            )

    # one key for the corners' colours and one for the depths' lines
    handles = [Line2D([], [], color=colors[corner], label=corner) for corner in corners]
    handles += [Line2D([], [], color="black", linestyle=DIP_LINES[dip], label=f"dip to {dip} V") for dip in DIPS]
    handles.append(Patch(color="grey", alpha=0.3, linewidth=0, label="1 % of the operating point"))
    axes.set_xlim(0, RECOVERY_WINDOW * 1e6)
    axes.set_xlabel("time after the supply returns (us)")
    axes.set_ylabel("Vref (mV)")
    axes.grid(alpha=0.3)
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


def event_plot(runs, target):
    """Vref after a sag that reaches the VBE loop's limit and after pd falls, at each corner."""
    events = [
        ("supply_sag", "{corner}_sag_1.2", "after a 400 us sag to 1.2 V"),
        ("powerdown", "{corner}_temp_0", "after pd falls, 0 C"),
    ]
    colors = corner_colors()
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for axis, (bench, name, title) in zip(axes, events):
        folder = bench_folder(runs, bench)
        found = False
        for corner in CORNERS:
            run = folder / name.format(corner=corner)
            if not run.is_dir():
                continue
            found = True
            operating_point = read_log_value(run / "run.log", "vref_op_mv")
            back = read_log_value(run / "run.log", "event_end_us") * 1e-6
            time, (vref,) = read_wrdata(run / "recovery.dat", vectors=1)
            after = (time >= back) & (time <= back + RECOVERY_WINDOW)
            axis.axhspan(operating_point * 0.99, operating_point * 1.01, color=colors[corner], alpha=0.12, linewidth=0)
            axis.plot((time[after] - back) * 1e6, vref[after] * 1e3, color=colors[corner], linewidth=1, label=corner)
        if not found:
            raise MeasurementError(f"{folder}: no run of any corner in it")
        axis.set_title(title, fontsize=9)
        axis.set_xlim(0, RECOVERY_WINDOW * 1e6)
        axis.set_xlabel("time after the event ends (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Vref (mV)")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(target)


def ready_plot(runs, target):
    """ready against Vref and the supply through a start, a sag and a pd pulse at tt."""
    events = [
        ("startup", "tt_temp_0", "start from a 10 us ramp", (0, 800e-6)),
        ("supply_sag", "tt_sag_1.2", "400 us sag to 1.2 V", (50e-6, 850e-6)),
        ("powerdown", "tt_temp_0", "1 ms pd pulse", (50e-6, 1800e-6)),
    ]
    figure, axes = plt.subplots(2, 3, figsize=(8, 4.2), dpi=100, sharex="col", gridspec_kw={"height_ratios": [2, 1]})
    for column, (bench, name, title, (start, stop)) in enumerate(events):
        run = bench_folder(runs, bench) / name
        operating_point = read_log_value(run / "run.log", "vref_op_mv")
        time, (vref, supply, vdd, ready, pd) = read_wrdata(run / "ready.dat", vectors=5)
        shown = (time >= start) & (time <= stop)
        microseconds = time[shown] * 1e6
        top, bottom = axes[0, column], axes[1, column]
        top.axhspan(operating_point * 0.99, operating_point * 1.01, color="grey", alpha=0.2, linewidth=0)
        top.plot(microseconds, vref[shown] * 1e3, linewidth=1, color="C0")
        top.set_ylim(operating_point * 0.9, operating_point * 1.05)
        top.set_title(title, fontsize=9)
        top.grid(alpha=0.3)
        bottom.plot(microseconds, vdd[shown], linewidth=1, color="C7", label="vdd")
        bottom.plot(microseconds, ready[shown], linewidth=1, color="C2", label="ready")
        if pd.any():
            bottom.plot(microseconds, pd[shown], linewidth=1, color="C3", linestyle="--", label="pd")
        bottom.set_xlabel("time (us)")
        bottom.grid(alpha=0.3)
    axes[0, 0].set_ylabel("Vref (mV)")
    axes[1, 0].set_ylabel("V")
    handles = [Line2D([], [], color=color, linestyle=style, label=label) for color, style, label in
               [("C7", "-", "vdd"), ("C2", "-", "ready"), ("C3", "--", "pd")]]
    handles.append(Patch(color="grey", alpha=0.3, linewidth=0, label="1 % of the operating point"))
    axes[1, 1].legend(handles=handles, fontsize=6, loc="center")
    figure.tight_layout()
    figure.savefig(target)


def main(runs, names):
    curves = {
        "vref_temperature": lambda target: temperature_plot(runs, MODEL, target),
        "mismatch": lambda target: mismatch_plot(MISMATCH, MODEL, target),
        "startup": lambda target: startup_plot(runs, target),
        "psrr": lambda target: rejection_plot(runs, target),
        "noise": lambda target: noise_plot(runs, target),
        "supply_events": lambda target: supply_events_plot(runs, target),
        "events": lambda target: event_plot(runs, target),
        "ready": lambda target: ready_plot(runs, target),
    }
    unknown = set(names) - set(curves)
    if unknown:
        raise MeasurementError(f"no curve named {', '.join(sorted(unknown))}")
    for name in names or curves:
        curves[name](f"doc/{name}.png")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS, sys.argv[2:])
    except MeasurementError as error:
        sys.exit(f"plots: {error}")
