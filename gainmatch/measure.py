import math
import re
from pathlib import Path

import numpy as np

FINAL_TOLERANCE = 0.03
END_TOLERANCE = 0.001
QUIET_WINDOW = 100e-6
QUIET_TOLERANCE = 0.001


class MeasurementError(ValueError):
    pass


def _finite_array(values, label):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{label} are not numbers: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{label} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{label} are empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{label} hold a non-finite value")
    return array


def _curve(x, y, x_label, y_label, minimum_points):
    x = _finite_array(x, x_label)
    y = _finite_array(y, y_label)
    if x.size != y.size:
        raise MeasurementError(f"{x_label} and {y_label} differ in length ({x.size} and {y.size})")
    if x.size < minimum_points:
        raise MeasurementError(f"need at least {minimum_points} points, got {x.size}")
    if not np.all(np.diff(x) > 0):
        raise MeasurementError(f"{x_label} are not strictly increasing")
    return x, y


def box_tc_ppm(temperatures, values):
    temperatures, values = _curve(temperatures, values, "temperatures", "values", 3)
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"mean value {mean:g} is not positive")
    span = temperatures[-1] - temperatures[0]
    return (values.max() - values.min()) / (mean * span) * 1e6


def check_sweep(temperatures, start, stop, tolerance=0.01):
    temperatures = _finite_array(temperatures, "temperatures")
    if abs(temperatures[0] - start) > tolerance or abs(temperatures[-1] - stop) > tolerance:
        raise MeasurementError(
            f"sweep runs from {temperatures[0]:g} to {temperatures[-1]:g} C, not {start:g} to {stop:g} C"
        )


def sigma_over_mean(samples):
    samples = _finite_array(samples, "samples")
    if samples.size < 2:
        raise MeasurementError(f"need at least 2 samples, got {samples.size}")
    mean = samples.mean()
    if mean <= 0:
        raise MeasurementError(f"mean {mean:g} is not positive")
    return samples.std(ddof=1) / mean


def sigma_interval(samples, confidence=0.95):
    """Bounds on the true sigma/mean from a sample, by the chi-square law of the variance."""
    from scipy.stats import chi2

    ratio = sigma_over_mean(samples)
    if not 0 < confidence < 1:
        raise MeasurementError(f"confidence {confidence} is not between 0 and 1")
    freedom = np.asarray(samples).size - 1
    tail = (1 - confidence) / 2
    low = ratio * math.sqrt(freedom / chi2.ppf(1 - tail, freedom))
    high = ratio * math.sqrt(freedom / chi2.ppf(tail, freedom))
    return low, high


def settling_time(time, values, final, band=0.01, expected=0.6):
    time, values = _curve(time, values, "times", "values", 2)
    if not math.isfinite(final):
        raise MeasurementError(f"final value {final} is not finite")
    if not band > 0:
        raise MeasurementError(f"band {band} is not positive")

    # a dead or misbiased core gives no figure
    if abs(final - expected) > FINAL_TOLERANCE * expected:
        raise MeasurementError(f"final value {final:g} V is not within {FINAL_TOLERANCE:.0%} of {expected:g} V")
    if abs(values[-1] - final) > END_TOLERANCE * final:
        raise MeasurementError(
            f"trace ends at {values[-1]:g} V, not within {END_TOLERANCE:.1%} of the final value {final:g} V"
        )

    # still moving at the end
    window_start = time[-1] - QUIET_WINDOW
    if window_start < time[0]:
        raise MeasurementError(f"trace is shorter than its {QUIET_WINDOW * 1e6:g} us quiet window")
    inside = time > window_start
    window = np.append(values[inside], np.interp(window_start, time, values))
    movement = window.max() - window.min()
    if movement >= QUIET_TOLERANCE * final:
        raise MeasurementError(
            f"trace still moves by {movement * 1e3:g} mV over its last {QUIET_WINDOW * 1e6:g} us"
        )

    # last exit from the band
    outside = np.flatnonzero(np.abs(values - final) > band * final)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise MeasurementError(f"trace never stays within {band:.2%} of {final:g} V")
    edge = final * (1 + band) if values[last] > final else final * (1 - band)
    step = (edge - values[last]) / (values[last + 1] - values[last])
    crossing = time[last] + step * (time[last + 1] - time[last])
    return crossing - time[0]


def peak_excess(values, final, expected=0.6):
    """Highest value of a trace above its final value, as a fraction of the final value."""
    values = _finite_array(values, "values")
    if not math.isfinite(final):
        raise MeasurementError(f"final value {final} is not finite")
    if abs(final - expected) > FINAL_TOLERANCE * expected:
        raise MeasurementError(f"final value {final:g} V is not within {FINAL_TOLERANCE:.0%} of {expected:g} V")
    return (values.max() - final) / final


