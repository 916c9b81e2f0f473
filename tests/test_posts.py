import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TC_POST = "benches/tc_post.py"
STARTUP_POST = "benches/startup_post.py"
RECOVERY_POST = "benches/recovery_post.py"


def run_post(script, folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
    )


def write_wrdata(path, x, y):
    path.write_text("".join(f" {a:.8e}  {b:.8e} \n" for a, b in zip(x, y)))


def write_vectors(path, time, *vectors):
    path.write_text("".join("".join(f" {t:.8e}  {value:.8e} " for value in row) + "\n" for t, *row in zip(time, *vectors)))


def write_ready(folder, time, vref, supply=None, ready=None, pd=None):
    supply = np.full(time.size, 1.8) if supply is None else supply
    ready = supply.copy() if ready is None else ready
    pd = np.zeros(time.size) if pd is None else pd
    write_vectors(folder / "ready.dat", time, vref, supply, supply - 1e-4, ready, pd)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def assert_refused(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# tc post

@pytest.mark.parametrize("slope_ppm", [50.0, -50.0])
def test_tc_post_line(tmp_path, slope_ppm):
    temperatures = np.arange(0.0, 70.1, 5.0)
    write_wrdata(tmp_path / "tc.dat", temperatures, 0.6 * (1 + slope_ppm * 1e-6 * (temperatures - 35.0)))
    assert figure(run_post(TC_POST, tmp_path), "tc_ppm") == pytest.approx(50.0, rel=1e-3)


def test_tc_post_extremes(tmp_path):
    shutil.copy(CASES / "tc_three_points.txt", tmp_path / "tc.dat")
    assert figure(run_post(TC_POST, tmp_path), "tc_ppm") == pytest.approx(142.62, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 60.0), (10.0, 70.0), (-40.0, 125.0)])
def test_tc_post_wrong_sweep(tmp_path, start, stop):
    temperatures = np.linspace(start, stop, 8)
    write_wrdata(tmp_path / "tc.dat", temperatures, np.full(8, 0.6))
    assert_refused(run_post(TC_POST, tmp_path), "sweep runs from")


@pytest.mark.parametrize(
    "case, reason",
    [
        (None, "no such file"),
        ("empty.txt", "empty"),
        ("garbled.txt", "not numeric"),
        ("ragged.txt", "columns"),
        ("two_vectors.txt", "2 vectors"),
    ],
)
def test_tc_post_bad_input(tmp_path, case, reason):
    if case:
        shutil.copy(CASES / case, tmp_path / "tc.dat")
    assert_refused(run_post(TC_POST, tmp_path), reason)


def test_tc_post_without_folder():
    assert_refused(run_post(TC_POST, None), "SIGNOFF_DIR")


# startup post

def write_startup(folder, vref, final_mv=600.0, time_step=1e-6):
    time = np.arange(vref.size) * time_step
    write_wrdata(folder / "startup.dat", time, vref)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    write_ready(folder, time, vref, supply, np.where(time > 300e-6, supply, 0.0))
    if final_mv is not None:
        (folder / "run.log").write_text(f"Circuit: startup bench\nvref_op_mv = {final_mv}\n")


def test_startup_post_exponential(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, 0.6 * (1 - np.exp(-time / 50e-6)))
    assert figure(run_post(STARTUP_POST, tmp_path), "settle_us") == pytest.approx(230.26, abs=1.0)


def test_startup_post_overshoot(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, 0.6 * (1 + np.exp(-time / 100e-6)))
    assert figure(run_post(STARTUP_POST, tmp_path), "settle_us") == pytest.approx(460.52, abs=1.0)


def test_startup_post_peak(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, 0.6 * (1 + 0.1 * np.exp(-time / 100e-6)))
    result = run_post(STARTUP_POST, tmp_path)
    assert figure(result, "peak_pct") == pytest.approx(10.0, abs=0.01)
    assert figure(result, "ready_rise_us") == pytest.approx(300.0 - 9.0, abs=1.1)
    assert len(result.stdout.splitlines()) == 4


