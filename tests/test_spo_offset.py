# ------------------------------------------------------------------
# test_spo_offset.py  --  static phase offset from printed charges
# ------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from measure.waveform import MeasureError

spec = importlib.util.spec_from_file_location("spo_offset", Path(__file__).resolve().parents[1] / "bench/spo_offset.py")
spo_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spo_offset)

CURRENT = 175e-6


def log(low_offset, high_offset):
    lines = []
    for level, offset in (("low", low_offset), ("high", high_offset)):
        for name, skew in (("early", -30e-12), ("late", 30e-12)):
            lines.append(f"q_{level}_{name} = {CURRENT * (skew - offset):.6e}")
    return "\n".join(lines) + "\n"


def test_known_offset():
    assert spo_offset.offset_ps(log(12e-12, 5e-12)) == pytest.approx(12.0, abs=1e-3)


def test_worst_in_both_orders_and_signs():
    assert spo_offset.offset_ps(log(-21e-12, 4e-12)) == pytest.approx(21.0, abs=1e-3)
    assert spo_offset.offset_ps(log(4e-12, -21e-12)) == pytest.approx(21.0, abs=1e-3)


def test_last_printed_value_counts():
    text = "q_low_early = 1\n" + log(3e-12, 2e-12)
    assert spo_offset.offset_ps(text) == pytest.approx(3.0, abs=1e-3)


def test_missing_charge_fails():
    text = "\n".join(line for line in log(1e-12, 1e-12).split("\n") if not line.startswith("q_high_late"))
    with pytest.raises(MeasureError):
        spo_offset.offset_ps(text)


def test_garbled_charge_fails():
    with pytest.raises(MeasureError):
        spo_offset.offset_ps(log(1e-12, 1e-12).replace("q_low_late = ", "q_low_late = x"))


def levels(source_swing, sink_swing):
    lines = []
    for run in spo_offset.RUNS:
        lines.append(f"source_before_{run} = 1.150000e+00")
        lines.append(f"source_high_{run} = {1.15 + source_swing:.6e}")
        lines.append(f"source_low_{run} = 1.140000e+00")
        lines.append(f"sink_before_{run} = 7.700000e-01")
        lines.append(f"sink_high_{run} = 7.800000e-01")
        lines.append(f"sink_low_{run} = {0.77 - sink_swing:.6e}")
    return "\n".join(lines) + "\n"


def test_known_excursion():
    assert spo_offset.common_excursion_mv(levels(0.045, 0.02)) == pytest.approx(45.0, abs=1e-3)
    assert spo_offset.common_excursion_mv(levels(0.005, 0.083)) == pytest.approx(83.0, abs=1e-3)


def test_worst_run_counts():
    text = levels(0.03, 0.02).replace("sink_low_high_late = 7.500000e-01", "sink_low_high_late = 6.600000e-01")
    assert spo_offset.common_excursion_mv(text) == pytest.approx(110.0, abs=1e-3)


def test_missing_level_fails():
    text = "\n".join(line for line in levels(0.03, 0.02).split("\n") if not line.startswith("sink_before_low_late"))
    with pytest.raises(MeasureError):
        spo_offset.common_excursion_mv(text)


def moves(node, shifts):
    lines = []
    for run, shift in zip(spo_offset.RUNS, shifts):
        lines.append(f"{node}_start_{run} = 5.000000e-01")
        lines.append(f"{node}_end_{run} = {0.5 + shift:.9e}")
    return "\n".join(lines) + "\n"


def test_known_settling():
    assert spo_offset.settling_mv(moves("vctrl", [2e-4, 1e-4, 3e-4, 1e-4]), "vctrl") == pytest.approx(0.3, abs=1e-6)


def test_settling_worst_in_both_orders_and_signs():
    assert spo_offset.settling_mv(moves("dummy", [1e-4, -8e-4, 2e-4, 0]), "dummy") == pytest.approx(0.8, abs=1e-6)
    assert spo_offset.settling_mv(moves("dummy", [0, 2e-4, -8e-4, 1e-4]), "dummy") == pytest.approx(0.8, abs=1e-6)


def test_settling_reads_its_own_node():
    text = moves("vctrl", [1e-4] * 4) + moves("dummy", [6e-4] * 4)
    assert spo_offset.settling_mv(text, "vctrl") == pytest.approx(0.1, abs=1e-6)
    assert spo_offset.settling_mv(text, "dummy") == pytest.approx(0.6, abs=1e-6)


def test_missing_settling_value_fails():
    text = "\n".join(line for line in moves("vctrl", [1e-4] * 4).split("\n") if "end_high_late" not in line)
    with pytest.raises(MeasureError):
        spo_offset.settling_mv(text, "vctrl")
