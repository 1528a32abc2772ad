import math
from pathlib import Path

import numpy as np
import pytest

import measure

cases = Path(__file__).parent / "cases"


# table reader

def test_read_table_good():
    table = measure.read_table(cases / "wrdata_good.dat")
    assert list(table) == ["time", "v(vdd)", "i(v.xtop.vsense)"]
    assert table["time"].tolist() == [0.0, 1e-6, 2e-6]
    assert table["i(v.xtop.vsense)"].tolist() == [0.0, -2.5e-7, 9.99e-6]


def test_read_table_garbled():
    with pytest.raises(ValueError, match="failed"):
        measure.read_table(cases / "wrdata_garbled.dat")


def test_read_table_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-6\n",
    "time v(a)\n0 1\n1e-6 1 2\n",
    "time v(a)\n0 nan\n",
    "time v(a)\n0 inf\n",
])
def test_read_table_bad(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path)


# output error

def test_iout_err_pct():
    assert measure.iout_err_pct([9.5e-6, 10.2e-6, np.array([10e-6, 10.3e-6])]) == pytest.approx(5.0)
    assert measure.iout_err_pct([10.6e-6, 9.9e-6]) == pytest.approx(6.0)


@pytest.mark.parametrize("currents", [[], [np.array([])], [10e-6, math.nan]])
def test_iout_err_pct_bad(currents):
    with pytest.raises(ValueError):
        measure.iout_err_pct(currents)


# settling

t = np.linspace(0.0, 100e-6, 100001)
tau = 2e-6
step = 10e-6 * (1.0 - np.exp(-np.clip(t - 10e-6, 0.0, None) / tau))


def test_settling_exponential():
    assert measure.settling_time(t, step, 10e-6) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert measure.settling_time(t, -step, 10e-6) == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settling_reentry():
    y = np.interp(t, [0, 10e-6, 20e-6, 30e-6, 40e-6, 100e-6], [0, 1.0, 1.0, 1.05, 1.0, 1.0])
    assert measure.settling_time(t, y, 0.0) == pytest.approx(38e-6, rel=1e-6)
    assert measure.settling_time(t, y, 5e-6) == pytest.approx(33e-6, rel=1e-6)


def test_settling_before_start():
    assert measure.settling_time(t, step, 50e-6) == 0.0


def test_settling_never():
    assert measure.settling_time(t, step, 10e-6, final=12e-6) == math.inf


def test_worst_settling():
    fast = 10e-6 * (1.0 - np.exp(-np.clip(t - 10e-6, 0.0, None) / (tau / 2)))
    expected = tau * math.log(100)
    assert measure.worst_settling_time(t, [step, fast], 10e-6) == pytest.approx(expected, rel=1e-4)
    assert measure.worst_settling_time(t, [fast, step], 10e-6) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("args", [
    (t[::-1], step, 10e-6),
    (t[:-1], step, 10e-6),
    (t, step, -1e-6),
    (t, step, 101e-6),
    (t, np.where(t > 50e-6, math.nan, step), 10e-6),
    (t, np.zeros_like(t), 10e-6),
])
def test_settling_bad(args):
    with pytest.raises(ValueError):
        measure.settling_time(*args)


# crossing

def test_crossing_time():
    ramp = np.clip(t / 10e-6, 0.0, 1.0) * 1.8
    assert measure.crossing_time(t, ramp, 1.62) == pytest.approx(9e-6, rel=1e-9)
    triangle = np.interp(t, [0, 20e-6, 40e-6, 60e-6, 100e-6], [0, 1, 0, 1, 0])
    assert measure.crossing_time(t, triangle, 0.5) == pytest.approx(10e-6, rel=1e-9)
    assert measure.crossing_time(t, triangle, 0.5, rising=False) == pytest.approx(30e-6, rel=1e-9)
    with pytest.raises(ValueError):
        measure.crossing_time(t, ramp, 1.9)
    with pytest.raises(ValueError):
        measure.crossing_time(t, ramp, 1.0, rising=False)


# temperature coefficient

temps = np.linspace(-40.0, 85.0, 26)


def linear(ppm):
    return 10e-6 * (1.0 + ppm * 1e-6 * (temps - 25.0))


def test_box_tc():
    # mean temperature is 22.5 C, so the mean current sits 2.5 C of slope below 10 uA
    assert measure.box_tc_ppm(temps, linear(100)) == pytest.approx(100 / (1 - 2.5e-4), rel=1e-9)
    assert measure.box_tc_ppm(temps, linear(-100)) == pytest.approx(100 / (1 + 2.5e-4), rel=1e-9)