def _text_lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return path, text.splitlines()


def read_wrdata(path, vectors=None):
    path, lines = _text_lines(path)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value: {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where line 1 has {len(rows[0])}")
        rows.append(row)

    table = np.array(rows)
    if table.shape[1] % 2:
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected x y pairs")
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasurementError(f"{path}: column {column + 1} differs from the first scale column")
    found = table.shape[1] // 2
    if vectors is not None and found != vectors:
        raise MeasurementError(f"{path}: {found} vectors, expected {vectors}")
    return scale, table[:, 1::2].T


def read_log_value(path, name):
    path, lines = _text_lines(path)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$")
    value = None
    for number, line in enumerate(lines, start=1):
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number: {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite: {match.group(1)!r}")
    if value is None:
        raise MeasurementError(f"{path}: no line '{name} = number'")
    return value


# below this ready reads low at any supply, so that a block without supply is not ready
READY_FLOOR = 0.05


def ready_high(ready, vdd):
    """Samples where ready reads high against half the block's supply, each widened by one
    sample either side, so that an edge between two samples is never missed."""
    ready = _finite_array(ready, "ready")
    vdd = _finite_array(vdd, "supply")
    if ready.size != vdd.size:
        raise MeasurementError(f"ready and supply differ in length ({ready.size} and {vdd.size})")
    high = (ready > vdd / 2) & (ready > READY_FLOOR)
    widened = high.copy()
    widened[1:] |= high[:-1]
    widened[:-1] |= high[1:]
    return widened


def lowest_while_ready(vref, ready, vdd, final, expected=0.6):
    """Lowest Vref while ready is high, against the final value, as a fraction of it."""
    vref = _finite_array(vref, "values")
    if abs(final - expected) > FINAL_TOLERANCE * expected:
        raise MeasurementError(f"final value {final:g} V is not within {FINAL_TOLERANCE:.0%} of {expected:g} V")
    high = ready_high(ready, vdd)
    if high.size != vref.size:
        raise MeasurementError(f"ready and values differ in length ({high.size} and {vref.size})")
    if not high.any():
        raise MeasurementError("ready is never high")
    return (vref[high].min() - final) / final


def last_rise(time, values, level):
    """Time of the last crossing of a level from below, or None if the trace never is below it."""
    time, values = _curve(time, values, "times", "values", 2)
    below = values < level
    if not below.any():
        return None
    last = np.flatnonzero(below)[-1]
    if last == values.size - 1:
        raise MeasurementError(f"trace ends below {level:g}")
    step = (level - values[last]) / (values[last + 1] - values[last])
    return time[last] + step * (time[last + 1] - time[last])


def ready_rise(time, ready, vdd, start):
    """Time from start to the point after which ready stays high to the end of the trace."""
    time = _finite_array(time, "times")
    ready = np.asarray(ready, dtype=float)
    high = (ready > np.asarray(vdd, dtype=float) / 2) & (ready > READY_FLOOR)
    if high.size != time.size:
        raise MeasurementError(f"ready and times differ in length ({high.size} and {time.size})")
    if not high[-1]:
        raise MeasurementError("ready is low at the end of the trace")
    low = np.flatnonzero(~high)
    rise = time[low[-1] + 1] if low.size else time[0]
    return max(rise - start, 0.0)


# the source ends exactly on 1.62 V at the slow corner
IN_RANGE = 1.62 - 1e-4


def event_instant(time, supply, vdd, pd):
    """The later of the supply's last rise into the operating range and pd's last fall."""
    time = _finite_array(time, "times")
    instants = [time[0]]
    rise = last_rise(time, supply, IN_RANGE)
    if rise is not None:
        instants.append(rise)
    pd_high = np.flatnonzero(np.asarray(pd, dtype=float) > np.asarray(vdd, dtype=float) / 2)
    if pd_high.size:
        if pd_high[-1] == time.size - 1:
            raise MeasurementError("pd is high at the end of the trace")
        instants.append(time[pd_high[-1] + 1])
    return max(instants)


def ready_figures(path, final):
    """The lowest Vref while ready is high, in %, and the rise of ready after the event, in us,
    from a trace of vref, the supply source, the block's supply, ready and pd."""
    time, (vref, supply, vdd, ready, pd) = read_wrdata(path, vectors=5)
    return trace_ready_figures(time, vref, supply, vdd, ready, pd, final)


def trace_ready_figures(time, vref, supply, vdd, ready, pd, final):
    return {
        "ready_vref_pct": lowest_while_ready(vref, ready, vdd, final) * 100,
        "ready_rise_us": ready_rise(time, ready, vdd, event_instant(time, supply, vdd, pd)) * 1e6,
    }
