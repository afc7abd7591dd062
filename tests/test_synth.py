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


def clock(time, frequency, delay=0.0, start=0.0, rise=20e-12):
    phase = np.clip((time - delay) * frequency, 0, None) % 1.0
    edge = rise * frequency
    value = np.clip(np.where(phase < 0.5, phase / edge, (0.5 + edge - phase) / edge), 0, 1) * VDD
    return np.where(time >= start, value, 0.0)


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def run(vco_hz=2.4e9, skew=0.2e-9, stop=0.9e-6, supply=-3e-3):
    time = np.arange(0, stop, 2e-12)
    start = 260e-9
    return {
        "time": time,
        "v(xdut.divclk)": clock(time, vco_hz),
        "v(xdut.ref_pfd)": clock(time, 20e6, delay=11e-9),
        "v(xdut.fb)": clock(time, 20e6, delay=11e-9 + skew, start=start + 40e-9),
        "v(xdut.pfd_en)": step(time, start + 25e-9),
        "v(xdut.start)": step(time, start),
        "v(xdut.vctrl)": np.full(time.size, 0.9),
        "v(xdut.vtune)": np.full(time.size, 0.9),
        "v(lock)": step(time, 700e-9),
        "i(vdd)": np.full(time.size, supply),
    }


def test_frequency_error_of_a_known_run():
    found = synth.figures(run(vco_hz=2.4e9 * (1 + 800e-6)), VDD)
    assert found["freq_error_ppm"] == pytest.approx(800, abs=5)
    assert found["freq_ghz"] == pytest.approx(2.40192, rel=1e-5)


def test_error_is_absolute_for_either_sign():
    assert synth.figures(run(vco_hz=2.4e9 * (1 - 300e-6)), VDD)["freq_error_ppm"] == pytest.approx(300, abs=5)


def test_power_and_control_voltage():
    found = synth.figures(run(supply=-3e-3), VDD)
    assert found["power_mw"] == pytest.approx(5.4)
    assert found["vctrl_v"] == pytest.approx(0.9)


def test_first_pair_skew_either_way():
    assert synth.figures(run(skew=0.2e-9), VDD)["first_edge_skew_ns"] == pytest.approx(0.2, abs=0.01)
    assert synth.figures(run(skew=-0.35e-9), VDD)["first_edge_skew_ns"] == pytest.approx(0.35, abs=0.01)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        synth.figures(run(stop=0.7e-6), VDD)


def test_missing_vector_fails():
    data = run()
    del data["v(xdut.fb)"]
    with pytest.raises(MeasureError):
        synth.figures(data, VDD)
