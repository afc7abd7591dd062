#!/usr/bin/env python3
# ------------------------------------------------------------------
# wake.py  --  wake-up of the macro with the filter preset
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, column, crossings, first_after, mean_between  # noqa: E402

sys.path.insert(0, str(ROOT / "bench"))
import synth  # noqa: E402

STOP_S = 0.32e-6

ENABLES = ["en_bias", "en_pump", "en_vco", "en_div", "pfd_en", "start"]
NODES = ["vctrl", "vtune", "xlf.zero", "ivco", "icp", "ibuf", "xbias.nbias",
         "xpump.vdummy", "xpump.xbuf.tail_p", "xpump.xbuf.tail_n", "xpump.xbuf.vbp", "xpump.xbuf.vbn",
         "xpump.xbuf.vbpc", "xpump.xbuf.vbnc", "xpump.xbuf.mirror", "xpump.xbuf.fold_n1", "xpump.xbuf.fold_p1",
         "xvco.vrp", "xvco.vrt", "xvco.np", "xvco.na", "xvco.vpc", "xvco.vr"]
SAVED = [f"v(xdut.{node})" for node in ENABLES + NODES] + ["v(xdut.ref_pfd)", "v(xdut.fb)", "v(xdut.divclk)",
                                                           "i(vdd)"]


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def report(data, vtune, vdd):
    time = data["time"]
    events = {}
    for name in ENABLES:
        rises = crossings(time, column(data, f"v(xdut.{name})"), vdd / 2)
        events[name] = float(rises[0]) if rises.size else float("nan")
    enabled = events["pfd_en"]
    first = min(first_after(crossings(time, column(data, "v(xdut.ref_pfd)"), vdd / 2), enabled),
                first_after(crossings(time, column(data, "v(xdut.fb)"), vdd / 2), enabled))
    events["first_edge"] = first
    print("event times (ns): " + ", ".join(f"{name} {value * 1e9:.2f}" for name, value in events.items()))

    marks = [0.5e-9, 55e-9, 105e-9, 155e-9, 158e-9, 165e-9, 175e-9, 190e-9, 205e-9, 230e-9, 255e-9, 285e-9,
             first - 1e-9]
    print("node (mV from preset for vctrl, vtune, zero; V otherwise) at " +
          ", ".join(f"{mark * 1e9:.0f}" for mark in marks) + " ns")
    for node in NODES:
        value = column(data, f"v(xdut.{node})")
        shown = [np.interp(mark, time, value) for mark in marks]
        if node in ("vctrl", "vtune", "xlf.zero"):
            print(f"  {node:20s}" + " ".join(f"{1e3 * (item - vtune):8.3f}" for item in shown))
        else:
            print(f"  {node:20s}" + " ".join(f"{item:8.4f}" for item in shown))

    before = (first - 5e-9, first)
    for node in ("vctrl", "vtune", "xlf.zero"):
        moved = mean_between(time, column(data, f"v(xdut.{node})"), *before) - vtune
        print(f"{node} move at the first compared edge: {moved * 1e3:+.3f} mV")

    edges = crossings(time, column(data, "v(xdut.divclk)"), vdd / 2)
    on = events["en_vco"]
    for start in np.arange(on + 10e-9, first - 10e-9, 10e-9):
        inside = edges[(edges >= start) & (edges <= start + 10e-9)]
        count = (inside.size - 1) // 2 * 2
        if count >= 2:
            frequency = count / (inside[count] - inside[0])
            print(f"  VCO {1e9 * (start - on):5.0f} ns after en_vco: {frequency / 1e9:.6f} GHz")


def main():
    parser = argparse.ArgumentParser(description="wake-up run with the filter preset")
    parser.add_argument("vtune", type=float)
    parser.add_argument("--name", default="wake")
    options = parser.parse_args()
    found = synth.environment()
    data = synth.closed_loop(found, options.vtune, stop=STOP_S, saved=SAVED, name=options.name)
    report(data, options.vtune, found["vdd"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
