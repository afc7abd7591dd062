# ------------------------------------------------------------------
# test_synth.py  --  closed-loop figures from a known run
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import MeasureError

spec = importlib.util.spec_from_file_location("synth", Path(__file__).resolve().parents[1] / "bench/synth.py")
synth = importlib.util.module_from_spec(spec)
spec.loader.exec_module(synth)

VDD = 1.8
PRESET = 0.9


def clock(time, frequency, delay=0.0, start=0.0, rise=20e-12):
    phase = np.clip((time - delay) * frequency, 0, None) % 1.0
    edge = rise * frequency
    value = np.clip(np.where(phase < 0.5, phase / edge, (0.5 + edge - phase) / edge), 0, 1) * VDD
    return np.where(time >= start, value, 0.0)


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def run(vco_hz=2.4e9, skew=0.2e-9, stop=0.9e-6, supply=-3e-3, vctrl_move=0.0, vtune_move=0.0):
    time = np.arange(0, stop, 2e-12)
    start = 260e-9
    # The filter moves at 200 ns, and VCTRL jumps 5 mV for a while just after the first compared edge (311 ns).
    moved = np.where(time >= 200e-9, 1.0, 0.0)
    return {
        "time": time,
        "v(xdut.divclk)": clock(time, vco_hz),
        "v(xdut.ref_pfd)": clock(time, 20e6, delay=11e-9),
        "v(xdut.fb)": clock(time, 20e6, delay=11e-9 + skew, start=start + 40e-9),
        "v(xdut.pfd_en)": step(time, start + 25e-9),
        "v(xdut.start)": step(time, start),
        "v(xdut.vctrl)": PRESET + vctrl_move * moved + 5e-3 * ((time >= 312e-9) & (time < 330e-9)),
        "v(xdut.vtune)": PRESET + vtune_move * moved,
        "v(lock)": step(time, 700e-9),
        "i(vdd)": np.full(time.size, supply),
    }


def test_frequency_error_of_a_known_run():
    found = synth.figures(run(vco_hz=2.4e9 * (1 + 800e-6)), VDD, PRESET)
    assert found["freq_error_ppm"] == pytest.approx(800, abs=5)
    assert found["freq_ghz"] == pytest.approx(2.40192, rel=1e-5)


def test_error_is_absolute_for_either_sign():
    assert synth.figures(run(vco_hz=2.4e9 * (1 - 300e-6)), VDD, PRESET)["freq_error_ppm"] == pytest.approx(300, abs=5)


def test_power_and_control_voltage():
    found = synth.figures(run(supply=-3e-3), VDD, PRESET)
    assert found["power_mw"] == pytest.approx(5.4)
    assert found["vctrl_v"] == pytest.approx(0.9)


def test_first_pair_skew_either_way():
    assert synth.figures(run(skew=0.2e-9), VDD, PRESET)["first_edge_skew_ns"] == pytest.approx(0.2, abs=0.01)
    assert synth.figures(run(skew=-0.35e-9), VDD, PRESET)["first_edge_skew_ns"] == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("vctrl_move, vtune_move, expected", [
    (0.4e-3, -0.2e-3, 0.4),
    (0.2e-3, -0.4e-3, -0.4),
    (-0.4e-3, 0.0, -0.4),
    (0.0, 0.0, 0.0),
])
def test_filter_move_is_the_larger_node_before_the_first_edge(vctrl_move, vtune_move, expected):
    found = synth.figures(run(vctrl_move=vctrl_move, vtune_move=vtune_move), VDD, PRESET)
    assert found["filter_move_mv"] == pytest.approx(expected, abs=0.005)


def test_filter_move_is_taken_from_the_preset():
    found = synth.figures(run(vctrl_move=0.4e-3), VDD, PRESET - 1e-3)
    assert found["filter_move_mv"] == pytest.approx(1.4, abs=0.005)


def test_cycle_errors_from_the_divider_start():
    errors = synth.cycle_errors(run(vco_hz=2.4e9 * (1 - 300e-6)), VDD)
    assert len(errors) == 10
    assert errors == pytest.approx([-300] * 10, abs=5)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        synth.figures(run(stop=0.7e-6), VDD, PRESET)


@pytest.mark.parametrize("vector", ["v(xdut.fb)", "v(xdut.vtune)", "v(xdut.vctrl)"])
def test_missing_vector_fails(vector):
    data = run()
    del data[vector]
    with pytest.raises(MeasureError):
        synth.figures(data, VDD, PRESET)


def test_filter_that_never_settles_fails():
    data = run()
    data["v(xdut.vtune)"][data["time"] > 300e-9] = np.nan
    with pytest.raises(MeasureError):
        synth.figures(data, VDD, PRESET)
