# ------------------------------------------------------------------
# test_fit.py  --  block fit arithmetic from known answers
# ------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError

BENCH = Path(__file__).resolve().parents[1] / "bench"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fit = load("fit")
loop_skew = load("loop_skew")
VDD = 1.8


# ------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------
def test_passives_of_an_ideal_filter():
    r2, c1, c2, r3, c3 = 4.1e3, 79e-12, 5.2e-12, 6.3e3, 1.45e-12
    omega = 2 * math.pi * 1e6
    s = 1j * omega
    zero = 1 / (1 + s * r2 * c1)
    yctrl = s * c2 + s * c1 / (1 + s * r2 * c1) + 1 / r3
    found = fit.passives(yctrl, 1 / r3, zero, 1 / r3 + s * c3, omega)
    assert found == pytest.approx({"r2_ohm": r2, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}, rel=1e-9)


# ------------------------------------------------------------------
# VCO
# ------------------------------------------------------------------
def ring(frequency, enabled, settle_s, start_error, stop=70e-9, step=1e-12):
    """A clock whose frequency starts start_error off and reaches frequency exactly at settle_s."""
    time = np.arange(0, stop, step)
    error = np.where(time < settle_s, start_error * (1 - (time - enabled) / (settle_s - enabled)), 0.0)
    phase = np.cumsum(np.where(time >= enabled, frequency * (1 + error), 0.0)) * step
    return {"time": time, "v(divclk)": np.where(np.sin(2 * math.pi * phase) > 0, VDD, 0.0) * (time >= enabled),
            "v(en_vco)": np.where(time >= enabled, VDD, 0.0)}


def test_start_time_of_a_settling_ring():
    frequency = 2.4e9
    data = ring(frequency, 1e-9, 21e-9, 0.05)
    # 0.1 % of a 5 % start error is left 0.4 ns before the ramp ends
    assert fit.start_time(data, VDD, frequency) == pytest.approx(19.6e-9, abs=0.3e-9)


def test_start_time_of_a_ring_that_never_settles():
    data = ring(2.4e9, 1e-9, 200e-9, 0.05)
    assert math.isnan(fit.start_time(data, VDD, 2.4e9))


def test_lock_level_between_points():
    table = [(0.6, 2.0e9, 1e-8), (0.8, 2.5e9, 1e-8), (1.0, 2.9e9, 1e-8)]
    assert fit.lock_level(table) == pytest.approx(0.76)


def test_start_near_lock_takes_the_later_point():
    table = [(0.6, 2.0e9, 12e-9), (0.8, 2.5e9, 18e-9), (1.0, 2.9e9, math.nan)]
    assert fit.start_near(table, 0.76) == 18e-9
    with pytest.raises(MeasureError):
        fit.start_near(table, 0.9)


# ------------------------------------------------------------------
# Lock window
# ------------------------------------------------------------------
def test_window_edge():
    assert fit.edge_of([1.0, 1.1, 1.2, 1.3], [True, True, False, False]) == (1.1, 1.2)


@pytest.mark.parametrize("verdicts", [[True, True, True], [False, False, False], [True, False, True]])
def test_window_edge_not_found(verdicts):
    with pytest.raises(MeasureError):
        fit.edge_of([1.0, 1.1, 1.2], verdicts)


# ------------------------------------------------------------------
# Lock-state pulse
# ------------------------------------------------------------------
def test_ideal_pulse_charge():
    reset, skew, up, down = 200e-12, 5e-12, 180e-6, 170e-6
    grid = fit.resample_grid(reset, skew)
    pulse = fit.ideal_pulse(grid, reset, skew, up, down)
    expected = up * (reset + skew) - down * reset
    assert np.trapezoid(pulse, grid) == pytest.approx(expected, rel=1e-3)


def test_ideal_pulse_with_dn_first():
    reset, skew = 200e-12, -5e-12
    grid = fit.resample_grid(reset, skew)
    pulse = fit.ideal_pulse(grid, reset, skew, 1.0, 1.0)
    assert np.trapezoid(pulse, grid) == pytest.approx(skew, rel=1e-3)


def test_component_of_a_short_pulse():
    # A 1 uA pulse of 1 ns gives 2 x 1 uA x 1 ns / 50 ns, times sinc(pi f w), at 20 MHz
    grid = np.linspace(0, 50e-9, 50001)
    width = 1e-9
    current = np.where(grid < width, 1e-6, 0.0)
    expected = 2 * 1e-6 * width / 50e-9 * np.sinc(20e6 * width)
    assert fit.component_20mhz(grid, current) == pytest.approx(expected, rel=1e-3)


# ------------------------------------------------------------------
# Skew bench
# ------------------------------------------------------------------
def test_values_at_each_reference_edge():
    time = np.linspace(0, 1.1e-6, 110001)
    phase = ((time - 5e-9) % 50e-9) / 50e-9
    ref = np.where((time >= 5e-9) & (phase < 0.5), VDD, 0.0)
    ramp = 0.9 + 2e3 * time
    data = {"time": time, "v(ref)": ref, "v(vctrl)": ramp, "v(xlf.zero)": ramp, "v(vtune)": ramp}
    times, values = loop_skew.at_edges(data, VDD)
    assert times.size == loop_skew.CYCLES + 1
    assert times[0] == pytest.approx(5e-9, abs=20e-12)
    assert values["vctrl"][-1] - values["vctrl"][0] == pytest.approx(2e3 * 1e-6, rel=1e-3)
