# ------------------------------------------------------------------
# test_charge.py  --  known answers for the zero-charge skew
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.charge import excursion, net_charge, worst_magnitude, zero_charge_skew
from measure.waveform import MeasureError


def pump_charge(skew, offset=12e-12, current=175e-6):
    return current * (skew - offset)


def test_zero_charge_skew_of_a_known_pump():
    found = zero_charge_skew((-50e-12, pump_charge(-50e-12)), (50e-12, pump_charge(50e-12)))
    assert found == pytest.approx(12e-12)


def test_order_of_the_two_runs_does_not_matter():
    first, second = (-30e-12, pump_charge(-30e-12, -7e-12)), (40e-12, pump_charge(40e-12, -7e-12))
    assert zero_charge_skew(first, second) == pytest.approx(-7e-12)
    assert zero_charge_skew(second, first) == pytest.approx(-7e-12)


def test_sign_of_the_charge_sets_the_sign_of_the_skew():
    assert zero_charge_skew((0.0, -1e-15), (10e-12, 1e-15)) == pytest.approx(5e-12)
    assert zero_charge_skew((0.0, 1e-15), (10e-12, 3e-15)) == pytest.approx(-5e-12)


@pytest.mark.parametrize("first, second", [
    ((0.0, 1e-15), (0.0, 2e-15)),
    ((0.0, 1e-15), (1e-12, 1e-15)),
    ((0.0, math.nan), (1e-12, 1e-15)),
    ((0.0, "1e-15"), (1e-12, 1e-15)),
])
def test_unusable_runs_fail(first, second):
    with pytest.raises(MeasureError):
        zero_charge_skew(first, second)


def test_net_charge_of_a_pulse():
    time = np.linspace(0, 50e-9, 50001)
    current = np.where((time > 10e-9) & (time < 10.2e-9), 175e-6, 0.0)
    assert net_charge(time, current, 0, 50e-9) == pytest.approx(175e-6 * 0.2e-9, rel=1e-2)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([3e-12, -21e-12]) == pytest.approx(21e-12)
    assert worst_magnitude([-21e-12, 3e-12]) == pytest.approx(21e-12)
    with pytest.raises(MeasureError):
        worst_magnitude([])
    with pytest.raises(MeasureError):
        worst_magnitude([1.0, math.nan])


def test_excursion_takes_the_larger_side():
    assert excursion(1.15, 1.19, 1.08) == pytest.approx(0.07)
    assert excursion(0.48, 0.61, 0.47) == pytest.approx(0.13)


def test_excursion_of_a_still_node_is_zero():
    assert excursion(0.8, 0.8, 0.8) == 0.0


@pytest.mark.parametrize("levels", [(1.0, 0.9, 1.1), (1.0, math.inf, 0.9), (math.nan, 1.1, 0.9), ("1.0", 1.1, 0.9)])
def test_unusable_levels_fail(levels):
    with pytest.raises(MeasureError):
        excursion(*levels)
