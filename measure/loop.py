# ------------------------------------------------------------------
# loop.py  --  lock time, lock detector and spur of the loop model
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from measure.waveform import MeasureError

TOLERANCE_PPM  = 200
SETTLED_CYCLES = 10
SPUR_CYCLES    = 64
PAIR_S         = 2e-9


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
def read_columns(path, first="time_s"):
    """Whitespace-separated columns under a header line that names each one."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such trace file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    names = lines[0]
    if names[0] != first or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header must start with '{first}' and name each column once")
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the header")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a finite number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not ascend")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_events(path):
    """(time, signal, level) for each change the model logged, in time order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such event file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["time_s", "signal", "value"]:
        raise MeasureError(f"{path}: the header must be 'time_s signal value'")
    events = []
    for line in lines[1:]:
        try:
            events.append((float(line[0]), line[1], int(line[2])))
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable event {' '.join(line)!r}") from None
    if any(later[0] < earlier[0] for earlier, later in zip(events, events[1:])):
        raise MeasureError(f"{path}: events out of time order")
    return events


def changes(events, signal, level):
    """Times at which signal went to level."""
    return [time for time, name, value in events if name == signal and value == level]


def first_change(events, signal, level, after=-math.inf):
    found = [time for time in changes(events, signal, level) if time > after]
    if not found:
        raise MeasureError(f"{signal} never went to {level}" + (f" after {after * 1e9:.1f} ns" if after > -math.inf else ""))
    return found[0]


# ------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------
def cycle_errors_ppm(trace, target_hz):
    """Error of the mean VCO period over each reference cycle, ending at each row after the first."""
    frequency = trace["frequency_hz"][1:]
    with np.errstate(divide="ignore"):
        return np.where(frequency > 0, 1e6 * (target_hz / np.where(frequency > 0, frequency, 1) - 1), math.inf)


def lock_time_s(trace, enable_s, target_hz, tolerance_ppm=TOLERANCE_PPM, settled_cycles=SETTLED_CYCLES):
    """From ENABLE until every later reference cycle's mean period is within the tolerance.

    A run whose last settled_cycles cycles are not all within it has not shown a lock, which is an error.
    """
    errors = cycle_errors_ppm(trace, target_hz)
    ends = trace["time_s"][1:]
    outside = np.nonzero(np.abs(errors) > tolerance_ppm)[0]
    last = outside[-1] if outside.size else -1
    settled = errors.size - 1 - last
    if settled < settled_cycles:
        worst = errors[-settled_cycles:]
        raise MeasureError(f"the VCO never settles within {tolerance_ppm} ppm: its last {settled_cycles} reference "
                           f"cycles read {np.min(worst):+.0f} to {np.max(worst):+.0f} ppm")
    locked = ends[last] if last >= 0 else ends[0]
    return max(locked - enable_s, 0.0)


def lock_rise(trace, events, enable_s, target_hz):
    """First rise of LOCK after ENABLE, and the error of the reference cycle that ended there."""
    rise = first_change(events, "lock", 1, after=enable_s)
    ends = trace["time_s"][1:]
    index = np.nonzero(ends <= rise + 1e-12)[0]
    if index.size == 0:
        raise MeasureError(f"LOCK rose at {rise * 1e9:.1f} ns, before a whole reference cycle was traced")
    return rise - enable_s, float(cycle_errors_ppm(trace, target_hz)[index[-1]])


def divider_start_s(events, enable_s):
    return first_change(events, "start", 1, after=enable_s) - enable_s


def lock_drop_s(trace, events):
    """From the last REF rising edge until LOCK falls, with LOCK high at that edge.

    Returns the time and the number of fb rising edges after the last REF edge up to the fall. The fb edge
    within PAIR_S of the last REF edge is the one compared with it, so it is not counted.
    """
    last = float(trace["time_s"][-1])
    before = [value for time, name, value in events if name == "lock" and time <= last]
    if not before or before[-1] != 1:
        raise MeasureError(f"LOCK was not high at the last REF edge ({last * 1e9:.1f} ns)")
    fall = first_change(events, "lock", 0, after=last)
    return fall - last, sum(1 for time in changes(events, "fb", 1) if last + PAIR_S < time <= fall)


# ------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------
def whole_cycles(time, ref_hz, cycles):
    """The samples of a fixed-step record that span a whole number of reference cycles, at least cycles of them."""
    time = np.asarray(time, float)
    if time.ndim != 1 or time.size < 3:
        raise MeasureError("the record needs three or more samples")
    step = (time[-1] - time[0]) / (time.size - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise MeasureError("the record is not at a fixed step")
    per_cycle = 1 / (ref_hz * step)
    if abs(per_cycle - round(per_cycle)) > 1e-6:
        raise MeasureError(f"the record step of {step * 1e12:.3f} ps does not divide the reference period")
    whole = int((time.size - 1) / round(per_cycle) + 1e-9)
    if whole < cycles:
        raise MeasureError(f"the record spans {whole} reference cycles, fewer than {cycles}")
    return whole * round(per_cycle), step


def spur_dbc(time, phase_cycles, ref_hz, cycles=SPUR_CYCLES):
    """Reference sideband from the VCO phase, narrow-band: 20 log10(phase amplitude / 2).

    The phase is detrended and Hann-windowed over a whole number of reference cycles, so the slow
    tail of settling and the carrier's residual offset do not leak into the reference bin.
    """
    count, step = whole_cycles(time, ref_hz, cycles)
    time = np.asarray(time, float)[:count]
    phase = 2 * math.pi * np.asarray(phase_cycles, float)[:count]
    phase = phase - np.polyval(np.polyfit(time - time[0], phase, 1), time - time[0])
    window = np.hanning(count + 1)[:-1]
    component = np.sum(window * phase * np.exp(-2j * math.pi * ref_hz * (time - time[0])))
    amplitude = 2 * abs(component) / np.sum(window)
    if amplitude <= 0:
        raise MeasureError("the phase has no component at the reference frequency")
    return 20 * math.log10(amplitude / 2)


def current_component_a(time, charge_cos, charge_sin, ref_hz, cycles=SPUR_CYCLES):
    """Amplitude of the reference-frequency component of the pump current over whole reference cycles.

    The model sums charge times cos and sin of the reference phase as it goes, so the figure holds every
    detail of the pulse whatever the record's step.
    """
    count, step = whole_cycles(time, ref_hz, cycles)
    span = count * step
    cosine = charge_cos[count] - charge_cos[0]
    sine = charge_sin[count] - charge_sin[0]
    return float(2 * math.hypot(cosine, sine) / span)
