# ------------------------------------------------------------------
# margin.py  --  loop crossover, phase margin and wake-up overshoot
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from measure.waveform import MeasureError

FILTER_KEYS       = ("r2_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
IMAGES            = 2000
POINTS_PER_DECADE = 200
LOWEST_FRACTION   = 1e-4
HIGHEST_FRACTION  = 5.0


# ------------------------------------------------------------------
# Loop values
# ------------------------------------------------------------------
def read_rows(path, columns):
    """Numeric rows of a model table, comment lines skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: unreadable row {line!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: row {line!r} does not hold {columns} finite numbers")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three rows")
    rows = np.array(rows)
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column does not ascend")
    return rows


def lock_segment(vco_rows, target_hz):
    """Index of the table segment that holds the target frequency.

    The keep-alive floor and the ceiling may be flat or sag slightly, so only the segment that holds
    the target must rise, and it must be the only one.
    """
    frequency = vco_rows[:, 1]
    segments = np.nonzero((frequency[:-1] <= target_hz) != (frequency[1:] <= target_hz))[0]
    if segments.size == 0:
        raise MeasureError(f"the VCO table spans {np.min(frequency) / 1e9:.3f} to {np.max(frequency) / 1e9:.3f} GHz, "
                           f"not {target_hz / 1e9:.3f} GHz")
    index = segments[0]
    if segments.size > 1 or frequency[index + 1] <= frequency[index]:
        raise MeasureError(f"the VCO table does not rise through {target_hz / 1e9:.3f} GHz exactly once")
    return int(index)


def lock_level(vco_rows, target_hz):
    """VTUNE of the target frequency, by linear interpolation as the model does."""
    index = lock_segment(vco_rows, target_hz)
    (v0, f0), (v1, f1) = vco_rows[index], vco_rows[index + 1]
    return float(v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0))


def vco_gain(vco_rows, target_hz):
    """Slope in Hz/V of the table segment that holds the target, which is the gain the model runs with."""
    index = lock_segment(vco_rows, target_hz)
    (v0, f0), (v1, f1) = vco_rows[index], vco_rows[index + 1]
    return float((f1 - f0) / (v1 - v0))


def pump_current(pump_rows, level, single_up, single_dn):
    """Icp of the loop gain at VCTRL = level.

    A phase error widens the pulse of one path alone, and the model scales a path steered alone by its
    fitted single-sided ratio, so each current is taken after its ratio.
    """
    up = np.interp(level, pump_rows[:, 0], pump_rows[:, 1])
    down = np.interp(level, pump_rows[:, 0], pump_rows[:, 2])
    return float((up * single_up + down * single_dn) / 2)


def loop_values(params, vco_rows, pump_rows):
    """Pump current, VCO gain, division, reference and filter of one fit, each checked."""
    values = {}
    for key in FILTER_KEYS + ("divide", "ref_hz", "single_up", "single_dn"):
        if key not in params:
            raise MeasureError(f"params.txt has no {key}")
        values[key] = params[key]
    checked(values)
    target = values["ref_hz"] * values["divide"]
    level = lock_level(vco_rows, target)
    values.update(level_v=level, kvco_hz_per_v=vco_gain(vco_rows, target),
                  icp_a=pump_current(pump_rows, level, values["single_up"], values["single_dn"]))
    return checked(values)


def checked(values):
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"loop value {key} = {value!r} is not a positive number")
    return values


# ------------------------------------------------------------------
# Open-loop gain
# ------------------------------------------------------------------
def filter_impedance(s, loop):
    """VTUNE over the pump current into VCTRL."""
    r2, c1, c2, r3, c3 = (loop[key] for key in FILTER_KEYS)
    admittance = s * c2 + s * c1 / (1 + s * r2 * c1) + s * c3 / (1 + s * r3 * c3)
    return 1 / (admittance * (1 + s * r3 * c3))


def open_loop(s, loop):
    """Icp/(2 pi) Z(s) 2 pi Kvco / (N s), with Kvco in Hz/V."""
    return loop["icp_a"] * loop["kvco_hz_per_v"] * filter_impedance(s, loop) / (loop["divide"] * s)


def sampled_open_loop(omega, loop, images=IMAGES):
    """The continuous gain summed over the reference's images, k from -images to images.

    The PFD samples once a reference period, so its pump charge is a train of impulses and the loop
    gain seen by the samples is the aliased sum (Hanumolu and others, Analysis of charge-pump
    phase-locked loops, IEEE Transactions on Circuits and Systems I, 2004). The gain falls as 1/s^3,
    so the sum has settled long before 2000 images.
    """
    omega = np.atleast_1d(np.asarray(omega, float))
    shifts = 2 * math.pi * loop["ref_hz"] * np.arange(-images, images + 1)
    return np.array([np.sum(open_loop(1j * (value + shifts), loop)) for value in omega])


# ------------------------------------------------------------------
# Crossover
# ------------------------------------------------------------------
def crossover(gain, lowest_hz, highest_hz):
    """First frequency at which |gain| falls through 1, and 180 deg plus its phase there.

    The phase is unwrapped from lowest_hz up, starting from the branch nearest -180 deg, where the
    loop's two integrators put it.
    """
    def at(value):
        return complex(np.atleast_1d(gain(np.array([2 * math.pi * value])))[0])

    decades = math.log10(highest_hz / lowest_hz)
    frequency = np.logspace(math.log10(lowest_hz), math.log10(highest_hz), int(decades * POINTS_PER_DECADE) + 1)
    values = gain(2 * math.pi * frequency)
    magnitude = np.abs(values)
    if not np.all(np.isfinite(values)):
        raise MeasureError("the loop gain is not finite over the frequencies searched")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is below 1 at {lowest_hz / 1e3:.3g} kHz")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {highest_hz / 1e6:.4g} MHz")

    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(values[:index + 1])))
    phase += 360 * round((-180 - phase[0]) / 360)
    found = frequency[index]
    if magnitude[index] < 1:
        found = brentq(lambda value: math.log(abs(at(value))),
                       frequency[index - 1], frequency[index], xtol=1e-9 * frequency[index], rtol=1e-12)
    step = np.degrees(np.angle(at(found) / values[index - 1]))
    return float(found), float(180 + phase[index - 1] + step)


def continuous_margin(loop):
    """Crossover in Hz and phase margin in degrees of the continuous-time loop."""
    return crossover(lambda omega: open_loop(1j * omega, loop),
                     LOWEST_FRACTION * loop["ref_hz"], HIGHEST_FRACTION * loop["ref_hz"])


def sampled_margin(loop, images=IMAGES):
    """Crossover in Hz and phase margin in degrees of the sampled loop, below half the reference."""
    return crossover(lambda omega: sampled_open_loop(omega, loop, images),
                     LOWEST_FRACTION * loop["ref_hz"], loop["ref_hz"] / 2)


# ------------------------------------------------------------------
# Wake-up overshoot
# ------------------------------------------------------------------
def overshoot_ppm(trace, target_hz):
    """Largest excursion of the mean frequency of a reference cycle past the target after it first crosses.

    The cycle in which the VCO starts holds only part of a cycle of edges, so it is skipped. A wake-up
    that never crosses the target has no overshoot.
    """
    frequency = np.asarray(trace["frequency_hz"], float)[1:]
    running = np.nonzero(frequency > 0)[0]
    if running.size < 3:
        raise MeasureError("the VCO ran for fewer than three reference cycles")
    frequency = frequency[running[0] + 1:]
    if np.any(frequency <= 0):
        raise MeasureError("the VCO stopped after it started")
    error = 1e6 * (frequency / target_hz - 1)
    side = math.copysign(1.0, error[0])
    crossed = np.nonzero(side * error <= 0)[0]
    if crossed.size == 0:
        return 0.0
    return float(max(0.0, np.max(-side * error[crossed[0]:])))
