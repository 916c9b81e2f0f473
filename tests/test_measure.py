import math
from pathlib import Path

import numpy as np
import pytest

from gainmatch.measure import (
    MeasurementError,
    box_tc_ppm,
    event_instant,
    last_rise,
    lowest_while_ready,
    peak_excess,
    read_log_value,
    read_wrdata,
    ready_high,
    ready_rise,
    settling_time,
    sigma_interval,
    sigma_over_mean,
)

CASES = Path(__file__).parent / "cases"
TEMPERATURES = np.arange(0.0, 70.1, 5.0)
TIME = np.linspace(0.0, 1e-3, 1001)


# box temperature coefficient

@pytest.mark.parametrize("slope_ppm", [50.0, -50.0])
def test_box_tc_line_either_slope(slope_ppm):
    vref = 0.6 * (1 + slope_ppm * 1e-6 * (TEMPERATURES - 35.0))
    assert box_tc_ppm(TEMPERATURES, vref) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize(
    "vref",
    [
        [0.603, 0.597, 0.606],
        [0.606, 0.597, 0.603],
        [0.603, 0.606, 0.597],
        [0.597, 0.606, 0.603],
    ],
    ids=["max-end", "max-start", "min-end", "min-start"],
)
def test_box_tc_extremes_anywhere(vref):
    assert box_tc_ppm([0.0, 35.0, 70.0], vref) == pytest.approx(213.5738, rel=1e-6)


def test_box_tc_bow():
    # 1.225 mV of bow on a mean of 599.533 mV
    vref = 0.6 - 1e-6 * (TEMPERATURES - 35.0) ** 2
    assert box_tc_ppm(TEMPERATURES, vref) == pytest.approx(29.1894, rel=1e-5)


def test_box_tc_uses_sweep_span():
    assert box_tc_ppm([20.0, 30.0, 60.0], [0.600, 0.603, 0.600]) == pytest.approx(124.792, rel=1e-5)


def test_box_tc_same_in_volts_and_millivolts():
    vref = [0.603, 0.597, 0.606]
    assert box_tc_ppm([0.0, 35.0, 70.0], np.multiply(vref, 1e3)) == pytest.approx(213.5738, rel=1e-6)


@pytest.mark.parametrize(
    "temperatures, vref, message",
    [
        ([], [], "empty"),
        ([0.0, 35.0, 70.0], [0.6, 0.6], "differ in length"),
        ([0.0, 35.0], [0.6, 0.6], "at least 3"),
        ([0.0, 35.0, math.nan], [0.6, 0.6, 0.6], "non-finite"),
        ([0.0, 35.0, 70.0], [0.6, math.inf, 0.6], "non-finite"),
        ([70.0, 35.0, 0.0], [0.6, 0.6, 0.6], "strictly increasing"),
        ([0.0, 35.0, 35.0, 70.0], [0.6, 0.6, 0.6, 0.6], "strictly increasing"),
        ([0.0, 35.0, 70.0], [0.0, 0.0, 0.0], "not positive"),
        ([0.0, 35.0, 70.0], [-0.6, -0.61, -0.6], "not positive"),
    ],
)
def test_box_tc_rejects(temperatures, vref, message):
    with pytest.raises(MeasurementError, match=message):
        box_tc_ppm(temperatures, vref)


# sigma over mean

