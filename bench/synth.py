#!/usr/bin/env python3
# ------------------------------------------------------------------
# synth.py  --  closed-loop run of the whole synthesizer
# ------------------------------------------------------------------
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure import ngspice  # noqa: E402
from measure.waveform import (MeasureError, column, crossings, error_ppm, first_after, largest,  # noqa: E402
                              mean_between, mean_frequency, mean_power, read_table)

REFERENCE_HZ    = 20e6
DIVIDE          = 120
TARGET_HZ       = REFERENCE_HZ * DIVIDE
PRESET_OFFSET   = 1e-3
SEARCH_ACCURACY = 2e-4
SEARCH_RUNS     = 8
SEARCH_WINDOW_S = (45e-9, 70e-9)
CLOSED_LOOP_S   = 0.5e-6
WINDOW_CYCLES   = 4
MOVE_WINDOW_S   = 5e-9
PROGRESS_S      = 50e-9
HEARTBEAT_S     = 120
ENABLE_AT_S     = 2e-9
REF_DELAY_S     = 10e-9
STOP_S          = 0.765e-6
MINUTES         = 80
STEP            = "2p"
MAX_STEP        = "5p"

PRESET_NODES = ["vctrl", "xlf.zero", "vtune"]

# The simulated VCO frequency moves by about 1000 ppm for each 3 ps of maximum step, so the search and the
# closed loop share one time step. ngspice lowers trtol to 1 wherever an XSPICE device sits; xtrtol keeps the
# default of 7 that the search runs with.
#
# The ring kicks back onto VTUNE and EN_VCO, and the frequency follows what drives them: EN_VCO from a kit
# buf_2 instead of 1 kOhm moves it by about 3000 ppm, VTUNE through R3 and C3 instead of a source by about
# 350 ppm. The search therefore drives both as the loop does, and waits out the enable's kick on C3 before
# it measures.

LEVELS = ["spice/prescaler.spice", "spice/divider.spice", "spice/pump.spice", "spice/burlock.spice"]

# ------------------------------------------------------------------
# Bench parts
# ------------------------------------------------------------------
# The outside PMOS reference is a kit mirror fed by 10 uA.
PMOS = "sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0"
BIAS_SOURCE = f"""\
iref    PREF VSS dc 10u
xpdiode PREF PREF VDD VDD {PMOS}
xpout   IBIAS PREF VDD VDD {PMOS}
"""

# The PA-like load is a kit MIM capacitor of about 200 fF.
OUT_LOAD = "xload OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1\n"


def deck_head(title, environment):
    lines = [f"* {title}", f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in LEVELS]
    return "\n".join(lines) + "\n"


def environment():
    try:
        found = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "vdd", "corner")}
    except KeyError as missing:
        raise MeasureError(f"run under signoff: {missing} is not set") from None
    found["vdd"] = float(found["vdd"])
    found["dir"] = Path(found["dir"])
    return found


# ------------------------------------------------------------------
# VCO search
# ------------------------------------------------------------------
def vco_frequency(environment, vtune, index):
    """Free-running VCO frequency at one VTUNE, with the loop's own bias, filter branch, enable driver and loads."""
    folder, vdd = environment["dir"], environment["vdd"]
    table = folder / f"search{index}.txt"
    deck = folder / f"search{index}.sp"
    deck.write_text(deck_head(f"VCO at VTUNE = {vtune:.6f} V", environment) + BIAS_SOURCE + OUT_LOAD + f"""\
vdd    VDD VSS {vdd}
vss    VSS 0 0
vtune  VTUNE_SRC VSS {vtune:.6f}
xlf    VTUNE_SRC VTUNE VDD VDD VSS loop_filter
vref   REFSRC VSS pulse(0 {vdd} 2n 200p 200p 24.8n 50n)
rref   REFSRC REF_G 50
venvco ENSRC VSS pwl(0 0 1n 0 1.05n {vdd})
xenvco ENSRC VSS VSS VDD VDD EN_VCO sky130_fd_sc_hd__buf_2
xbias  IBIAS VDD IVCO ICP IBUF VDD VSS bias
xvco   VTUNE EN_VCO IVCO RING VDD VSS vco
xvbuf  RING EN_VCO OUT DIVCLK VDD VSS vco_buffer
xdiv   DIVCLK REF_G VDD START FB VDD VSS divider
.options method=gear
.save v(DIVCLK)
.tran {STEP} {SEARCH_WINDOW_S[1] * 1e9:.0f}n 0 {MAX_STEP}
.control
run
set wr_vecnames
set wr_singlescale
wrdata {table.name} v(DIVCLK)
.endc
.end
""")
    ngspice.run(deck, MINUTES)
    data = read_table(table)
    edges = crossings(data["time"], column(data, "v(divclk)"), vdd / 2)
    frequency = mean_frequency(edges, *SEARCH_WINDOW_S, multiple=2)
    print(f"search run {index}: VTUNE {vtune:.6f} V gives {frequency / 1e9:.6f} GHz", flush=True)
    return frequency