def test_worst_box_tc():
    assert measure.worst_box_tc_ppm(temps, [linear(100), linear(50)]) == pytest.approx(100, rel=1e-3)
    assert measure.worst_box_tc_ppm(temps, [linear(50), linear(-100)]) == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("args", [
    ([25.0, 25.0], [10e-6, 11e-6]),
    (temps, linear(100)[:-1]),
    (temps, -linear(100)),
    ([], []),
])
def test_box_tc_bad(args):
    with pytest.raises(ValueError):
        measure.box_tc_ppm(*args)


# line sensitivity

v = np.linspace(1.5, 2.1, 61)


def test_line_sensitivity():
    assert measure.line_sensitivity_pct_per_v(v, 10e-6 * (1 + 0.01 * (v - 1.8))) == pytest.approx(1.0)
    assert measure.line_sensitivity_pct_per_v(v[::-1], 10e-6 * (1 - 0.03 * (v[::-1] - 1.8))) == pytest.approx(3.0)


def test_worst_line_sensitivity():
    low, high = 10e-6 * (1 + 0.01 * (v - 1.8)), 10e-6 * (1 - 0.03 * (v - 1.8))
    assert measure.worst_line_sensitivity(v, [low, high]) == pytest.approx(3.0)
    assert measure.worst_line_sensitivity(v, [high, low]) == pytest.approx(3.0)


def test_line_sensitivity_bad():
    with pytest.raises(ValueError):
        measure.line_sensitivity_pct_per_v(v[v > 1.7], 10e-6 + 0 * v[v > 1.7])
    with pytest.raises(ValueError):
        measure.line_sensitivity_pct_per_v(v, 0 * v)


# supply ripple

def test_ripple():
    assert measure.ripple_pct_per_v(0.5e-6, 10e-6) == pytest.approx(5.0)
    assert measure.ripple_pct_per_v(0.03e-6 + 0.04e-6j, 10e-6, v_ac=0.1) == pytest.approx(5.0)
    assert measure.worst_ripple([0.5e-6, 0.2e-6], [10e-6, 10e-6]) == pytest.approx(5.0)
    assert measure.worst_ripple([0.2e-6, 0.5e-6], [10e-6, 10e-6]) == pytest.approx(5.0)


@pytest.mark.parametrize("i_dc", [0.0, -10e-6, math.nan])
def test_ripple_dead(i_dc):
    with pytest.raises(ValueError):
        measure.ripple_pct_per_v(0.5e-6, i_dc)


# mismatch

def test_pair_mismatch():
    assert measure.pair_mismatch_pct([10.1e-6, 9.9e-6, 10e-6, 10e-6]) == pytest.approx(2.0)
    assert measure.pair_mismatch_pct([9.9e-6, 10.1e-6, 10e-6, 10e-6]) == pytest.approx(-2.0)


@pytest.mark.parametrize("currents", [
    [10e-6, 10e-6, 10e-6],
    [10e-6, 10e-6, 10e-6, 10e-6, 10e-6],
    [10e-6, 0.0, 10e-6, 10e-6],
    [10e-6, math.nan, 10e-6, 10e-6],
])
def test_pair_mismatch_bad(currents):
    with pytest.raises(ValueError):
        measure.pair_mismatch_pct(currents)


def test_repeated_time_stamps_fail():
    # seven digits print three solver steps 20 fs apart as one time
    table = measure.read_table(cases / "wrdata_time_7digits.dat")
    with pytest.raises(measure.MeasureError, match="strictly increasing"):
        measure.settling_time(table["time"], table["iout0"], 0.0)


def test_twelve_digits_keep_the_steps_apart():
    table = measure.read_table(cases / "wrdata_time_12digits.dat")
    settle = measure.settling_time(table["time"], table["iout0"], 0.0)
    assert settle == pytest.approx(25.443e-6, rel=1e-3)


# window mean

def test_window_mean_of_a_ramp():
    t = np.array([0.0, 1e-6, 1.5e-6, 4e-6, 10e-6])
    assert measure.window_mean(t, t * 2e5, 2e-6, 6e-6) == pytest.approx(0.8)
    assert measure.window_mean(t, -t * 2e5, 2e-6, 6e-6) == pytest.approx(-0.8)


def test_window_mean_weights_by_time():
    t = np.array([0.0, 1e-6, 1.01e-6, 1.02e-6, 2e-6])
    y = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    assert measure.window_mean(t, y, 0.0, 2e-6) == pytest.approx(1.02)


@pytest.mark.parametrize("start, stop", [
    (3e-6, 2e-6), (2e-6, 2e-6), (-1e-6, 2e-6), (2e-6, 11e-6), (math.nan, 2e-6),
])
def test_window_mean_bad_window(start, stop):
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        measure.window_mean(t, t, start, stop)