def test_sigma_over_mean_sample_deviation():
    assert sigma_over_mean([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(math.sqrt(2.5) / 3.0, rel=1e-12)
    assert sigma_over_mean([5.0, 1.0, 4.0, 2.0, 3.0]) == pytest.approx(0.527046, rel=1e-6)


def test_sigma_over_mean_pair():
    assert sigma_over_mean([0.594, 0.606]) == pytest.approx(0.0141421, rel=1e-5)
    assert sigma_over_mean([0.606, 0.594]) == pytest.approx(0.0141421, rel=1e-5)


@pytest.mark.parametrize(
    "samples, message",
    [
        ([], "empty"),
        ([0.6], "at least 2"),
        ([0.6, math.nan, 0.6], "non-finite"),
        ([0.0, 0.0], "not positive"),
        ([-0.6, 0.5], "not positive"),
    ],
)
def test_sigma_over_mean_rejects(samples, message):
    with pytest.raises(MeasurementError, match=message):
        sigma_over_mean(samples)


def test_sigma_interval_thirty_samples():
    # 30 samples: the true sigma lies within 0.796 and 1.344 of the sample's, at 95 %
    samples = 0.6 + 0.003 * np.sin(np.arange(30))
    ratio = sigma_over_mean(samples)
    low, high = sigma_interval(samples)
    assert low / ratio == pytest.approx(0.7964, abs=1e-3)
    assert high / ratio == pytest.approx(1.3443, abs=1e-3)


def test_sigma_interval_narrows_with_samples():
    few = sigma_interval(0.6 + 0.003 * np.sin(np.arange(30)))
    many = sigma_interval(0.6 + 0.003 * np.sin(np.arange(300)))
    assert many[1] - many[0] < 0.5 * (few[1] - few[0])


@pytest.mark.parametrize("confidence", [0, 1, 1.5])
def test_sigma_interval_rejects_confidence(confidence):
    with pytest.raises(MeasurementError, match="confidence"):
        sigma_interval([0.6, 0.61, 0.62], confidence)


# settling time

def test_settling_exponential_from_below():
    vref = 0.6 * (1 - np.exp(-TIME / 50e-6))
    assert settling_time(TIME, vref, 0.6) == pytest.approx(230.26e-6, abs=1e-6)


def test_settling_exponential_from_above():
    vref = 0.6 * (1 + np.exp(-TIME / 50e-6))
    assert settling_time(TIME, vref, 0.6) == pytest.approx(230.26e-6, abs=1e-6)


def test_settling_interpolates_coarse_steps():
    time = np.linspace(0.0, 1e-3, 101)
    vref = 0.6 * (1 - np.exp(-time / 50e-6))
    assert settling_time(time, vref, 0.6) == pytest.approx(230.26e-6, abs=1e-6)


def test_settling_scales_with_time_constant():
    vref = 0.6 * (1 - np.exp(-TIME / 100e-6))
    assert settling_time(TIME, vref, 0.6) == pytest.approx(460.52e-6, abs=1e-6)


def test_settling_band_argument():
    vref = 0.6 * (1 - np.exp(-TIME / 50e-6))
    assert settling_time(TIME, vref, 0.6, band=0.02) == pytest.approx(50e-6 * math.log(50), abs=1e-6)


def test_settling_counted_from_first_point():
    vref = 0.6 * (1 - np.exp(-TIME / 50e-6))
    assert settling_time(TIME + 2e-3, vref, 0.6) == pytest.approx(230.26e-6, abs=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
def test_settling_late_excursion(sign):
    vref = 0.6 * (1 - np.exp(-TIME / 20e-6))
    vref[(TIME >= 300e-6) & (TIME <= 310e-6)] += sign * 0.01
    settle = settling_time(TIME, vref, 0.6)
    assert 310e-6 < settle < 311e-6


def test_settling_inside_band_throughout():
    assert settling_time(TIME, np.full_like(TIME, 0.6), 0.6) == 0.0


def test_settling_other_expected_value():
    vref = 1.2 * (1 - np.exp(-TIME / 50e-6))
    assert settling_time(TIME, vref, 1.2, expected=1.2) == pytest.approx(230.26e-6, abs=1e-6)


def test_settling_flat_zero_with_dead_final():
    with pytest.raises(MeasurementError, match="not within 3%"):
        settling_time(TIME, np.zeros_like(TIME), 0.0)


def test_settling_flat_zero_against_operating_point():
    with pytest.raises(MeasurementError, match="trace ends at"):
        settling_time(TIME, np.zeros_like(TIME), 0.6)


def test_settling_logarithmic_creep():
    # creeps by 1 mV/ms toward the operating point and ends 3 mV short of it
    vref = (1 - np.exp(-TIME / 5e-6)) * (0.597 + 1e-3 * np.log((TIME + 1e-6) / (1e-3 + 1e-6)))
    assert np.gradient(vref, TIME)[-1] == pytest.approx(1.0, rel=0.01)
    assert np.all(np.abs(vref[TIME > 100e-6] - 0.6) < 0.006)
    with pytest.raises(MeasurementError, match="trace ends at"):
        settling_time(TIME, vref, 0.6)


def test_settling_still_moving():
    vref = 0.6 + 0.6 * 0.002 * (TIME - TIME[-1]) / 100e-6
    with pytest.raises(MeasurementError, match="still moves"):
        settling_time(TIME, vref, 0.6)


def test_settling_slow_drift_accepted():
    time = np.linspace(0.0, 3e-3, 3001)
    vref = 0.6 + 0.6 * 0.0005 * (time - time[-1]) / 100e-6
    assert settling_time(time, vref, 0.6) == pytest.approx(1e-3, abs=1e-6)


@pytest.mark.parametrize("final, accepted", [(0.585, True), (0.615, True), (0.58, False), (0.62, False)])
def test_settling_final_window(final, accepted):
    vref = final * (1 - np.exp(-TIME / 50e-6))
    if accepted:
        assert settling_time(TIME, vref, final) == pytest.approx(230.26e-6, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="not within 3%"):
            settling_time(TIME, vref, final)


def test_settling_never_in_band():
    vref = np.full_like(TIME, 0.6 * 1.0008)
    with pytest.raises(MeasurementError, match="never stays"):
        settling_time(TIME, vref, 0.6, band=0.0005)


@pytest.mark.parametrize(
    "time, vref, final, message",
    [
        (TIME[:50], np.full(50, 0.6), 0.6, "shorter"),
        (TIME, np.full(10, 0.6), 0.6, "differ in length"),
        (TIME[::-1], np.full_like(TIME, 0.6), 0.6, "strictly increasing"),
        (TIME, np.full_like(TIME, math.nan), 0.6, "non-finite"),
        (TIME, np.full_like(TIME, 0.6), math.nan, "not finite"),
    ],
)
def test_settling_rejects(time, vref, final, message):
    with pytest.raises(MeasurementError, match=message):
        settling_time(time, vref, final)


# wrdata reader

# peak above the final value

def test_peak_overshoot():
    vref = 0.6 + 0.03 * np.exp(-((TIME - 2e-4) / 2e-5) ** 2)
    assert peak_excess(vref, 0.6) == pytest.approx(0.05, rel=1e-3)


def test_peak_from_below_is_negative():
    vref = 0.6 * (1 - np.exp(-TIME / 5e-5))
    assert peak_excess(vref, 0.6) == pytest.approx(0.0, abs=1e-6)
    assert peak_excess(vref[:10], 0.6) == pytest.approx(-0.835, abs=1e-3)


def test_peak_ignores_a_dip():
    vref = 0.6 - 0.03 * np.exp(-((TIME - 2e-4) / 2e-5) ** 2)
    assert peak_excess(vref, 0.6) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.63, 0.612), (0.612, 0.63)])
