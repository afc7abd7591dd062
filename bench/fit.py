#!/usr/bin/env python3
# ------------------------------------------------------------------
# fit.py  --  transistor fit of the blocks for the loop model
# ------------------------------------------------------------------
import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from measure import ngspice  # noqa: E402
from measure.waveform import MeasureError, column, crossings, first_after, mean_frequency, read_table  # noqa: E402

import synth  # noqa: E402

VCO_POINTS      = 12
VCO_NEAR_V      = 0.04
VCO_SETTLED     = 1e-3
START_STOP_S    = 40e-9
PUMP_STEP_V     = 0.05
PERIOD_S        = 1 / synth.REFERENCE_HZ
PULSE_REF_S     = 5e-9
SINGLE_S        = 2e-9
PULSE_STEP      = "5p"
PULSE_MAX_STEP  = "10p"
EDGE_SIDE_S     = 1e-16
FILTER_HZ       = 1e6
WINDOW_COARSE_S = [0.7e-9 + 0.2e-9 * step for step in range(6)]
WINDOW_FINE     = 3
WINDOW_FIRST_S  = 25e-9
WINDOW_STEP     = "50p"
WINDOW_WARM_S   = 0.3e-9
MINUTES         = 10

# ------------------------------------------------------------------
# Bench parts
# ------------------------------------------------------------------
# The pump's bias sees the VCO bias input as its load, as in pump_dc.
VCO_BIAS_LOAD = ("xvcoin  IVCO IVCO VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 "
                 "nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0\n")

# The detector leaves reset before the first REF edge, so it starts from a known state and
# never takes a lagging FB as leading by a whole period.
EDGES = """\
venpfd  PFDENSRC VSS pwl(0 0 2n 0 2.2n {vdd})
xenpfd  PFDENSRC VSS VSS VDD VDD PFD_EN sky130_fd_sc_hd__buf_2
vref    REFSRC VSS pulse(0 {vdd} {delay} 150p 150p 24.85n 50n)
vfb     FBSRC VSS pulse(0 {vdd} {fb_delay} 150p 150p 24.85n 50n)
xrefbuf REFSRC VSS VSS VDD VDD REF sky130_fd_sc_hd__buf_2
xfbbuf  FBSRC VSS VSS VDD VDD FB sky130_fd_sc_hd__buf_2
"""


def deck_head(title, environment, levels=("spice/pump.spice",)):
    lines = [f"* {title}", f'.include "{environment["header"]}"', f'.include "{environment["netlist"]}"']
    lines += [f'.include "{ROOT / level}"' for level in levels]
    return "\n".join(lines) + "\n"