def test_window_mean_bad_series():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        measure.window_mean(t, t[:-1], 1e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.window_mean(t[::-1], t, 1e-6, 2e-6)


# start-up trip margins

def test_trip_margins():
    assert measure.trip_margins_pct(0.2e-6, 0.5e-6, 5e-6) == pytest.approx((150.0, 90.0))
    assert measure.trip_margins_pct(0.2e-6, 0.1e-6, 5e-6) == pytest.approx((-50.0, 98.0))
    assert measure.trip_margins_pct(0.2e-6, 6e-6, 5e-6) == pytest.approx((2900.0, -20.0))


@pytest.mark.parametrize("currents", [
    (5e-6, 0.5e-6, 0.2e-6),
    (0.2e-6, 0.0, 5e-6),
    (-0.2e-6, 0.5e-6, 5e-6),
    (0.2e-6, math.nan, 5e-6),
    (0.2e-6, "0.5u", 5e-6),
])
def test_trip_margins_bad(currents):
    with pytest.raises(ValueError):
        measure.trip_margins_pct(*currents)


def test_worst_relative_error_known():
    measured = np.array([[10e-6, 10e-6], [8e-6, 12e-6]])
    predicted = np.array([[10.1e-6], [7.9e-6]])
    # 1% on the first row, 1.25% and 34.2% on the second
    assert measure.worst_relative_error_pct(predicted, measured) == pytest.approx(100 * (12 - 7.9) / 12)


@pytest.mark.parametrize("first, second", [([9.8e-6, 10.5e-6], [10.2e-6, 9.9e-6]),
                                           ([10.2e-6, 9.9e-6], [9.8e-6, 10.5e-6])])
def test_worst_relative_error_either_order(first, second):
    # the worst is 5% high on one point, whichever way round the lists come
    worst = max(abs(a / 10e-6 - 1) for a in first + second) * 100
    measured = np.full(4, 10e-6)
    assert measure.worst_relative_error_pct(first + second, measured) == pytest.approx(worst)
    assert measure.worst_relative_error_pct(second + first, measured) == pytest.approx(5.0)


def test_worst_relative_error_sign():
    # a model 2% low and one 2% high give the same figure, and a factor of two gives 100%
    assert measure.worst_relative_error_pct([9.8e-6], [10e-6]) == pytest.approx(2.0)
    assert measure.worst_relative_error_pct([10.2e-6], [10e-6]) == pytest.approx(2.0)
    assert measure.worst_relative_error_pct([20e-6], [10e-6]) == pytest.approx(100.0)


@pytest.mark.parametrize("predicted, measured", [
    ([], []),
    ([1e-5, np.nan], [1e-5, 1e-5]),
    ([1e-5, 1e-5], [1e-5, 0.0]),
    ([1e-5, 1e-5, 1e-5], [1e-5, 1e-5]),
    (["a"], [1e-5]),
])
def test_worst_relative_error_bad(predicted, measured):
    with pytest.raises(measure.MeasureError):
        measure.worst_relative_error_pct(predicted, measured)


# compliance

def test_compliance_range_known():
    v = np.linspace(0.0, 1.8, 181)
    # flat to 1.5 V, then 20% a volt down: 1% is lost 0.05 V above the knee
    i = 10e-6 * np.where(v < 1.5, 1.0, 1.0 - 0.2 * (v - 1.5))
    low, high = measure.compliance_range(v, i, 0.7)
    assert low == pytest.approx(0.0)
    assert high == pytest.approx(1.55, abs=0.011)


def test_compliance_range_stops_at_the_first_break():
    v = np.linspace(0.0, 1.8, 19)
    i = np.full(19, 10e-6)
    i[2] = 9.5e-6          # 0.2 V: 5% low
    i[15] = 11e-6          # 1.5 V: 10% high
    assert measure.compliance_range(v, i, 0.7) == (pytest.approx(0.3), pytest.approx(1.4))


@pytest.mark.parametrize("v, i, ref", [
    ([0.0, 0.5, 1.0], [1e-5, np.nan, 1e-5], 0.7),
    ([0.0, 1.0, 0.5], [1e-5, 1e-5, 1e-5], 0.7),
    ([0.0, 0.5, 1.0], [1e-5, 1e-5, 1e-5], 1.5),
    ([0.0, 0.5, 1.0], [0.0, 0.0, 0.0], 0.7),
    ([0.0, 0.5], [1e-5, 1e-5, 1e-5], 0.2),
])
def test_compliance_range_bad(v, i, ref):
    with pytest.raises(measure.MeasureError):
        measure.compliance_range(v, i, ref)
