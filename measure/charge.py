# ------------------------------------------------------------------
# charge.py  --  pump charge per cycle and zero-charge skew
# ------------------------------------------------------------------
import math

import numpy as np

from .waveform import MeasureError, mean_between


def net_charge(time, current, start, stop):
    """Charge delivered by a current over [start, stop]."""
    return mean_between(time, current, start, stop) * (stop - start)


def zero_charge_skew(first, second):
    """Skew at which the net charge per cycle crosses zero, from two (skew, charge) runs on a straight line."""
    (skew_a, charge_a), (skew_b, charge_b) = first, second
    values = (skew_a, charge_a, skew_b, charge_b)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise MeasureError(f"skews and charges must be finite numbers, not {values}")
    if skew_a == skew_b or charge_a == charge_b:
        raise MeasureError("the two runs need different skews and different charges")
    return skew_a - charge_a * (skew_b - skew_a) / (charge_b - charge_a)


def worst_magnitude(values):
    """Largest absolute value, refusing an empty or unfinished list."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no finite values to take the worst of: {values}")
    return max(abs(value) for value in values)


def excursion(before, highest, lowest):
    """Largest departure of a node from its level before a pulse, from its extremes during the pulse."""
    values = (before, highest, lowest)
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) for value in values):
        raise MeasureError(f"node levels must be finite numbers, not {values}")
    if highest < lowest:
        raise MeasureError(f"highest level {highest} lies below lowest level {lowest}")
    return max(highest - before, before - lowest)