def write_deck(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return deck


class Clock:
    """CPU time of the ngspice runs, part by part."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def used():
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return children.ru_utime + children.ru_stime

    def part(self, name, work, *arguments, **options):
        before = self.used()
        result = work(*arguments, **options)
        self.parts[name] = self.used() - before
        return result


# ------------------------------------------------------------------
# VCO
# ------------------------------------------------------------------
# The VCO-only deck is synth's search deck without the divider and the
# reference: the ring, its buffer, the bias, the enable driver and the
# filter branch to VTUNE are the same, so the frequency is the search's.
# Several VTUNE points share one deck as separate channels.
def vco_deck(environment, folder, name, vtunes, stop):
    vdd = environment["vdd"]
    channels = "\n".join(f"xc{index} VDD VSS vco_channel vtune={vtune:.6f}" for index, vtune in enumerate(vtunes))
    saved = " ".join(f"v(xc{index}.divclk) v(xc{index}.en_vco)" for index in range(len(vtunes)))
    text = deck_head(f"VCO at VTUNE = {', '.join(f'{v:.4f}' for v in vtunes)} V", environment, ()) + f"""\
.subckt vco_channel VDD VSS vtune=0
{synth.BIAS_SOURCE}{synth.OUT_LOAD}vtune  VTUNE_SRC VSS {{vtune}}
xlf    VTUNE_SRC VTUNE VDD VDD VSS loop_filter
venvco ENSRC VSS pwl(0 0 1n 0 1.05n {vdd})
xenvco ENSRC VSS VSS VDD VDD EN_VCO sky130_fd_sc_hd__buf_2
xbias  IBIAS VDD IVCO ICP IBUF VDD VSS bias
xvco   VTUNE EN_VCO IVCO RING VDD VSS vco
xvbuf  RING EN_VCO OUT DIVCLK VDD VSS vco_buffer
.ends
vdd    VDD VSS {vdd}
vss    VSS 0 0
{channels}
.options method=gear
.save {saved}
.tran {synth.STEP} {stop * 1e9:.0f}n 0 {synth.MAX_STEP}
.control
run
set wr_vecnames
set wr_singlescale
wrdata {name}.txt {saved}
.endc
.end
"""
    ngspice.run(write_deck(folder, name, text), MINUTES)
    data = read_table(Path(folder) / f"{name}.txt")
    return [{"time": data["time"], "v(divclk)": column(data, f"v(xc{index}.divclk)"),
             "v(en_vco)": column(data, f"v(xc{index}.en_vco)")} for index in range(len(vtunes))]


def start_time(data, vdd, settled_hz):
    """Time from EN_VCO until every two-period mean stays within VCO_SETTLED of settled, or NaN if it never does."""
    enabled = first_after(crossings(data["time"], column(data, "v(en_vco)"), vdd / 2), 0.0)
    edges = crossings(data["time"], column(data, "v(divclk)"), vdd / 2)
    edges = edges[edges > enabled]
    if edges.size < 4:
        raise MeasureError("the VCO made fewer than four DIVCLK edges")
    periods = (edges[2:] - edges[:-2]) / 2
    off = np.abs(periods * settled_hz - 1) > VCO_SETTLED
    if off[-1]:
        return math.nan
    last_off = np.nonzero(off)[0]
    index = last_off[-1] + 1 if last_off.size else 0
    return float(edges[index] - enabled)


def vco_point(environment, folder, name, vtune):
    vdd = environment["vdd"]
    data = vco_deck(environment, folder, name, [vtune], synth.SEARCH_WINDOW_S[1])[0]
    edges = crossings(data["time"], column(data, "v(divclk)"), vdd / 2)
    frequency = mean_frequency(edges, *synth.SEARCH_WINDOW_S, multiple=2)
    return float(vtune), frequency, start_time(data, vdd, frequency)


# The curve bends by up to 1 % of its frequency between uniform points, so two
# more points either side of the lock level give the model its local slope.
def vco_curve(environment, folder):
    """Frequency and start time over VTUNE from 0 to VDD, and close to the lock level, one run a point."""
    table = [vco_point(environment, folder, f"vco{index}", vtune)
             for index, vtune in enumerate(np.linspace(0.0, environment["vdd"], VCO_POINTS))]
    level = lock_level(table)
    for index, vtune in enumerate((level - VCO_NEAR_V, level + VCO_NEAR_V)):
        if min(abs(vtune - row[0]) for row in table) > VCO_NEAR_V / 2:
            table.append(vco_point(environment, folder, f"vco_near{index}", vtune))
    return sorted(table)


def vco_start_only(environment, folder, points):
    """Start time at the search point nearest the target, whose frequency is taken as settled."""
    vtune, frequency = min(points, key=lambda point: abs(point[1] - synth.TARGET_HZ))
    data = vco_deck(environment, folder, "vco_start", [vtune], START_STOP_S)[0]
    return start_time(data, environment["vdd"], frequency)


def lock_level(vco_table):
    """VTUNE of the target frequency, by linear interpolation in the table."""
    vtune = np.array([row[0] for row in vco_table])
    frequency = np.array([row[1] for row in vco_table])
    if len(vtune) == 1:
        return float(vtune[0])
    above = np.nonzero(frequency >= synth.TARGET_HZ)[0]
    if above.size == 0 or above[0] == 0:
        index = 1 if above.size == 0 or len(vtune) < 2 else above[0] + 1
        index = min(max(index, 1), len(vtune) - 1)
    else:
        index = above[0]
    v0, v1, f0, f1 = vtune[index - 1], vtune[index], frequency[index - 1], frequency[index]
    return float(v0 + (synth.TARGET_HZ - f0) * (v1 - v0) / (f1 - f0))


def start_near(vco_table, level):
    """The later start of the two table points either side of the lock level."""
    vtune = np.array([row[0] for row in vco_table])
    index = int(np.clip(np.searchsorted(vtune, level), 1, max(len(vtune) - 1, 1)))
    starts = [row[2] for row in vco_table[max(index - 1, 0):index + 1]]
    if not all(math.isfinite(value) for value in starts):
        raise MeasureError(f"the VCO does not settle within {VCO_SETTLED:.1%} near the lock level {level:.3f} V")
    return max(starts)


# ------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------
def pump_curve(environment, folder):
    """Static up and down currents over VCTRL from 0 V to VDD."""
    vdd = environment["vdd"]
    text = deck_head("pump currents over VCTRL", environment) + f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
ibias   VDD IBIAS 10u
rbias   VDD IBIAS 1meg
cbias   VDD IBIAS 100f
ven     ENSRC VSS {vdd}
ren     ENSRC EN 1k
vup     UPSRC VSS {vdd}
vupb    UPBSRC VSS 0
vdn     DNSRC VSS 0
vdnb    DNBSRC VSS {vdd}
rup     UPSRC UP 1k
rupb    UPBSRC UPB 1k
rdn     DNSRC DN 1k
rdnb    DNBSRC DNB 1k
xbias   IBIAS EN IVCO ICP IBUF VDD VSS bias
xpump   UP UPB DN DNB VCTRL EN ICP IBUF VDD VSS pump
{VCO_BIAS_LOAD}vctrl   VCTRL VSS 0.9
.control
dc vctrl 0 {vdd} {PUMP_STEP_V}
let iup = i(vctrl)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vctrl 0 {vdd} {PUMP_STEP_V}
let idn = -i(vctrl)
let iup = dc1.iup
set wr_vecnames
set wr_singlescale
wrdata pump.txt iup idn
.endc
.end
"""
    ngspice.run(write_deck(folder, "pump", text), MINUTES)
    rows = np.loadtxt(Path(folder) / "pump.txt", skiprows=1, ndmin=2)
    if rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise MeasureError("pump.txt: expected VCTRL, up and down columns")
    return [tuple(float(value) for value in row) for row in rows]


def pump_at(pump_table, vctrl):
    rows = np.array(pump_table)
    return float(np.interp(vctrl, rows[:, 0], rows[:, 1])), float(np.interp(vctrl, rows[:, 0], rows[:, 2]))


# ------------------------------------------------------------------
# PFD and lock window
# ------------------------------------------------------------------
def pfd_timing(environment, folder):
    """Reset width (overlap of UP and DN) and DN path delay minus UP path delay, at the second comparison."""
    vdd = environment["vdd"]
    text = deck_head("PFD reset width and path skew", environment, ()) + f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
vref    REFSRC VSS pulse(0 {vdd} 10n 150p 150p 24.85n 50n)
vfb     FBSRC VSS pulse(0 {vdd} 10n 150p 150p 24.85n 50n)
ven     ENSRC VSS pwl(0 0 2n 0 2.15n {vdd})
xref    REFSRC VSS VSS VDD VDD REF sky130_fd_sc_hd__buf_2
xfb     FBSRC VSS VSS VDD VDD FB sky130_fd_sc_hd__buf_2
xen     ENSRC VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1
xdut    REF FB EN UP UPB DN DNB VDD VSS pfd
xwin    UP DN EN IN_WINDOW VDD VSS lock_window
cup     UP VSS 5f
cupb    UPB VSS 5f
cdn     DN VSS 5f
cdnb    DNB VSS 5f
cwin    IN_WINDOW VSS 5f
.save v(REF) v(FB) v(UP) v(DN)
.tran 10p 75n
.control
run
set wr_vecnames
set wr_singlescale
wrdata pfd.txt v(REF) v(FB) v(UP) v(DN)
.endc
.end
"""
    ngspice.run(write_deck(folder, "pfd", text), MINUTES)
    data = read_table(Path(folder) / "pfd.txt")

    def edge(name, kind):
        found = crossings(data["time"], column(data, f"v({name})"), vdd / 2, kind)
        if found.size < 2:
            raise MeasureError(f"the PFD run has fewer than two {kind} edges of {name}")
        return float(found[1])

    up_rise, dn_rise = edge("up", "rise"), edge("dn", "rise")
    reset = min(edge("up", "fall"), edge("dn", "fall")) - max(up_rise, dn_rise)
    skew = (dn_rise - edge("fb", "rise")) - (up_rise - edge("ref", "rise"))
    return reset, skew, up_rise - edge("ref", "rise")


# The window's flop samples its delayed pulse on each pulse's fall, so every
# comparison gives its own verdict, and one run steps the skew cycle by cycle.
def window_steps(environment, folder, name, late, early, step):
    """IN_WINDOW verdicts with FB late and FB early by each |skew| in turn, one skew a reference cycle."""
    vdd = environment["vdd"]
    edge = 150e-12

    # The first comparisons after enable read differently, so two in-window cycles lead each staircase.
    late, early = [WINDOW_WARM_S] * 2 + list(late), [WINDOW_WARM_S] * 2 + list(early)

    def fb_wave(sign, skews):
        points = [(0.0, 0.0)]
        for index, skew in enumerate(skews):
            rise = WINDOW_FIRST_S + index * PERIOD_S + sign * skew
            points += [(rise, 0.0), (rise + edge, vdd), (rise + PERIOD_S / 2 - edge, vdd), (rise + PERIOD_S / 2, 0.0)]
        return " ".join(f"{when:.5e} {value:g}" for when, value in points)

    stop = WINDOW_FIRST_S + max(len(late), len(early)) * PERIOD_S
    text = deck_head("lock window against FB skew", environment, ()) + f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
ven     ENSRC VSS pwl(0 0 1n 0 1.15n {vdd})
xen     ENSRC VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
vref    REFSRC VSS pulse(0 {vdd} {WINDOW_FIRST_S:.4e} {edge} {edge} {PERIOD_S / 2 - edge:.4e} {PERIOD_S:.4e})
xref    REFSRC VSS VSS VDD VDD REF sky130_fd_sc_hd__buf_2
vlate   LATESRC VSS pwl({fb_wave(1, late)})
vearly  EARLYSRC VSS pwl({fb_wave(-1, early)})
xlate   LATESRC VSS VSS VDD VDD FB_LATE sky130_fd_sc_hd__buf_2
xearly  EARLYSRC VSS VSS VDD VDD FB_EARLY sky130_fd_sc_hd__buf_2
xpfdl   REF FB_LATE EN UPL UPBL DNL DNBL VDD VSS pfd
xwinl   UPL DNL EN WIN_LATE VDD VSS lock_window
xpfde   REF FB_EARLY EN UPE UPBE DNE DNBE VDD VSS pfd
xwine   UPE DNE EN WIN_EARLY VDD VSS lock_window
cupl    UPL VSS 5f
cupbl   UPBL VSS 5f
cdnl    DNL VSS 5f
cdnbl   DNBL VSS 5f
cwinl   WIN_LATE VSS 5f
cupe    UPE VSS 5f
cupbe   UPBE VSS 5f
cdne    DNE VSS 5f
cdnbe   DNBE VSS 5f
cwine   WIN_EARLY VSS 5f
.save v(WIN_LATE) v(WIN_EARLY)
.tran {step} {stop * 1e9:.1f}n 0 {step}
.control
run
set wr_vecnames
set wr_singlescale
wrdata {name}.txt v(WIN_LATE) v(WIN_EARLY)
.endc
.end
"""
    ngspice.run(write_deck(folder, name, text), MINUTES)
    data = read_table(Path(folder) / f"{name}.txt")
    # Each verdict is read 2 ns before the next reference edge, after the earliest FB edge has passed.
    cycles = max(len(late), len(early))
    reads = [np.searchsorted(data["time"], WINDOW_FIRST_S + (index + 1) * PERIOD_S - 2e-9) for index in range(cycles)]
    return [[bool(column(data, f"v({node})")[at] > vdd / 2) for at in reads[2:len(skews)]]
            for node, skews in (("win_late", late), ("win_early", early))]


def edge_of(skews, verdicts):
    """Midpoint between the last skew in window and the first out, along ascending |skew|."""
    for (inner, inside), (outer, outside) in zip(zip(skews, verdicts), zip(skews[1:], verdicts[1:])):
        if inside and not outside:
            if any(verdicts[skews.index(outer):]):
                raise MeasureError("the lock window verdict changes more than once over the skews tried")
            return inner, outer
    raise MeasureError("the lock window verdict does not change over the skews tried")


def window_width(environment, folder):
    """|skew| at which the verdict changes, FB late and FB early, from a coarse and a fine staircase."""
    late, early = window_steps(environment, folder, "window_coarse", WINDOW_COARSE_S, WINDOW_COARSE_S, WINDOW_STEP)
    brackets = [edge_of(WINDOW_COARSE_S, late), edge_of(WINDOW_COARSE_S, early)]
    steps = [[inner + (outer - inner) * k / (WINDOW_FINE + 1) for k in range(1, WINDOW_FINE + 1)]
             for inner, outer in brackets]
    verdicts = window_steps(environment, folder, "window_fine", *steps, WINDOW_STEP)
    found = []
    for (inner, outer), tried, inside in zip(brackets, steps, verdicts):
        low, high = edge_of([inner] + tried + [outer], [True] + inside + [False])
        found.append(((low + high) / 2, (high - low) / 2))
    return found


# ------------------------------------------------------------------
# Lock-state pump pulse
# ------------------------------------------------------------------
def pump_stage(vdd):
    """Bias from the outside reference, PFD with its window load, and the pump, with VCTRL left open."""
    return f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
iref    PREF VSS 10u
xpdiode PREF PREF VDD VDD {synth.PMOS}
xpout   IBIAS PREF VDD VDD {synth.PMOS}
xbias   IBIAS VDD VDD ICP IBUF VDD VSS bias
xpfd    REF FB PFD_EN UP UPB DN DNB VDD VSS pfd
xwin    UP DN PFD_EN IN_WINDOW VDD VSS lock_window
cwin    IN_WINDOW VSS 5f
xpump   UP UPB DN DNB VCTRL VDD ICP IBUF VDD VSS pump
"""


def pulse_current(environment, folder, level, skew=0.0, name="pulse"):
    """Current into VCTRL, held at level, over the second reference period, FB late by skew."""
    vdd = environment["vdd"]
    edges = EDGES.format(vdd=vdd, delay=f"{PULSE_REF_S:.4e}", fb_delay=f"{PULSE_REF_S + skew:.4e}")
    text = deck_head("lock-state pump pulse", environment) + edges + pump_stage(vdd) + f"""\
vhold   VCTRL VSS {level:.6f}
.options method=gear
.save v(REF) i(vhold)
.tran {PULSE_STEP} 110n 0 {PULSE_MAX_STEP}
.control
run
set wr_vecnames
set wr_singlescale
wrdata {name}.txt v(REF) i(vhold)
.endc
.end
"""
    ngspice.run(write_deck(folder, name, text), MINUTES)
    data = read_table(Path(folder) / f"{name}.txt")
    start = crossings(data["time"], column(data, "v(ref)"), vdd / 2)[1]
    return data["time"], column(data, "i(vhold)"), float(start)


def ideal_pulse(times, reset, skew, up, down):
    """The model's own pulse: the earlier path on at 0, the later after |skew|, both off after the overlap."""
    late = abs(skew)
    first = (times >= 0) & (times < late + reset)
    second = (times >= late) & (times < late + reset)
    up_on, down_on = (first, second) if skew >= 0 else (second, first)
    return np.where(up_on, up, 0.0) - np.where(down_on, down, 0.0)


def resample_grid(reset, skew):
    """2 ps over the pulse and the switching, 100 ps over the rest of the period, and both sides of each ideal edge."""
    edges = np.array([abs(skew), abs(skew) + reset])
    sides = np.concatenate((edges - EDGE_SIDE_S, edges + EDGE_SIDE_S))
    return np.unique(np.concatenate((np.arange(0, 3e-9, 2e-12), np.arange(3e-9, PERIOD_S, 100e-12), [PERIOD_S], sides)))


def component_20mhz(times, current):
    """Amplitude of the 20 MHz component of one reference period of current."""
    phase = np.exp(-2j * math.pi * synth.REFERENCE_HZ * times)
    return float(2 * abs(np.trapezoid(current * phase, times)) / PERIOD_S)


def pulse_excess(environment, folder, level, reset, skew, pump_table):
    times, current, start = pulse_current(environment, folder, level)
    grid = resample_grid(reset, skew)
    whole = np.interp(start + grid, times, current)
    up, down = pump_at(pump_table, level)
    ideal = ideal_pulse(grid, reset, skew, up, down)
    return {"grid": grid, "whole": whole, "excess": whole - ideal,
            "whole_20mhz_a": component_20mhz(grid, whole), "ideal_20mhz_a": component_20mhz(grid, ideal),
            "charge_c": float(np.trapezoid(whole, grid)), "ideal_charge_c": float(np.trapezoid(ideal, grid))}


def single_sided(environment, folder, level, pulse, pump_table):
    """Charge of one path steered alone against its static current, from FB SINGLE_S late and early.

    The ratio is taken at SINGLE_S, away from the 1 ns of the skew row that judges the model.
    """
    up, down = pump_at(pump_table, level)
    ratios = []
    for skew, static, name in ((SINGLE_S, up, "single_late"), (-SINGLE_S, -down, "single_early")):
        times, current, start = pulse_current(environment, folder, level, skew, name)
        grid = start + np.linspace(-PERIOD_S / 2, PERIOD_S / 2, 20001)
        charge = float(np.trapezoid(np.interp(grid, times, current), grid))
        ratios.append((charge - pulse["charge_c"]) / (static * SINGLE_S))
    return tuple(ratios)


# ------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------
def filter_values(environment, folder, level):
    """R2, C1, C2, R3 and C3 from two AC runs of the loop_filter netlist at one frequency.

    VCTRL driven with VTUNE held: the current into the VTUNE source is 1/R3, ZERO over VCTRL is
    1/(1 + jwR2C1), and the rest of the VCTRL admittance is jwC2 + jwC1 ZERO/VCTRL. VTUNE driven
    with VCTRL held: the admittance is 1/R3 + jwC3.
    """
    vdd = environment["vdd"]
    text = deck_head("loop filter values", environment, ()) + f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
ven     ENABLE VSS {vdd}
vctrl   VCTRL VSS dc {level:.6f} ac 1
vtune   VTUNE VSS dc {level:.6f} ac 0
xlf     VCTRL VTUNE ENABLE VDD VSS loop_filter
.control
ac lin 1 {FILTER_HZ} {FILTER_HZ}
let yctrl = -i(vctrl)
let ythree = i(vtune)
let zero = v(xlf.zero)
alter vctrl ac=0
alter vtune ac=1
ac lin 1 {FILTER_HZ} {FILTER_HZ}
let ytune = -i(vtune)
let yctrl = ac1.yctrl
let ythree = ac1.ythree
let zero = ac1.zero
let ctrl_re = real(yctrl)
let ctrl_im = imag(yctrl)
let three_re = real(ythree)
let three_im = imag(ythree)
let zero_re = real(zero)
let zero_im = imag(zero)
let tune_re = real(ytune)
let tune_im = imag(ytune)
print ctrl_re ctrl_im three_re three_im zero_re zero_im tune_re tune_im
.endc
.end
"""
    log = ngspice.run(write_deck(folder, "filter", text), MINUTES)
    yctrl, ythree, zero, ytune = (complex(ngspice.printed(log, f"{name}_re"), ngspice.printed(log, f"{name}_im"))
                                  for name in ("ctrl", "three", "zero", "tune"))
    return passives(yctrl, ythree, zero, ytune, 2 * math.pi * FILTER_HZ)


def passives(yctrl, ythree, zero, ytune, omega):
    """R2, C1, C2, R3 and C3 from the admittances and the ZERO transfer of filter_values."""
    rest = yctrl - ythree
    c1 = -rest.real / (omega * zero.imag)
    c2 = (rest.imag - omega * c1 * zero.real) / omega
    r2 = (1 / zero).imag / omega / c1
    r3 = 1 / ythree.real
    c3 = (ytune - 1 / r3).imag / omega
    return {"r2_ohm": r2, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}


def hold_level(environment, folder):
    """VCTRL and VTUNE held by the power-down divider, from an operating point with ENABLE low."""
    vdd = environment["vdd"]
    text = deck_head("loop filter hold level", environment, ()) + f"""\
vdd     VDD VSS {vdd}
vss     VSS 0 0
ven     ENABLE VSS 0
xlf     VCTRL VTUNE ENABLE VDD VSS loop_filter
.control
op
let hold_ctrl = v(vctrl)
let hold_tune = v(vtune)
print hold_ctrl hold_tune
.endc
.end
"""
    log = ngspice.run(write_deck(folder, "hold", text), MINUTES)
    return ngspice.printed(log, "hold_ctrl"), ngspice.printed(log, "hold_tune")


# ------------------------------------------------------------------
# Files of the model
# ------------------------------------------------------------------
def write_files(folder, environment, fit):
    folder = Path(folder)
    heading = f"# burlock fit at corner {environment['corner']}, VDD {environment['vdd']:g} V\n"
    names = ["vdd", "ref_hz", "divide", "pfd_reset_s", "pfd_skew_s", "window_s", "r2_ohm", "c1_f", "c2_f",
             "r3_ohm", "c3_f", "hold_v", "vco_start_s", "pump_start_s", "single_up", "single_dn"]
    values = {"vdd": environment["vdd"], "ref_hz": synth.REFERENCE_HZ, "divide": synth.DIVIDE, **fit["params"]}
    lines = [heading, f"# lock window edges: FB late {fit['window'][0]:.4e} s, FB early {fit['window'][1]:.4e} s\n"]
    lines += [f"{name} {values[name]:.6e}\n" for name in names]
    (folder / "params.txt").write_text("".join(lines))

    rows = [f"{vtune:.6f} {frequency:.6f}\n" for vtune, frequency, _ in fit["vco"]]
    (folder / "vco_table.txt").write_text(heading + "# vtune_v frequency_hz\n" + "".join(rows))

    rows = [f"{vctrl:.4f} {up:.6e} {down:.6e}\n" for vctrl, up, down in fit["pump"]]
    (folder / "pump_table.txt").write_text(heading + "# vctrl_v up_a down_a\n" + "".join(rows))

    pulse = fit["pulse"]
    rows = [f"{when:.9e} {value:.6e}\n" for when, value in zip(pulse["grid"], pulse["excess"])]
    note = (f"# VCTRL held at {fit['level']:.4f} V; time 0 at the REF edge at the PFD input\n"
            "# excess = transistor current into VCTRL minus the static currents of the earlier path\n"
            "# from 0 to |skew| + reset and of the later path from |skew| to |skew| + reset\n")
    (folder / "pulse_table.txt").write_text(heading + note + "# time_s excess_a\n" + "".join(rows))


def fit_corner(environment, folder, vco_points=None):
    """Simulate the blocks at the corner of environment and write the model's files into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    clock = Clock()
    if vco_points:
        start = clock.part("vco", vco_start_only, environment, folder, vco_points)
        vco = [(vtune, frequency, start) for vtune, frequency in sorted(vco_points)]
    else:
        vco = clock.part("vco", vco_curve, environment, folder)
    level = lock_level(vco)
    pump = clock.part("pump", pump_curve, environment, folder)
    reset, skew, up_delay = clock.part("pfd", pfd_timing, environment, folder)
    window = clock.part("window", window_width, environment, folder)
    pulse = clock.part("pulse", pulse_excess, environment, folder, level, reset, skew, pump)
    single_up, single_dn = clock.part("single", single_sided, environment, folder, level, pulse, pump)
    passives = clock.part("filter", filter_values, environment, folder, level)
    hold, hold_tune = clock.part("hold", hold_level, environment, folder)

    start = start_near(vco, level)
    window_s = (window[0][0] + window[1][0]) / 2
    fit = {"vco": vco, "pump": pump, "pulse": pulse, "level": level,
           "window": (window[0][0], -window[1][0]),
           "params": {"pfd_reset_s": reset, "pfd_skew_s": skew, "window_s": window_s, **passives,
                      "hold_v": hold, "vco_start_s": start, "pump_start_s": 0.0,
                      "single_up": single_up, "single_dn": single_dn}}
    write_files(folder, environment, fit)
    return {**fit, "up_delay_s": up_delay, "hold_tune_v": hold_tune, "window_step_s": max(window[0][1], window[1][1]),
            "cpu_s": clock.parts}


def report(fit, vdd):
    vco = fit["vco"]
    print("VCO table (V, GHz, start ns): " + ", ".join(f"{v:.3f} {f / 1e9:.4f} {s * 1e9:.2f}" for v, f, s in vco))
    level = fit["level"]
    if len(vco) > 1:
        slope = np.gradient([row[1] for row in vco], [row[0] for row in vco])
        kvco = float(np.interp(level, [row[0] for row in vco], slope))
        print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"lock_level_v = {level:.4f}")
    for vctrl in (0.5, 0.9, 1.2):
        up, down = pump_at(fit["pump"], vctrl)
        print(f"pump at {vctrl} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA")
    for name, value in fit["params"].items():
        print(f"{name} = {value:.6g}")
    print(f"up_delay_ps = {fit['up_delay_s'] * 1e12:.1f}")
    print(f"window_late_ns = {fit['window'][0] * 1e9:.4f}")
    print(f"window_early_ns = {fit['window'][1] * 1e9:.4f}")
    print(f"hold_vtune_v = {fit['hold_tune_v']:.4f}")
    pulse = fit["pulse"]
    print(f"pulse_20mhz_na = {pulse['whole_20mhz_a'] * 1e9:.2f}")
    print(f"ideal_20mhz_na = {pulse['ideal_20mhz_a'] * 1e9:.2f}")
    print(f"pulse_charge_fc = {pulse['charge_c'] * 1e15:.3f}")
    print(f"ideal_charge_fc = {pulse['ideal_charge_c'] * 1e15:.3f}")
    for name, value in fit["cpu_s"].items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"ngspice_cpu_s = {sum(fit['cpu_s'].values()):.1f}")


def main():
    parser = argparse.ArgumentParser(description="transistor fit of the blocks for the loop model")
    parser.add_argument("folder", type=Path, help="where params.txt and the tables are written")
    options = parser.parse_args()
    found = synth.environment()
    fit = fit_corner(found, options.folder)
    report(fit, found["vdd"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
