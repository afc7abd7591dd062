# ------------------------------------------------------------------
# test_margin.py  --  known answers for the loop's phase margin
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

from measure import margin
from measure.waveform import MeasureError

CASE = Path(__file__).resolve().parents[1] / "tests/cases/model_params"
TARGET_HZ = 2.4e9
REF_HZ = 20e6

# Loop filter of the first cut
PLAN = {"r2_ohm": 4e3, "c1_f": 80e-12, "c2_f": 5e-12, "r3_ohm": 6e3, "c3_f": 1.5e-12,
        "divide": 120, "ref_hz": REF_HZ, "icp_a": 175e-6}


def plan_loop(kvco):
    return {**PLAN, "kvco_hz_per_v": kvco}


def state_space(loop):
    """The loop as states (C1 node, VCTRL, VTUNE, divided phase), driven by phase error in radians."""
    r2, c1, c2, r3, c3 = (loop[key] for key in margin.FILTER_KEYS)
    a = np.array([[-1 / (r2 * c1), 1 / (r2 * c1), 0, 0],
                  [1 / (r2 * c2), -(1 / r2 + 1 / r3) / c2, 1 / (r3 * c2), 0],
                  [0, 1 / (r3 * c3), -1 / (r3 * c3), 0],
                  [0, 0, 2 * math.pi * loop["kvco_hz_per_v"] / loop["divide"], 0]])
    b = np.array([0, loop["icp_a"] / (2 * math.pi * c2), 0, 0])
    c = np.array([0, 0, 0, 1.0])
    return a, b, c


def sampled_closed_form(loop, frequency):
    """T sum over n >= 1 of l(nT) z^-n = T C (zI - e^AT)^-1 e^AT B, the impulse-invariant form of the sum.

    l(0+) is zero because the gain falls as 1/s^3, so the n = 0 sample adds nothing.
    """
    a, b, c = state_space(loop)
    period = 1 / loop["ref_hz"]
    step = expm(a * period)
    z = np.exp(2j * math.pi * frequency * period)
    return period * c @ np.linalg.solve(z * np.eye(4) - step, step @ b)


# ------------------------------------------------------------------
# Continuous loop
# ------------------------------------------------------------------
def test_second_order_loop_against_its_closed_form():
    # C2 and C3 are negligible, so L = a (1 + s tau) / s^2 with a = Icp Kvco / (N C1)
    loop = {"r2_ohm": 3e3, "c1_f": 100e-12, "c2_f": 1e-18, "r3_ohm": 1.0, "c3_f": 1e-18,
            "divide": 100, "ref_hz": REF_HZ, "icp_a": 100e-6, "kvco_hz_per_v": 1e9}
    a = 100e-6 * 1e9 / (100 * 100e-12)
    tau = 3e3 * 100e-12
    omega = math.sqrt((a ** 2 * tau ** 2 + math.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2)
    crossover, phase = margin.continuous_margin(loop)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert phase == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-3)
    assert 49 < phase < 50


@pytest.mark.parametrize("kvco, crossover_mhz, phase_deg", [(2.02e9, 1.7296, 53.925), (3.59e9, 2.8146, 48.446)])
def test_plan_loop(kvco, crossover_mhz, phase_deg):
    crossover, phase = margin.continuous_margin(plan_loop(kvco))
    assert crossover / 1e6 == pytest.approx(crossover_mhz, abs=1e-3)
    assert phase == pytest.approx(phase_deg, abs=0.01)


def test_filter_impedance_against_the_circuit_equations():
    loop = plan_loop(2.02e9)
    a, b, c = state_space(loop)
    for frequency in (0.1e6, 1.7e6, 20e6):
        s = 2j * math.pi * frequency
        direct = c @ np.linalg.solve(s * np.eye(4) - a, b)
        assert margin.open_loop(s, loop) == pytest.approx(direct, rel=1e-9)