def test_startup_post_flat_zero(tmp_path):
    write_startup(tmp_path, np.zeros(1001))
    assert_refused(run_post(STARTUP_POST, tmp_path), "trace ends at")


def test_startup_post_dead_operating_point(tmp_path):
    write_startup(tmp_path, np.zeros(1001), final_mv=0.0)
    assert_refused(run_post(STARTUP_POST, tmp_path), "not within 3%")


def test_startup_post_creep(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, (1 - np.exp(-time / 5e-6)) * (0.597 + 1e-3 * np.log((time + 1e-6) / (1e-3 + 1e-6))))
    assert_refused(run_post(STARTUP_POST, tmp_path), "trace ends at")


def test_startup_post_missing_final(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, 0.6 * (1 - np.exp(-time / 50e-6)), final_mv=None)
    shutil.copy(CASES / "run_missing.txt", tmp_path / "run.log")
    assert_refused(run_post(STARTUP_POST, tmp_path), "no line 'vref_op_mv = number'")


def test_startup_post_garbled_final(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, 0.6 * (1 - np.exp(-time / 50e-6)), final_mv=None)
    shutil.copy(CASES / "run_garbled.txt", tmp_path / "run.log")
    assert_refused(run_post(STARTUP_POST, tmp_path), "not a number")


def test_startup_post_missing_log(tmp_path):
    time = np.arange(1001) * 1e-6
    write_startup(tmp_path, 0.6 * (1 - np.exp(-time / 50e-6)), final_mv=None)
    assert_refused(run_post(STARTUP_POST, tmp_path), "no such file")


@pytest.mark.parametrize(
    "case, reason",
    [
        (None, "no such file"),
        ("empty.txt", "empty"),
        ("garbled.txt", "not numeric"),
        ("ragged.txt", "columns"),
    ],
)
def test_startup_post_bad_trace(tmp_path, case, reason):
    (tmp_path / "run.log").write_text("vref_op_mv = 600.0\n")
    if case:
        shutil.copy(CASES / case, tmp_path / "startup.dat")
    assert_refused(run_post(STARTUP_POST, tmp_path), reason)


# recovery post

def write_recovery(folder, time, vref, final_mv=600.0, end_us=700.0):
    write_wrdata(folder / "recovery.dat", time, vref)
    write_ready(folder, time, vref)
    (folder / "run.log").write_text(f"vref_op_mv = {final_mv}\nevent_end_us = {end_us}\n")


def event(time, end, before=0.0, overshoot=0.0):
    """Flat before the event ends, then an overshoot that decays with 50 us."""
    after = np.clip(time - end, 0, None)
    return np.where(time < end, 0.6 + before, 0.6 * (1 + overshoot * np.exp(-after / 50e-6)))


