#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop_skew.py  --  VCTRL travel under a fixed 1 ns FB lag
# ------------------------------------------------------------------
import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure import ngspice  # noqa: E402
from measure.waveform import MeasureError, column, crossings, mean_frequency, read_table  # noqa: E402

import fit  # noqa: E402
import synth  # noqa: E402

SKEW_S      = 1e-9
FIRST_REF_S = 5e-9
CYCLES      = 20
STEP        = "5p"
MAX_STEP    = "10p"
GUESSES_V   = (0.75, 0.95)
MINUTES     = 20


# ------------------------------------------------------------------
# Lock level
# ------------------------------------------------------------------
def lock_level(environment, folder):
    """VTUNE of the target frequency, by one secant step between two VCO-only runs, and the two runs."""
    vdd = environment["vdd"]
    points = []
    for index, vtune in enumerate(GUESSES_V):
        data = fit.vco_deck(environment, folder, f"level{index}", [vtune], synth.SEARCH_WINDOW_S[1])[0]
        edges = crossings(data["time"], column(data, "v(divclk)"), vdd / 2)
        points.append((vtune, mean_frequency(edges, *synth.SEARCH_WINDOW_S, multiple=2)))
    (v0, f0), (v1, f1) = points
    return v0 + (synth.TARGET_HZ - f0) * (v1 - v0) / (f1 - f0), points


# ------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------
def transistor_run(environment, folder, level):
    """PFD, pump, buffer and filter for CYCLES reference cycles, FB lagging REF by SKEW_S, filter at level."""
    vdd = environment["vdd"]
    stop = FIRST_REF_S + CYCLES * fit.PERIOD_S + 1e-9
    held = " ".join(f"v({node})={level:.6f}" for node in ("VCTRL", "xlf.zero", "VTUNE"))
    edges = fit.EDGES.format(vdd=vdd, delay=f"{FIRST_REF_S:.4e}", fb_delay=f"{FIRST_REF_S + SKEW_S:.4e}")
    text = fit.deck_head("VCTRL travel under a fixed FB lag", environment) + edges + fit.pump_stage(vdd) + f"""\
xlf     VCTRL VTUNE VDD VDD VSS loop_filter
.ic {held}
.options method=gear
.save v(REF) v(VCTRL) v(VTUNE) v(xlf.zero)
.tran {STEP} {stop * 1e9:.1f}n 0 {MAX_STEP}
.control
run
set wr_vecnames
set wr_singlescale
wrdata loop_skew.txt v(REF) v(VCTRL) v(VTUNE) v(xlf.zero)
.endc
.end
"""
    ngspice.run(fit.write_deck(folder, "loop_skew", text), MINUTES)
    return read_table(Path(folder) / "loop_skew.txt")


def at_edges(data, vdd):
    """Time of every REF edge at the PFD input, with VCTRL, ZERO and VTUNE there."""
    times = crossings(data["time"], column(data, "v(ref)"), vdd / 2)
    if times.size < CYCLES + 1:
        raise MeasureError(f"the run has {times.size} REF edges, fewer than {CYCLES + 1}")
    times = times[:CYCLES + 1]
    values = {node: np.interp(times, data["time"], column(data, f"v({node})"))
              for node in ("vctrl", "xlf.zero", "vtune")}
    return times, values


# ------------------------------------------------------------------
# Model side
# ------------------------------------------------------------------
def model_vctrl(environment, folder, level, points):
    """VCTRL of the real-number model at the same REF edges.

    The model is fitted here by its own block runs, with the two VCO runs of the lock level standing in for
    its VCO table, and runs PFD, pump and filter with FB as REF delayed by SKEW_S, the filter preset to level.
    """
    import model
    params = Path(folder) / "fit"
    fit.fit_corner(environment, params, vco_points=points)
    run = model.run_model(params, folder, "skew_model", stop_s=FIRST_REF_S + CYCLES * fit.PERIOD_S + 1e-9,
                          start_v=level, enable_s=2.1e-9, ref_delay_s=FIRST_REF_S, skew_s=SKEW_S)
    vctrl = run["trace"]["vctrl_v"]
    if vctrl.size < CYCLES + 1:
        raise MeasureError(f"the model run has {vctrl.size} REF edges, fewer than {CYCLES + 1}")
    return vctrl[:CYCLES + 1]


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="VCTRL travel under a fixed 1 ns FB lag")
    parser.parse_args()
    found = synth.environment()
    folder, vdd = found["dir"], found["vdd"]

    started = time.monotonic()
    level, points = lock_level(found, folder)
    searched = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data = transistor_run(found, folder, level)
    times, values = at_edges(data, vdd)
    ran = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - searched
    model = model_vctrl(found, folder, level, points)

    rows = [f"{index:3d} {when:.6e} {values['vctrl'][index]:.6f} {values['xlf.zero'][index]:.6f} "
            f"{values['vtune'][index]:.6f} {model[index]:.6f}\n" for index, when in enumerate(times)]
    (folder / "loop_skew_edges.txt").write_text("# edge time_s vctrl_v zero_v vtune_v model_vctrl_v\n" + "".join(rows))
    travel = values["vctrl"][-1] - values["vctrl"][0]
    error = float(np.max(np.abs(model - values["vctrl"])))
    print(f"start_level_v = {level:.6f}")
    print("VCTRL at each REF edge (mV from start), transistors: "
          + " ".join(f"{1e3 * (value - values['vctrl'][0]):.2f}" for value in values["vctrl"]))
    print("VCTRL at each REF edge (mV from start), model: "
          + " ".join(f"{1e3 * (value - model[0]):.2f}" for value in model))
    print(f"travel_mv = {1e3 * travel:.4f}")
    print(f"model_travel_mv = {1e3 * (model[-1] - model[0]):.4f}")
    print(f"skew_error_mv = {1e3 * error:.4f}")
    print(f"skew_error_pct = {100 * error / abs(travel):.4f}")

    print(f"level_cpu_s = {searched:.1f}")
    print(f"transistor_cpu_s = {ran:.1f}")
    print(f"total_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"loop_skew: {error}", file=sys.stderr)
        sys.exit(1)