# ------------------------------------------------------------------
# Sampled loop
# ------------------------------------------------------------------
def test_image_sum_against_the_impulse_invariant_form():
    loop = plan_loop(3.59e9)
    for frequency in (0.05e6, 1e6, 2.96e6, 9.5e6):
        summed = margin.sampled_open_loop(2 * math.pi * frequency, loop)[0]
        assert summed == pytest.approx(sampled_closed_form(loop, frequency), rel=1e-6)


@pytest.mark.parametrize("kvco, phase_deg", [(2.02e9, 51.863), (1.51e9, 52.592), (3.59e9, 44.211)])
def test_sampled_margin_of_the_plan_loop(kvco, phase_deg):
    assert margin.sampled_margin(plan_loop(kvco))[1] == pytest.approx(phase_deg, abs=0.01)


def test_sampling_lowers_the_margin_of_a_fast_loop():
    loop = plan_loop(3.59e9)
    crossover, phase = margin.continuous_margin(loop)
    sampled_crossover, sampled_phase = margin.sampled_margin(loop)
    assert phase - sampled_phase > 4
    assert sampled_crossover > crossover


def test_doubling_the_images_leaves_the_margin():
    loop = plan_loop(3.59e9)
    assert margin.sampled_margin(loop, 2 * margin.IMAGES)[1] == pytest.approx(margin.sampled_margin(loop)[1],
                                                                             abs=0.05)
    # Too few images are seen
    assert abs(margin.sampled_margin(loop, 1)[1] - margin.sampled_margin(loop)[1]) > 0.05


def test_a_loop_too_fast_for_its_reference_raises():
    with pytest.raises(MeasureError, match="stays above 1"):
        margin.sampled_margin(plan_loop(40e9))


