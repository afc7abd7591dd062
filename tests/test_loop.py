# ------------------------------------------------------------------
# test_loop.py  --  known answers for the loop model and its figures
# ------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/model_params"
TARGET_HZ = 2.4e9
REF_HZ = 20e6
ENABLE_S = 2e-9


def trace_of(errors_ppm, start=10e-9):
    """A trace whose reference cycles have the given period errors, the first row opening the first cycle."""
    errors = np.asarray(errors_ppm, float)
    time = start + np.arange(errors.size + 1) / REF_HZ
    frequency = np.concatenate(([0.0], TARGET_HZ / (1 + errors * 1e-6)))
    return {"time_s": time, "frequency_hz": frequency, "vctrl_v": np.full(time.size, 0.75)}


# ------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------
def test_lock_time_is_the_end_of_the_last_cycle_outside():
    trace = trace_of([5000] * 20 + [1000] * 20 + [100] * 40)
    assert loop.lock_time_s(trace, ENABLE_S, TARGET_HZ) == pytest.approx(10e-9 + 40 / REF_HZ - ENABLE_S, abs=1e-15)


def test_lock_time_takes_either_sign_and_a_late_excursion():
    errors = [-3000] * 10 + [150] * 30 + [-250] + [-150] * 30
    trace = trace_of(errors)
    assert loop.lock_time_s(trace, ENABLE_S, TARGET_HZ) == pytest.approx(10e-9 + 41 / REF_HZ - ENABLE_S, abs=1e-15)


def test_lock_tolerance_edges():
    inside = trace_of([201] * 5 + [199] * 20)
    assert loop.lock_time_s(inside, 0.0, TARGET_HZ) == pytest.approx(10e-9 + 5 / REF_HZ, abs=1e-15)


def test_a_stopped_vco_is_outside():
    trace = trace_of([0] * 30)
    trace["frequency_hz"][1:6] = 0.0
    assert loop.lock_time_s(trace, 0.0, TARGET_HZ) == pytest.approx(10e-9 + 5 / REF_HZ, abs=1e-15)


def test_a_run_that_never_settles_raises():
    with pytest.raises(MeasureError, match="never settles"):
        loop.lock_time_s(trace_of([1000] * 30 + [300] * 5), ENABLE_S, TARGET_HZ)


def test_a_settled_stretch_too_short_to_judge_raises():
    with pytest.raises(MeasureError, match="never settles"):
        loop.lock_time_s(trace_of([1000] * 30 + [50] * 5), ENABLE_S, TARGET_HZ)


# ------------------------------------------------------------------
# LOCK
# ------------------------------------------------------------------
def events_of(*changes):
    return sorted([(0.0, "lock", 0), (ENABLE_S, "enable", 1)] + list(changes))


def test_lock_rise_and_the_error_there():
    trace = trace_of([900] * 30 + [-400] * 10 + [20] * 30)
    rise_at = 10e-9 + 35 / REF_HZ
    rise, error = loop.lock_rise(trace, events_of((rise_at, "lock", 1)), ENABLE_S, TARGET_HZ)
    assert rise == pytest.approx(rise_at - ENABLE_S)
    assert error == pytest.approx(-400, abs=1e-6)


def test_a_lock_that_never_rises_raises():
    with pytest.raises(MeasureError, match="lock never went to 1"):
        loop.lock_rise(trace_of([0] * 20), events_of(), ENABLE_S, TARGET_HZ)


def test_lock_drop_after_the_last_reference_edge():
    trace = trace_of([0] * 40)
    last = trace["time_s"][-1]
    fb_edges = [(last + delay, "fb", level) for delay, level in ((-1e-9, 1), (20e-9, 0), (45e-9, 1), (70e-9, 0),
                                                                 (100e-9, 1), (120e-9, 1), (130e-9, 0), (160e-9, 1))]
    events = events_of((1e-6, "lock", 1), (last + 120e-9, "lock", 0), *fb_edges)
    drop, edges = loop.lock_drop_s(trace, events)
    assert drop == pytest.approx(120e-9)
    assert edges == 3


def test_lock_drop_needs_lock_high_and_a_fall():
    trace = trace_of([0] * 40)
    last = trace["time_s"][-1]
    with pytest.raises(MeasureError, match="not high"):
        loop.lock_drop_s(trace, events_of((last + 1e-9, "lock", 1)))
    with pytest.raises(MeasureError, match="never went to 0"):
        loop.lock_drop_s(trace, events_of((1e-6, "lock", 1)))


def test_divider_start():
    assert loop.divider_start_s(events_of((258e-9, "start", 1)), ENABLE_S) == pytest.approx(256e-9)


# ------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------
def phase_record(amplitude_rad, cycles=64, step=1e-9, drift=3e-4):
    time = 4e-6 + np.arange(round(cycles / REF_HZ / step) + 1) * step
    phase = amplitude_rad * np.sin(2 * math.pi * REF_HZ * time + 0.7)
    phase += 0.3 * amplitude_rad * np.cos(4 * math.pi * REF_HZ * time) + 5e-3 * np.exp(-(time - 4e-6) / 0.3e-6)
    return time, phase / (2 * math.pi) + drift * REF_HZ * time


@pytest.mark.parametrize("sideband", [-40.0, -55.0])
def test_spur_of_a_known_sine(sideband):
    time, phase = phase_record(2 * 10 ** (sideband / 20))
    assert loop.spur_dbc(time, phase, REF_HZ) == pytest.approx(sideband, abs=0.05)