def search_preset(environment):
    """VTUNE giving the preset frequency, by the secant method, and every point the search ran."""
    goal = TARGET_HZ * (1 + PRESET_OFFSET)
    points = [(vtune, vco_frequency(environment, vtune, index)) for index, vtune in enumerate((0.75, 0.95))]
    for index in range(2, SEARCH_RUNS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 / goal - 1) <= SEARCH_ACCURACY:
            return v1, f1, points
        if f1 == f0:
            break
        vtune = min(max(v1 + (goal - f1) * (v1 - v0) / (f1 - f0), 0.0), environment["vdd"])
        points.append((vtune, vco_frequency(environment, vtune, index)))
    vtune, frequency = points[-1]
    if abs(frequency / goal - 1) > SEARCH_ACCURACY:
        raise MeasureError(f"VCO search ended {error_ppm(frequency, goal):.0f} ppm from its goal after {len(points)} runs")
    return vtune, frequency, points


# ------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------
SAVED = ["v(xdut.divclk)", "v(xdut.ref_pfd)", "v(xdut.fb)", "v(xdut.pfd_en)", "v(xdut.start)", "v(xdut.vctrl)",
         "v(xdut.vtune)", "v(lock)", "i(vdd)"]


def closed_loop(environment, vtune, stop=STOP_S, saved=SAVED, name="closed_loop", minutes=MINUTES):
    """The whole macro from ENABLE to 0.5 us after the divider starts, filter preset to vtune."""
    # d_cosim sets the RTL inputs before its processes start, so a level held from time 0 is never seen as a
    # reset. ENABLE therefore falls once at 0.6 ns, as at the end of a frame, before it rises to start the run.
    folder, vdd = environment["dir"], environment["vdd"]
    wrapper = (ROOT / "bench/ctrl_cosim.spice").read_text()
    link = folder / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build/ctrl/burlock_ctrl.vvp")
    # ngspice lowers the case of sim_args, so the compiled controller is reached by a link in the run folder.
    (folder / "ctrl_cosim.spice").write_text(re.sub(r"\$ROOT/build/ctrl/burlock_ctrl\.vvp", "./ctrl.vvp", wrapper))
    held = " ".join(f"v(xdut.{node})={vtune:.6f}" for node in PRESET_NODES)
    table = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    deck.write_text(deck_head("burlock closed loop", environment) + '.include "ctrl_cosim.spice"\n' + BIAS_SOURCE + OUT_LOAD + f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
vref    REFSRC VSS pulse(0 {vdd} {REF_DELAY_S} 200p 200p 24.8n 50n)
rref    REFSRC REF 50
venable ENSRC VSS pwl(0 0 0.2n 0 0.3n {vdd} 0.5n {vdd} 0.6n 0 {ENABLE_AT_S} 0 {ENABLE_AT_S + 0.2e-9} {vdd})
renable ENSRC ENABLE 1k
xdut    VDD VSS REF ENABLE IBIAS OUT LOCK burlock
clock   LOCK VSS 5f
.ic {held}
.options method=gear
.save {" ".join(saved)}
.tran {STEP} {stop} 0 {MAX_STEP}
.control
set xtrtol=7
run
set wr_vecnames
set wr_singlescale
wrdata {table.name} {" ".join(saved)}
.endc
.end
""")
    # signoff's .spiceinit turns ngspice's own progress report off, so the run's wall time stands in for it.
    started = time.monotonic()
    reported = {"simulated": 0.0, "wall": started}

    def progress(simulated):
        now = time.monotonic()
        if simulated is not None and simulated >= reported["simulated"] + PROGRESS_S:
            reported["simulated"] = simulated
            print(f"{name} at {simulated * 1e9:.0f} of {stop * 1e9:.0f} ns", flush=True)
        elif simulated is None and now >= reported["wall"] + HEARTBEAT_S:
            reported["wall"] = now
            print(f"{name} still running after {(now - started) / 60:.0f} min", flush=True)

    ngspice.run(deck, minutes, progress)
    return read_table(table)


def divider_start(data, vdd):
    return first_after(crossings(data["time"], column(data, "v(xdut.start)"), vdd / 2), 0.0)


def figures(data, vdd, preset):
    time = data["time"]
    start = divider_start(data, vdd)
    stop = start + CLOSED_LOOP_S
    if stop > time[-1]:
        raise MeasureError(f"the run ends {(stop - time[-1]) * 1e9:.1f} ns before the closed-loop window does")
    window = (stop - WINDOW_CYCLES / REFERENCE_HZ, stop)

    vco_edges = crossings(time, column(data, "v(xdut.divclk)"), vdd / 2)
    frequency = mean_frequency(vco_edges, *window, multiple=2)

    enabled = first_after(crossings(time, column(data, "v(xdut.pfd_en)"), vdd / 2), 0.0)
    first_ref = first_after(crossings(time, column(data, "v(xdut.ref_pfd)"), vdd / 2), enabled)
    first_fb = first_after(crossings(time, column(data, "v(xdut.fb)"), vdd / 2), enabled)

    # The filter's move is averaged over the last few ns before the PFD first acts, which
    # takes out the VCO's ripple on VTUNE.
    first = min(first_ref, first_fb)
    before = (first - MOVE_WINDOW_S, first)
    moves = [mean_between(time, column(data, f"v(xdut.{node})"), *before) - preset for node in ("vctrl", "vtune")]

    return {
        "freq_error_ppm": abs(error_ppm(frequency, TARGET_HZ)),
        "freq_ghz": frequency / 1e9,
        "power_mw": 1e3 * mean_power(time, -column(data, "i(vdd)"), vdd, *window),
        "vctrl_v": mean_between(time, column(data, "v(xdut.vctrl)"), *window),
        "first_edge_skew_ns": abs(first_fb - first_ref) * 1e9,
        "filter_move_mv": 1e3 * largest(moves),
        "divider_start_ns": start * 1e9,
        "lock_v": float(column(data, "v(lock)")[-1]),
    }


def cycle_errors(data, vdd):
    """Frequency error in each reference cycle of the closed loop, from the divider's start."""
    time = data["time"]
    start = divider_start(data, vdd)
    references = crossings(time, column(data, "v(xdut.ref_pfd)"), vdd / 2)
    references = references[references >= start][:round(CLOSED_LOOP_S * REFERENCE_HZ) + 1]
    vco_edges = crossings(time, column(data, "v(xdut.divclk)"), vdd / 2)
    return [error_ppm(mean_frequency(vco_edges, begin, end, multiple=2), TARGET_HZ)
            for begin, end in zip(references[:-1], references[1:])]


# ------------------------------------------------------------------
# Model replay
# ------------------------------------------------------------------
def replay(environment, data, vtune, points):
    """The loop model, fitted by its own block runs here, from the same preset and start as the closed loop.

    VCTRL of both is compared at every REF edge of the 0.5 us closed loop. The model's VCO table holds only
    the search's points, which span the preset's neighbourhood.
    """
    import fit
    import model
    folder = environment["dir"] / "fit"
    fit.fit_corner(environment, folder, vco_points=points)
    run = model.run_model(folder, environment["dir"], "replay", stop_s=STOP_S, start_v=vtune,
                          enable_s=ENABLE_AT_S, ref_delay_s=REF_DELAY_S)
    time, vdd = data["time"], environment["vdd"]
    start = divider_start(data, vdd)
    model_time = run["trace"]["time_s"]
    edges = (model_time >= start) & (model_time <= start + CLOSED_LOOP_S)
    if edges.sum() < round(CLOSED_LOOP_S * REFERENCE_HZ):
        raise MeasureError(f"the model run holds {edges.sum()} REF edges of the closed loop")
    model_vctrl = run["trace"]["vctrl_v"][edges]
    transistor_vctrl = numpy.interp(model_time[edges], time, column(data, "v(xdut.vctrl)"))
    with open(environment["dir"] / "replay_edges.csv", "w") as table:
        table.write("time_s,transistor_vctrl_v,model_vctrl_v\n")
        for row in zip(model_time[edges], transistor_vctrl, model_vctrl):
            table.write("{:.6e},{:.6f},{:.6f}\n".format(*row))
    return {
        "vctrl_error_mv": 1e3 * float(numpy.max(numpy.abs(model_vctrl - transistor_vctrl))),
        "vctrl_first_transistor_v": float(transistor_vctrl[0]),
        "vctrl_first_model_v": float(model_vctrl[0]),
        "model_cpu_s": run["cpu_s"],
    }


def main():
    found = environment()
    vtune, preset_hz, points = search_preset(found)
    print(f"preset_vtune_v = {vtune:.6f}")
    print(f"preset_error_ppm = {error_ppm(preset_hz, TARGET_HZ):.1f}")
    data = closed_loop(found, vtune)
    for name, value in figures(data, found["vdd"], vtune).items():
        print(f"{name} = {value:.6g}")
    print("error in each reference cycle (ppm): " + " ".join(f"{value:+.0f}" for value in cycle_errors(data, found["vdd"])))
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}", flush=True)
    for name, value in replay(found, data, vtune, points).items():
        print(f"{name} = {value:.6g}")
    print(f"total_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"synth: {error}", file=sys.stderr)
        sys.exit(1)