# ------------------------------------------------------------------
# Fitted values
# ------------------------------------------------------------------
def write_table(path, rows):
    path.write_text("# table\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def quadratic_vco(vtune):
    return 2.4e9 + 2.5e9 * (vtune - 0.66) - 1.0e9 * (vtune - 0.66) ** 2


def test_vco_gain_is_the_slope_of_the_segment_the_model_runs_on(tmp_path):
    # A flat keep-alive floor and a sagging ceiling, with the target between 0.55 and 0.7 V
    vtune = np.array([0.0, 0.2, 0.3, 0.55, 0.7, 0.95, 1.4, 1.8])
    frequency = quadratic_vco(vtune)
    frequency[:2] = frequency[2] - np.array([1e6, 2e6])
    frequency[-1] = frequency[-2] - 5e6
    rows = margin.read_rows(write_table(tmp_path / "vco.txt", zip(vtune, frequency)), 2)
    below, above = quadratic_vco(0.55), quadratic_vco(0.7)
    assert margin.lock_level(rows, TARGET_HZ) == pytest.approx(0.55 + (TARGET_HZ - below) * 0.15 / (above - below),
                                                               rel=1e-12)
    assert margin.vco_gain(rows, TARGET_HZ) == pytest.approx(2.5e9 - 1e9 * (0.55 + 0.7 - 2 * 0.66), rel=1e-12)


def test_a_vco_table_that_passes_the_target_twice_raises():
    rows = np.array([[0.0, 1e9], [0.6, 2.5e9], [0.9, 2.3e9], [1.2, 3e9]])
    with pytest.raises(MeasureError, match="exactly once"):
        margin.vco_gain(rows, TARGET_HZ)


def test_pump_current_takes_each_path_after_its_single_sided_ratio():
    rows = np.array([[0.0, 170e-6, 180e-6], [1.8, 190e-6, 160e-6]])
    assert margin.pump_current(rows, 0.9, 1.0, 1.0) == pytest.approx(175e-6, rel=1e-12)
    assert margin.pump_current(rows, 0.45, 0.9, 0.8) == pytest.approx((175e-6 * 0.9 + 175e-6 * 0.8) / 2, rel=1e-12)
    assert margin.pump_current(rows, 0.45, 0.8, 0.9) == pytest.approx((175e-6 * 0.8 + 175e-6 * 0.9) / 2, rel=1e-12)
    assert margin.pump_current(rows, 0.9, 0.5, 1.0) == pytest.approx((180e-6 * 0.5 + 170e-6) / 2, rel=1e-12)


def case_values():
    params = {}
    for line in (CASE / "params.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            params[words[0]] = float(words[1])
    return params


def test_loop_values_of_the_hand_written_case():
    values = margin.loop_values(case_values(), margin.read_rows(CASE / "vco_table.txt", 2),
                                margin.read_rows(CASE / "pump_table.txt", 3))
    # The target sits on a table point, which the segment above it holds
    assert values["level_v"] == pytest.approx(0.75, abs=1e-9)
    assert values["kvco_hz_per_v"] == pytest.approx((2.7075e9 - 2.4e9) / 0.15, rel=1e-9)
    assert 170e-6 < values["icp_a"] < 180e-6
    assert values["r3_ohm"] == 6e3


@pytest.mark.parametrize("key, value", [("c3_f", None), ("single_dn", None), ("r2_ohm", math.nan), ("c1_f", -80e-12),
                                        ("divide", 0.0)])
def test_a_missing_or_bad_parameter_raises(key, value):
    params = case_values()
    if value is None:
        del params[key]
    else:
        params[key] = value
    vco = margin.read_rows(CASE / "vco_table.txt", 2)
    pump = margin.read_rows(CASE / "pump_table.txt", 3)
    with pytest.raises(MeasureError, match=key):
        margin.loop_values(params, vco, pump)


def test_garbled_or_missing_tables_raise(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        margin.read_rows(tmp_path / "none.txt", 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("0.0 1e9\n0.5 2e9\n0.9 x\n1.2 3e9\n")
    with pytest.raises(MeasureError, match="unreadable"):
        margin.read_rows(bad, 2)
    bad.write_text("0.0 1e9\n0.5 2e9 5\n0.9 2.5e9\n")
    with pytest.raises(MeasureError, match="2 finite"):
        margin.read_rows(bad, 2)
    bad.write_text("0.0 1e9\n0.9 2e9\n0.5 2.5e9\n")
    with pytest.raises(MeasureError, match="ascend"):
        margin.read_rows(bad, 2)
    short = margin.read_rows(write_table(tmp_path / "short.txt", [(0, 1e9), (0.9, 1.5e9), (1.8, 2.2e9)]), 2)
    with pytest.raises(MeasureError, match="not 2.400 GHz"):
        margin.lock_level(short, TARGET_HZ)


# ------------------------------------------------------------------
# Wake-up overshoot
# ------------------------------------------------------------------
def trace_of(errors_ppm, partial_hz):
    """Frequencies of a wake-up: two cycles off, the partial cycle of the start, then the given errors."""
    running = TARGET_HZ * (1 + np.asarray(errors_ppm, float) * 1e-6)
    return {"frequency_hz": np.concatenate(([0.0, 0.0, 0.0, partial_hz], running))}


@pytest.mark.parametrize("errors", [[12000, 5000, -800, 100, -350, -40, 0],
                                    [12000, 5000, -350, 100, -800, -40, 0]])
def test_overshoot_from_above(errors):
    # The partial cycle reads below the target, which a count from it would take as the start
    assert margin.overshoot_ppm(trace_of(errors, 2.0e9), TARGET_HZ) == pytest.approx(800, abs=1e-6)


def test_overshoot_from_below():
    errors = [-30000, -9000, -1000, 2500, 900, -100, 40]
    assert margin.overshoot_ppm(trace_of(errors, 2.6e9), TARGET_HZ) == pytest.approx(2500, abs=1e-6)


def test_a_wake_up_that_never_crosses_has_no_overshoot():
    assert margin.overshoot_ppm(trace_of([-9000, -3000, -1000, -300, -100], 1e9), TARGET_HZ) == 0.0


def test_a_vco_that_never_runs_or_stops_raises():
    with pytest.raises(MeasureError, match="fewer than three"):
        margin.overshoot_ppm({"frequency_hz": np.zeros(40)}, TARGET_HZ)
    trace = trace_of([-9000, -3000, 500, -100, 0], 1e9)
    trace["frequency_hz"][-2] = 0.0
    with pytest.raises(MeasureError, match="stopped"):
        margin.overshoot_ppm(trace, TARGET_HZ)