def test_spur_needs_64_cycles_at_a_fixed_step():
    time, phase = phase_record(1e-3, cycles=63)
    with pytest.raises(MeasureError, match="fewer than 64"):
        loop.spur_dbc(time, phase, REF_HZ)
    time, phase = phase_record(1e-3)
    time[10] += 0.2e-9
    with pytest.raises(MeasureError, match="fixed step"):
        loop.spur_dbc(time, phase, REF_HZ)


def running_sums(time, current):
    middle = (time[1:] + time[:-1]) / 2
    charge = current(middle) * np.diff(time)
    omega = 2 * math.pi * REF_HZ
    return (np.concatenate(([0.0], np.cumsum(charge * np.cos(omega * middle)))),
            np.concatenate(([0.0], np.cumsum(charge * np.sin(omega * middle)))))


def test_current_component_of_a_sine_on_a_level():
    fine = 4e-6 + np.arange(64 * 500 + 1) * 0.1e-9
    cosine, sine = running_sums(fine, lambda t: 3e-6 + 140e-9 * np.cos(2 * math.pi * REF_HZ * t - 1.1))
    assert loop.current_component_a(fine[::10], cosine[::10], sine[::10], REF_HZ) == pytest.approx(140e-9, rel=1e-4)


def test_current_component_of_a_short_pulse():
    fine = 4e-6 + np.arange(64 * 500 + 1) * 0.1e-9
    charge = 10e-15
    cosine, sine = running_sums(fine, lambda t: np.where(((t - 4e-6) * REF_HZ) % 1 < 0.004, charge / 0.2e-9, 0.0))
    assert loop.current_component_a(fine[::10], cosine[::10], sine[::10], REF_HZ) == pytest.approx(
        2 * charge * REF_HZ, rel=1e-3)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
def test_garbled_or_missing_traces_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        loop.read_columns(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time_s vctrl_v\n1e-9 0.9\n2e-9 zz\n")
    with pytest.raises(MeasureError, match="unreadable"):
        loop.read_columns(bad)
    bad.write_text("time_s vctrl_v\n1e-9 0.9\n2e-9\n")
    with pytest.raises(MeasureError, match="do not match"):
        loop.read_columns(bad)
    bad.write_text("time_s signal\n1e-9 lock 1\n")
    with pytest.raises(MeasureError, match="header"):
        loop.read_events(bad)


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1.7, 2.6, 2.2), (2.6, 2.2, 1.7)])
def test_lock_time_is_the_worst_start(model, order):
    figures = {f"lock_time_{start}_us": value for start, value in zip(("hold", "ground", "supply"), order)}
    assert model.worst(figures, "lock_time", "us") == 2.6
    del figures["lock_time_ground_us"]
    with pytest.raises(MeasureError, match="missing"):
        model.worst(figures, "lock_time", "us")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """The model compiled from source, and its runner."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed, so the model cannot be checked")
    subprocess.run(["make", "-s", "-C", str(ROOT), "model-build"], check=True)
    sys.path.insert(0, str(ROOT / "bench"))
    import model as bench
    return bench


def flat_pump(folder, current):
    """The hand-written case with a pump of constant currents and no lock-state pulse."""
    shutil.copytree(CASE, folder)
    (folder / "pump_table.txt").write_text(f"0 {current} {current}\n1.8 {current} {current}\n")
    (folder / "pulse_table.txt").write_text("0 0\n50e-9 0\n")
    return folder


def test_filter_ramps_at_current_over_total_capacitance(model, tmp_path):
    # No fb edge comes, so UP stays high from the first REF edge and the pump's current is constant.
    params = flat_pump(tmp_path / "params", 100e-6)
    run = model.run_model(params, tmp_path, "ramp", stop_s=0.6e-6, start_v=0.0, skew_s=1e-6)
    time, vctrl = run["trace"]["time_s"], run["trace"]["vctrl_v"]
    late = time >= 0.3e-6
    slope = np.polyfit(time[late], vctrl[late], 1)[0]
    assert slope == pytest.approx(100e-6 / (80e-12 + 5e-12 + 1.5e-12), rel=1e-3)


@pytest.mark.parametrize("skew", [1e-9, -1e-9])
def test_open_loop_skew_moves_the_filter_by_its_charge(model, tmp_path, skew):
    # The charge on the three capacitors grows by the pump's net charge in each of the 20 cycles
    # between the second and the 22nd REF edge, whatever the filter's state inside a cycle.
    params = flat_pump(tmp_path / "params", 175e-6)
    run = model.run_model(params, tmp_path, "skew", stop_s=1.08e-6, start_v=0.9, skew_s=skew)
    trace = run["trace"]
    stored = 80e-12 * trace["zero_v"] + 5e-12 * trace["vctrl_v"] + 1.5e-12 * trace["vtune_v"]
    path_skew = 5e-12
    late = abs(skew) + path_skew if skew > 0 else abs(skew) - path_skew
    assert trace["time_s"].size == 22
    assert stored[21] - stored[1] == pytest.approx(20 * math.copysign(175e-6 * late, skew), rel=1e-3)


def test_wake_up_from_the_hold_level(model, tmp_path):
    run = model.run_model(CASE, tmp_path, "hold", stop_s=3e-6)
    figures = model.wake_figures(run, TARGET_HZ)
    assert 1.0 < figures["lock_time_us"] < 2.5
    assert 200 < figures["divider_start_ns"] < 300
    assert run["trace"]["vctrl_v"][-1] == pytest.approx(0.75, abs=2e-3)
