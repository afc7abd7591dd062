#!/usr/bin/env python3
# ------------------------------------------------------------------
# wakeup.py  --  transistor wake-up to lock from the hold level
# ------------------------------------------------------------------
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import fit  # noqa: E402
import synth  # noqa: E402
from measure.waveform import MeasureError, column, crossings, error_ppm, mean_frequency  # noqa: E402

STOP_S     = 3.2e-6
LOCK_PPM   = 200
MINUTES    = 360
SAVED      = ["v(xdut.divclk)", "v(xdut.ref_pfd)", "v(xdut.start)", "v(xdut.vctrl)", "v(xdut.vtune)", "v(lock)",
              "v(enable)"]


# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------
def edge_table(data, vdd):
    """VCTRL, VTUNE, LOCK and the frequency error of the cycle ending at each REF edge after the divider starts."""
    time = data["time"]
    start = synth.divider_start(data, vdd)
    references = crossings(time, column(data, "v(xdut.ref_pfd)"), vdd / 2)
    references = references[references >= start]
    vco_edges = crossings(time, column(data, "v(xdut.divclk)"), vdd / 2)
    rows = []
    for begin, end in zip(references[:-1], references[1:]):
        index = min(time.searchsorted(end), len(time) - 1)
        frequency = mean_frequency(vco_edges, begin, end, multiple=2)
        rows.append((end, float(column(data, "v(xdut.vctrl)")[index]), float(column(data, "v(xdut.vtune)")[index]),
                     error_ppm(frequency, synth.TARGET_HZ), float(column(data, "v(lock)")[index]) > vdd / 2))
    return rows


def lock_time(rows, enable_s):
    """From ENABLE until the cycle error stays within LOCK_PPM to the end of the run."""
    inside = [abs(row[3]) <= LOCK_PPM for row in rows]
    if not inside[-1]:
        raise MeasureError(f"the run ends {rows[-1][3]:+.0f} ppm off, outside {LOCK_PPM} ppm")
    last_out = max((index for index, good in enumerate(inside) if not good), default=-1)
    begin = rows[last_out][0] if last_out >= 0 else rows[0][0] - 1 / synth.REFERENCE_HZ
    return begin - enable_s


def main():
    found = synth.environment()
    vdd = found["vdd"]
    hold = fit.hold_level(found, found["dir"])[0]
    print(f"hold_v = {hold:.6f}")
    data = synth.closed_loop(found, hold, stop=STOP_S, saved=SAVED, name="wakeup", minutes=MINUTES)
    rows = edge_table(data, vdd)
    with open(found["dir"] / "edges.csv", "w") as table:
        table.write("time_s,vctrl_v,vtune_v,error_ppm,lock\n")
        for row in rows:
            table.write(f"{row[0]:.6e},{row[1]:.6f},{row[2]:.6f},{row[3]:.1f},{int(row[4])}\n")
    enable_s = synth.ENABLE_AT_S + 0.1e-9
    print(f"divider_start_ns = {synth.divider_start(data, vdd) * 1e9:.3f}")
    print(f"lock_time_us = {lock_time(rows, enable_s) * 1e6:.4f}")
    rises = crossings(data["time"], column(data, "v(lock)"), vdd / 2)
    if len(rises):
        print(f"lock_rise_us = {(rises[0] - enable_s) * 1e6:.4f}")
    print(f"final_error_ppm = {rows[-1][3]:.1f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