def test_recovery_post_overshoot(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    write_recovery(tmp_path, time, event(time, 700e-6, before=0.1, overshoot=0.05))
    result = run_post(RECOVERY_POST, tmp_path)
    assert figure(result, "peak_pct") == pytest.approx(5.0, abs=0.01)
    assert figure(result, "recovery_us") == pytest.approx(80.47, abs=1.0)
    assert figure(result, "error_2ms_pct") == pytest.approx(0.0, abs=1e-6)


def test_recovery_post_counts_from_the_event(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    write_recovery(tmp_path, time, event(time, 900e-6, overshoot=0.05), end_us=900.0)
    assert figure(run_post(RECOVERY_POST, tmp_path), "recovery_us") == pytest.approx(80.47, abs=1.0)


def test_recovery_post_late_error(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    vref = 0.6 * (1 + 0.01 * np.exp(-np.clip(time - 700e-6, 0, None) / 0.5e-3))
    write_recovery(tmp_path, time, vref)
    assert figure(run_post(RECOVERY_POST, tmp_path), "error_2ms_pct") == pytest.approx(100 * 0.01 * np.exp(-4), rel=1e-3)


def test_recovery_post_from_below(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    write_recovery(tmp_path, time, event(time, 700e-6, before=-0.3, overshoot=-0.2))
    result = run_post(RECOVERY_POST, tmp_path)
    assert figure(result, "peak_pct") == pytest.approx(0.0, abs=1e-3)
    assert figure(result, "recovery_us") == pytest.approx(149.8, abs=1.0)


def test_recovery_post_unsettled_trace(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    vref = 0.6 * (1 + 0.01 * np.exp(-np.clip(time - 700e-6, 0, None) / 2e-3))
    write_recovery(tmp_path, time, vref)
    result = run_post(RECOVERY_POST, tmp_path)
    assert figure(result, "peak_pct") == pytest.approx(1.0, abs=1e-3)
    assert figure(result, "error_2ms_pct") == pytest.approx(100 * 0.01 * np.exp(-1), rel=1e-3)
    assert "recovery_us" not in result.stdout
    assert "no recovery_us" in result.stderr


def test_recovery_post_short_trace(tmp_path):
    time = np.arange(0, 2.5e-3, 1e-6)
    write_recovery(tmp_path, time, event(time, 700e-6, overshoot=0.05))
    assert_refused(run_post(RECOVERY_POST, tmp_path), "before 2700 us")


def test_recovery_post_missing_event_end(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    write_wrdata(tmp_path / "recovery.dat", time, event(time, 700e-6, overshoot=0.05))
    (tmp_path / "run.log").write_text("vref_op_mv = 600.0\n")
    assert_refused(run_post(RECOVERY_POST, tmp_path), "no line 'event_end_us = number'")


@pytest.mark.parametrize("case, reason", [(None, "no such file"), ("garbled.txt", "not numeric")])
def test_recovery_post_bad_trace(tmp_path, case, reason):
    (tmp_path / "run.log").write_text("vref_op_mv = 600.0\nevent_end_us = 700\n")
    if case:
        shutil.copy(CASES / case, tmp_path / "recovery.dat")
    assert_refused(run_post(RECOVERY_POST, tmp_path), reason)


def test_recovery_post_ready_through_a_sag(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    supply = np.where((time > 300e-6) & (time < 700e-6), 1.2, 1.8)
    vref = np.where((time > 310e-6) & (time < 750e-6), 0.45, 0.6)
    vref[305] = 0.597
    ready = np.where((time > 306e-6) & (time < 1000e-6), 0.0, supply)
    write_wrdata(tmp_path / "recovery.dat", time, vref)
    write_ready(tmp_path, time, vref, supply, ready)
    (tmp_path / "run.log").write_text("vref_op_mv = 600.0\nevent_end_us = 700\n")
    result = run_post(RECOVERY_POST, tmp_path)
    assert figure(result, "ready_vref_pct") == pytest.approx(-0.5, abs=1e-6)
    assert figure(result, "ready_rise_us") == pytest.approx(300.0, abs=1.1)


def test_recovery_post_ready_high_in_the_sag(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    supply = np.where((time > 300e-6) & (time < 700e-6), 1.2, 1.8)
    vref = np.where((time > 310e-6) & (time < 750e-6), 0.45, 0.6)
    write_wrdata(tmp_path / "recovery.dat", time, vref)
    write_ready(tmp_path, time, vref, supply)
    (tmp_path / "run.log").write_text("vref_op_mv = 600.0\nevent_end_us = 700\n")
    result = run_post(RECOVERY_POST, tmp_path)
    assert figure(result, "ready_vref_pct") == pytest.approx(-25.0, abs=1e-6)
    assert figure(result, "ready_rise_us") == pytest.approx(0.0)


def test_recovery_post_missing_ready(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    write_recovery(tmp_path, time, event(time, 700e-6, overshoot=0.05))
    (tmp_path / "ready.dat").unlink()
    assert_refused(run_post(RECOVERY_POST, tmp_path), "ready.dat: no such file")


def test_recovery_post_ready_low_at_the_end(tmp_path):
    time = np.arange(0, 3.0e-3, 1e-6)
    vref = event(time, 700e-6, overshoot=0.05)
    write_recovery(tmp_path, time, vref)
    write_ready(tmp_path, time, vref, ready=np.where(time < 100e-6, 1.8, 0.0))
    assert_refused(run_post(RECOVERY_POST, tmp_path), "ready is low at the end")