def test_peak_takes_the_higher_of_two(first, second):
    vref = np.full(TIME.size, 0.6)
    vref[100] = first
    vref[600] = second
    assert peak_excess(vref, 0.6) == pytest.approx(0.05)


def test_peak_against_its_final_value():
    vref = np.full(TIME.size, 0.59)
    vref[300] = 0.6195
    assert peak_excess(vref, 0.59) == pytest.approx(0.05)


@pytest.mark.parametrize(
    "vref, final, message",
    [
        (np.full(10, 0.6), 0.0, "not within 3%"),
        (np.full(10, 0.6), math.nan, "not finite"),
        (np.array([0.6, math.inf]), 0.6, "non-finite"),
        (np.array([]), 0.6, "empty"),
        (["0.6", "x"], 0.6, "not numbers"),
    ],
)
def test_peak_rejects(vref, final, message):
    with pytest.raises(MeasurementError, match=message):
        peak_excess(vref, final)


def test_wrdata_one_vector():
    temperatures, (vref,) = read_wrdata(CASES / "tc_three_points.txt", vectors=1)
    assert temperatures.tolist() == [0.0, 35.0, 70.0]
    assert vref.tolist() == [0.601, 0.598, 0.604]


def test_wrdata_two_vectors():
    temperatures, vectors = read_wrdata(CASES / "two_vectors.txt")
    assert temperatures.tolist() == [0.0, 35.0, 70.0]
    assert vectors.shape == (2, 3)
    assert vectors[0].tolist() == [0.601, 0.598, 0.604]
    assert vectors[1].tolist() == [1.8, 1.8, 1.8]


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such file"),
        ("empty.txt", "empty"),
        ("blank.txt", "empty"),
        ("garbled.txt", "garbled.txt:3: not numeric"),
        ("ragged.txt", "ragged.txt:2: 1 columns"),
        ("not_finite.txt", "non-finite"),
        ("odd_columns.txt", "x y pairs"),
        ("scale_mismatch.txt", "differs from the first scale"),
    ],
)
def test_wrdata_rejects(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


def test_wrdata_vector_count():
    with pytest.raises(MeasurementError, match="2 vectors, expected 1"):
        read_wrdata(CASES / "two_vectors.txt", vectors=1)


# log reader

def test_log_last_value():
    assert read_log_value(CASES / "run_ok.txt", "vref_op_mv") == 601.75
    assert read_log_value(CASES / "run_ok.txt", "idd_ua") == 1.12


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.txt", "no such file"),
        ("empty.txt", "empty"),
        ("run_missing.txt", "no line 'vref_op_mv = number'"),
        ("run_garbled.txt", "not a number"),
        ("run_unit.txt", "not a number"),
    ],
)
def test_log_rejects(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_log_value(CASES / name, "vref_op_mv")


# reference-good output

def test_ready_high_widened_by_a_sample():
    ready = np.array([0.0, 0.0, 1.8, 0.0, 0.0])
    assert ready_high(ready, np.full(5, 1.8)).tolist() == [False, True, True, True, False]


def test_ready_high_against_half_the_supply():
    vdd = np.array([1.8, 1.8, 1.0, 1.0, 1.0, 1.8, 1.8])
    ready = np.array([0.0, 0.0, 0.0, 0.6, 0.0, 0.0, 0.0])
    assert ready_high(ready, vdd).tolist() == [False, False, True, True, True, False, False]


def test_ready_high_not_without_supply():
    assert not ready_high(np.array([-1e-13, 0.0, 0.04]), np.array([-2e-13, 0.0, 0.05])).any()


def test_lowest_while_ready_ignores_low_ready():
    vref = np.array([0.6, 0.6, 0.3, 0.3, 0.6, 0.597])
    ready = np.array([1.8, 0.0, 0.0, 0.0, 0.0, 1.8])
    assert lowest_while_ready(vref, ready, np.full(6, 1.8), 0.6) == pytest.approx(-0.005)


def test_lowest_while_ready_takes_the_sample_beside_an_edge():
    vref = np.array([0.6, 0.59, 0.3, 0.3])
    ready = np.array([1.8, 1.8, 0.0, 0.0])
    assert lowest_while_ready(vref, ready, np.full(4, 1.8), 0.6) == pytest.approx(-0.5)


def test_lowest_while_ready_never_high():
    with pytest.raises(MeasurementError, match="never high"):
        lowest_while_ready(np.full(4, 0.6), np.zeros(4), np.full(4, 1.8), 0.6)


def test_last_rise_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    supply = np.array([1.8, 1.0, 1.0, 1.8, 1.8])
    assert last_rise(time, supply, 1.62) == pytest.approx(2.775)


def test_last_rise_none_above():
    assert last_rise(np.arange(3.0), np.full(3, 1.8), 1.62) is None


def test_ready_rise_after_the_last_low():
    time = np.arange(0.0, 10.0)
    ready = np.array([1.8, 0, 0, 1.8, 0, 0, 1.8, 1.8, 1.8, 1.8])
    assert ready_rise(time, ready, np.full(10, 1.8), 2.0) == pytest.approx(4.0)


def test_ready_rise_high_throughout():
    assert ready_rise(np.arange(5.0), np.full(5, 1.8), np.full(5, 1.8), 2.0) == 0.0


def test_ready_rise_low_at_the_end():
    with pytest.raises(MeasurementError, match="low at the end"):
        ready_rise(np.arange(5.0), np.array([1.8, 1.8, 1.8, 1.8, 0.0]), np.full(5, 1.8), 2.0)


def test_event_instant_later_of_supply_and_pd():
    time = np.arange(0.0, 10.0)
    supply = np.array([1.8, 1.0, 1.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])
    vdd = supply - 1e-4
    pd = np.array([0, 0, 0, 0, 1.8, 1.8, 0, 0, 0, 0])
    assert event_instant(time, supply, vdd, pd) == pytest.approx(6.0)
    assert event_instant(time, supply, vdd, np.zeros(10)) == pytest.approx(2.775, abs=1e-3)


def test_event_instant_source_ending_on_the_range():
    time = np.arange(0.0, 4.0)
    supply = np.array([0.0, 0.81, 1.62, 1.62])
    assert event_instant(time, supply, supply, np.zeros(4)) == pytest.approx(1.0 + 0.8099 / 0.81, rel=1e-6)


def test_event_instant_pd_high_at_the_end():
    with pytest.raises(MeasurementError, match="pd is high"):
        event_instant(np.arange(3.0), np.full(3, 1.8), np.full(3, 1.8), np.array([0, 1.8, 1.8]))
