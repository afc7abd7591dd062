# ------------------------------------------------------------------
# test_waveform.py  --  known answers for the waveform measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.ngspice import simulated_times
from measure.waveform import (MeasureError, crossings, cycle_frequencies, error_ppm, first_after, largest,
                              mean_between, mean_frequency, mean_power, read_table)


def square(frequency, stop, step=1e-12, delay=0.0, vdd=1.8, rise=20e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    edge = rise * frequency
    value = np.clip(np.where(phase < 0.5, phase / edge, (0.5 + edge - phase) / edge), 0, 1) * vdd
    return time, value


# ------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------
def test_frequency_of_a_known_clock():
    time, value = square(2.4e9, 20e-9)
    edges = crossings(time, value, 0.9, "rise")
    assert mean_frequency(edges, 2e-9, 18e-9) == pytest.approx(2.4e9, rel=1e-6)


def test_half_and_double_frequency_are_told_apart():
    time, value = square(1.2e9, 20e-9)
    found = mean_frequency(crossings(time, value, 0.9), 1e-9, 19e-9)
    assert abs(error_ppm(found, 2.4e9) + 5e5) < 10


def test_rise_and_fall_are_not_swapped():
    time, value = square(100e6, 30e-9, delay=1e-9)
    rise, fall = crossings(time, value, 0.9, "rise"), crossings(time, value, 0.9, "fall")
    assert rise[0] == pytest.approx(1e-9 + 10e-12, abs=1e-12)
    assert first_after(fall, rise[0]) == pytest.approx(1e-9 + 5e-9 + 10e-12, abs=1e-12)


def test_sign_of_frequency_error():
    assert error_ppm(2.4024e9, 2.4e9) == pytest.approx(1000.0)
    assert error_ppm(2.3976e9, 2.4e9) == pytest.approx(-1000.0)


def test_cycle_frequencies_follow_a_step():
    slow_t, slow_v = square(2.0e9, 50e-9)
    fast_t, fast_v = square(2.5e9, 50e-9)
    edges = np.concatenate((crossings(slow_t, slow_v, 0.9)[:50], 25e-9 + crossings(fast_t, fast_v, 0.9)))
    found = cycle_frequencies(edges, [0.0, 20e-9, 30e-9, 45e-9])
    assert found[0] == pytest.approx(2.0e9, rel=1e-6)
    assert found[2] == pytest.approx(2.5e9, rel=1e-6)


def test_alternating_periods_are_averaged_in_pairs():
    periods = np.tile([410e-12, 420e-12], 40)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    assert mean_frequency(edges, 0, edges[-2], multiple=2) == pytest.approx(1 / 415e-12, rel=1e-9)
    assert mean_frequency(edges, 0, edges[-2]) != pytest.approx(1 / 415e-12, rel=1e-6)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        mean_frequency(np.array([1e-9, 2e-9]), 0, 3e-9)


def test_multiple_below_one_fails():
    with pytest.raises(MeasureError):
        mean_frequency(np.arange(10) * 1e-9, 0, 10e-9, multiple=0)


def test_first_after():
    assert first_after([1e-9, 3e-9, 5e-9], 2e-9) == 3e-9
    with pytest.raises(MeasureError):
        first_after([1e-9], 2e-9)


# ------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------
def test_mean_of_a_ramp_and_of_a_step():
    time = np.linspace(0, 1e-6, 1001)
    assert mean_between(time, time * 1e6, 0, 1e-6) == pytest.approx(0.5)
    step = np.where(time < 0.25e-6, 0.0, 2.0)
    assert mean_between(time, step, 0.5e-6, 1e-6) == pytest.approx(2.0)
    assert mean_between(time, step, 0, 1e-6) == pytest.approx(1.5, abs=2e-3)


def test_power_from_supply_current():
    time = np.linspace(0, 1e-6, 11)
    assert mean_power(time, np.full(11, 2e-3), 1.8, 0, 1e-6) * 1e3 == pytest.approx(3.6)


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.5], -0.5),
    ([-0.5, 0.2], -0.5),
    ([0.5, -0.2], 0.5),
    ([-0.2, 0.5], 0.5),
    ([0.3], 0.3),
])
def test_largest_keeps_its_sign_in_either_order(values, expected):
    assert largest(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [[0.1, 0.2]]])
def test_largest_of_nothing_or_garbage_fails(values):
    with pytest.raises(MeasureError):
        largest(values)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        mean_between(np.linspace(0, 1, 11), np.zeros(11), 0.5, 2.0)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out) i(vdd)\n 0 0 -1e-3\n 1e-9 1.8 -2e-3\n 2e-9 0 -1e-3\n")
    table = read_table(path)
    assert list(table) == ["time", "v(out)", "i(vdd)"]
    assert table["i(vdd)"][1] == -2e-3


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n0 0\n",
    "v(out) time\n0 0\n1 1\n",
    "time v(out)\n0 0\n1e-9 nan\n",
    "time v(out)\n0 0\n1e-9 abc\n",
    "time v(out)\n0 0\n1e-9 1 2\n",
    "time v(out)\n1e-9 0\n0 1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


# ------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------
def test_simulated_times_in_order():
    text = " Reference value :  6.22725e-08\r Reference value :  1.19271e-07\rNo. of Data Rows : 9027\n"
    assert simulated_times(text) == [6.22725e-08, 1.19271e-07]


@pytest.mark.parametrize("text", ["", "Reference value : \n", "Reference value : abc\n", "value = 1e-9\n"])
def test_log_without_simulated_times(text):
    assert simulated_times(text) == []
