.. ------------------------------------------------------------------
.. datasheet.rst  --  burlock synthesizer datasheet
.. ------------------------------------------------------------------

=====================================
burlock 2.4 GHz synthesizer datasheet
=====================================

1 Description
=============

burlock is an integer-N charge-pump synthesizer for the sky130 PDK. It
multiplies a 20 MHz reference by 120 to give a 2.4 GHz carrier, works from a
1.7 to 1.9 V supply between 0 and 70 C, and wakes from power-down in a fixed
sequence of reference cycles.

The phase-frequency detector drives a current-steering charge pump. Its
175 uA are routed either to the loop filter (VCTRL) or to a dummy node
(VDUMMY) and are never switched off while the pump is enabled. A
folded-cascode unity-gain buffer with a class-AB output holds VDUMMY at
VCTRL, so the current sources see the same drain voltage in either position
and no charge is shared when the current changes path. Each steering pair is
driven make-before-break, so a pair is never off on both sides, and the pump
core is drawn in common centroid with dummies (figure 7). A third-order passive filter sets the
tuning voltage (VTUNE) of a three-stage current-starved ring VCO, which is
buffered into a 200 fF load and into a divider of three TSPC divide-by-2
stages and a divide-by-15 counter of kit cells.

2 Pins
======

The macro has the following pins.

========== ========= ===============================================================
Pin        Direction Function
========== ========= ===============================================================
VDD, VSS   supply    1.7 to 1.9 V
REF        input     20 MHz reference, CMOS levels
ENABLE     input     asynchronous, high to run, low for power-down
IBIAS      input     10 uA sunk by the macro from an outside PMOS reference
OUT        output    2.4 GHz carrier, rail to rail into 200 fF
LOCK       output    high once the phase error has stayed in the window for 8 cycles
========== ========= ===============================================================

3 Operating conditions
======================

The macro is specified over the conditions below. Every row is simulated
at three corners: tt (1.8 V, 27 C), ss_cold (ss devices, 1.7 V, 0 C,
resistors and capacitors high) and ff_hot (ff devices, 1.9 V, 70 C,
resistors and capacitors low).

=================== ===================================================
Condition           Value
=================== ===================================================
Supply              1.7 to 1.9 V
Temperature         0 to 70 C
REF                 20 MHz, CMOS levels, through 50 Ohm in the benches
IBIAS               10 uA from an outside PMOS mirror
OUT load            200 fF (a kit MIM capacitor in the benches)
=================== ===================================================

4 Blocks
========

Leaf blocks are xschem schematics in xschem/. The levels above them (pump,
prescaler, divider and burlock) are SPICE in spice/. The blocks are listed
below with figures from the whole sign-off run of .ci/run on a clean clone of
commit bea1587, each from the bench named. The pump core is simulated
extracted in every bench, the other blocks as schematics.

=========== ================================================= ==============================================
Block       Contents                                          Figure (bench)
=========== ================================================= ==============================================
bias        IBIAS diode and mirrors for pump, buffer and VCO  part of every closed-loop run (synth)
ref_gate    REF gated by ENABLE, PFD_EN flop, REF replica     first-pair skew 0.010 to 0.326 ns (synth)
pfd         two dynamic flops with NAND reset                 reset pulse 158 to 240 ps, path skew 0.8 ps (pfd)
lock_window width of (UP or DN) against a kit-cell delay      window 1.11 ns at ss_cold (lock_window)
cp_core     cascoded mirrors, make-before-break steering      mismatch 3.1 % worst of 20 a corner (pump_dc),
            pairs and their drivers, drawn                    5.5 % alone with VDUMMY held (cp_core_dc)
cp_buffer   folded cascode with a class-AB output             phase margin 72.8 deg worst (buffer_ac)
loop_filter C2, R2 with C1, R3 with C3, hold divider          values in section 4
vco         V-to-I, shared starved supply, keep-alive         2.4 GHz at VTUNE 0.59 to 0.89 V, start-up
                                                              5.9 ns worst (vco)
vco_buffer  separate chains to OUT and DIVCLK, DIVCLK input   divides 1.2 times the ceiling by 120 at every
            self-biased                                       corner with prescaler and div15 (divider)
tspc_div2   TSPC divide-by-2 with reset                       as above
div15       kit-cell counter by 15 and the start flop         as above
=========== ================================================= ==============================================

5 Loop
======

The loop is designed for about 1.7 MHz of bandwidth and 54 deg of phase
margin at typical. Its values are given in the following table.

=========================== ==========================
Quantity                    Value
=========================== ==========================
Icp, N                      175 uA, 120
R2, C1, C2                  4 kOhm, 80 pF, 5 pF
R3, C3                      6 kOhm, 1.5 pF
Kvco at tt near 2.4 GHz     2.02 GHz/V (model bench fit)
=========================== ==========================

.. figure:: vco_tuning.png
   :width: 70 %

   Figure 1. VCO tuning at the three corners, from the model bench's fit (schematic VCO, generated by tools/plots.py from the clean-clone CI run of commit bea1587).

.. figure:: pump_currents.png
   :width: 70 %

   Figure 2. Pump currents over VCTRL at the three corners, from the model bench's fit (extracted core, generated by tools/plots.py from the clean-clone CI run of commit bea1587). The shaded band is the matched range of 0.5 to 1.2 V.

.. figure:: buffer_loop_gain.png
   :width: 70 %

   Figure 3. Loop gain of cp_buffer in the lock state at VCTRL 0.9 V (bench buffer_ac, schematic, generated by tools/plots.py from the clean-clone CI run of commit bea1587).

Near 2.4 GHz the model bench's VCO fit reads 2.02, 1.51 and 3.59 GHz/V at
tt, ss_cold and ff_hot (chords of its table, clean-clone CI run of commit
bea1587). At ff_hot this is above the 2.8 GHz/V for which the loop and its
spur budget were designed, so the loop is wider and less damped there than
planned. The model's spur at ff_hot is still -64.6 dBc (section 8).

The model bench computes the loop's crossover and phase margin at each
corner from its own fitted pump current, filter values and VCO gain, both
for the continuous loop and for the sampled loop, whose gain is summed over
the reference's images as in Hanumolu and others, Analysis of charge-pump
phase-locked loops, IEEE Transactions on Circuits and Systems I, 2004. The
figures below come from the model bench at each corner
(`signoff sim signoff/burlock.toml model --corner C` at commit 2b9314e,
model fitted to the schematic blocks with the extracted core). The project
row loop_margin holds the sampled margin to 45 deg.

==================================== ========= ========= =========
Figure                               tt        ss_cold   ff_hot
==================================== ========= ========= =========
Pump current, single-sided (uA)      176.3     173.9     180.3
Kvco at 2.4 GHz (GHz/V)              2.02      1.51      3.59
Crossover, continuous (MHz)          1.74      1.42      2.70
Phase margin, continuous (deg)       53.8      53.7      52.4
Crossover, sampled (MHz)             1.78      1.44      2.87
Phase margin, sampled (deg)          51.7      52.6      46.9
==================================== ========= ========= =========

At ff_hot the fitted filter values are 11 to 12 % below nominal, which moves
the third pole up and keeps the sampled margin at 46.9 deg, against 44.2 deg
with the nominal values. Kvco is the chord of the fitted VCO table through
2.4 GHz, which the model itself uses. The local slope there is 3.92 GHz/V,
and with it the sampled margin at ff_hot would read 45.4 deg, so the margin
to the row is small at that corner.

6 Wake-up and power-down
========================

The controller resets while ENABLE is low and releases its reset through a
two-flop synchroniser on the gated reference. It then steps one reference
cycle at a time through the states below.

===== ======= ======= ====== ====== =========================================
State EN_BIAS EN_PUMP EN_VCO EN_DIV Leaves after
===== ======= ======= ====== ====== =========================================
OFF   0       0       0      0      ENABLE high and two reference edges
BIAS  1       0       0      0      one cycle
PUMP  1       1       0      0      one cycle
VCO   1       1       1      0      one cycle
RUN   1       1       1      1      ENABLE low
===== ======= ======= ====== ====== =========================================

The divider starts its count on the reference rising edge after EN_DIV, and
the PFD leaves reset on the following falling edge. REF reaches the PFD
through a kit-cell replica of the start-to-FB latency, so the first pair
compared is the next REF edge and the first full-count FB edge. LOCK rises
after 8 consecutive in-window cycles and falls on an out-of-window cycle.

If REF stops in RUN, a detector clocked by FB sees no new REF toggle at
an FB edge and clears LOCK and the in-window count at once, within 3 FB
periods of the last REF edge. Its release is synchronised to REF, so LOCK
counts 8 new cycles once REF returns.

In power-down a weak divider, switched directly by ENABLE, holds the filter
near VDD/2, and every device whose gate sits on VCTRL or VTUNE has its DC
path opened.

The power-down current, supply and IBIAS together with REF running, was
4.786 uA at ff_hot against the specification's 5 uA, worst of the filter
left at 0 V, 0.3, 0.5 and 0.64 times VDD and VDD (bench powerdown, schematic
with the extracted core and the controller as the kit cells of its flow's
synthesis, clean-clone CI run of commit bea1587). The hold divider holds
VCTRL at 0.817 V at tt (model bench fit).

The powerdown bench also meters each block's supply on its own. Its split
at ff_hot with the filter left at 0 V, the worst level, is given below
against the budget of the plan (`signoff sim signoff/burlock.toml powerdown
--corner ff_hot` at commit 8f8e32b, schematic with the extracted core). The
hold divider's share is mostly the charge that it puts back into the filter
during the measurement, so it falls to 0.94 uA with the filter at 0.3 VDD.

=============================== ============= ================
Block                           Current (uA)  Budget (uA)
=============================== ============= ================
Loop filter hold divider        2.974         0.5
cp_buffer                       0.590
vco_buffer                      0.457
cp_core                         0.282
vco                             0.177
pfd                             0.163
prescaler                       0.137
Analog leakage, sum of above    1.806         1.5
ref_gate                        0.001         0.5
Controller gates                0.003
div15, lock_window              0.002
Kit cells, sum of above         0.006         1.5
bias and IBIAS pin              0.0001        0.1
Total                           4.786         4.1
=============================== ============= ================

At ss_cold with 70 C the same bench read 4.369 uA with the filter at 0 V,
of which lock_window drew 1.468 uA and ref_gate 0.979 uA, while at ff_hot
the two draw about a nanoampere, with their inputs at the rails. The
current is drawn by the dlygate4sd3_1 cells, whose pfet_01v8_hvt of W
0.42 um conducts while off in the kit's ss model (0.50 uA at 70 C), so these
two blocks hold the margin of the power-down row at that crossing.

7 Results
=========

The closed loop (bench synth) gave the figures below with the pump core
extracted, the other blocks as schematics and the controller RTL
co-simulated, in the clean-clone CI run of commit bea1587. The controller
gained its reference-loss detector in that commit's parent, and every figure
of the closed loop equals the one of the CI run of commit 550d20e.

================================ ========= ========= =========
Figure                           tt        ss_cold   ff_hot
================================ ========= ========= =========
Preset error (ppm)               1003.3    1006.0    1065.2
Frequency error, last 4 cycles   179.5     137.6     91.6
Power (mW)                       5.89      5.26      6.58
First-pair skew (ns)             0.082     0.010     0.326
Filter move to first edge (mV)   -0.081    -0.228    +0.028
VCTRL at lock (V)                0.835     0.818     0.802
Model against transistors (mV)   2.96      2.60      5.18
================================ ========= ========= =========

The static phase offset is the input skew at which the pump delivers no net
charge in a cycle. The spo bench holds the PFD in reset through the
operating point and releases it before the first REF edge, measures the
second cycle at FB skews of -30 and +30 ps, and interpolates. A breakpoint
every 10 ps through the measured pulse keeps the step fine where the charge
flows. The bench prints how far VCTRL and VDUMMY minus VCTRL move across the
measured cycle, and two project rows hold each to 1 mV. With 20 samples at
each corner it gave the figures below (`signoff sim signoff/burlock.toml
spo --corner C` at commit d9a2cb7, PFD schematic, extracted core), and the
200-sample sweep of runs/mismatch.md the worst of 200.

=================================== ========= ========= =========
Figure                              tt        ss_cold   ff_hot
=================================== ========= ========= =========
Offset, worst of 20 (ps)            27.6      30.7      27.5
Offset, worst of 200 (ps)           32.5      49.3      32.6
Offset, sigma of 200 (ps)           6.7       8.3       6.0
VCTRL move, worst of 20 (mV)        0.24      0.30      0.24
VDUMMY - VCTRL move, worst (mV)     0.02      0.18      0.01
Steering excursion, worst (mV)      94.9      212.9     80.8
=================================== ========= ========= =========

One of the 200 samples at ss_cold misses the specification's 40 ps. The
offset is set mostly by timing. At ss_cold the pulse width of the DN
switch's gate less that of the UP switch's gate has a sigma of 23 ps over 20
samples, about equally from the PFD and the drivers, and a part of it is
returned as switching charge. Current mismatch adds a sigma of about 5 ps
and the buffer's offset less (runs/offset.md, bench spo_split). At
ss_cold with VCTRL at 1.2 V the short DN pulse does not switch the sink
pair fully, and its common node dips up to 212.9 mV against the project's
150 mV, which signoff/pending lists.

The results of the whole sign-off run are in the tables of the README, which
tools/results.py writes from that run. The rows that the specification
judges on the model, and the rows still missed, are listed in
signoff/pending.

8 Lock time, LOCK and spur
==========================

The lock time and the spur are judged on a real-number model of the loop in
SystemVerilog (model/), run by Icarus with the controller RTL inside it. At
each corner the model bench first simulates the blocks with the kit models
and the extracted pump core: the VCO over VTUNE from 0 V to VDD, the pump's
currents over VCTRL from 0 V to VDD, the PFD's reset pulse and path skew,
the lock window's width, the pump's lock-state pulse, the single-sided
pump charge, and the loop filter's R and C from AC runs of its netlist.
It then runs wake-ups from the hold level and from either rail, a spur
record in lock and a REF stop. The figures below come from the model
bench in the clean-clone CI run of commit bea1587.

===================================================== ========= ========= =========
Figure (model)                                        tt        ss_cold   ff_hot
===================================================== ========= ========= =========
Lock time from the hold level (us)                    1.158     1.558     1.258
Lock time from 0 V (us)                               1.958     2.258     1.858
Lock time from VDD (us)                               2.158     2.458     2.108
LOCK rise, model's three starts, worst (us)           1.958     2.208     1.958
Error at LOCK rise, model's three starts, worst (ppm) 743       540       490
Divider start after ENABLE (ns)                       258       258       258
Spur at 20 MHz (dBc)                                  -69.85    -65.97    -64.56
Pump current at 20 MHz (nA)                           7.7       19.6      6.8
LOCK fall after REF stops (ns)                        437       246       436
FB edges until LOCK falls                             3         3         3
===================================================== ========= ========= =========

The lock time row of the specification (3.0 us) is met at every corner, and
the stretch of 2.0 us is missed at every corner by the start from VDD. The
transistor wake-up from the hold level at tt locked in 1.059 us against
1.158 us in the model, and VCTRL of the two differed by at most 0.47 mV at
a REF edge (runs/model.md).

.. figure:: wake_up.png
   :width: 70 %

   Figure 4. Frequency error from ENABLE, model, filter at the hold level, at the three corners (generated by tools/plots.py from the clean-clone CI run of commit bea1587). The shaded band is 200 ppm.

.. figure:: spur_spectrum.png
   :width: 70 %

   Figure 5. Spectrum of the VCO phase in lock at ff_hot, model with that corner's lock-state pump pulse (generated by tools/plots.py from the clean-clone CI run of commit bea1587).

LOCK asserts that the phase error has stayed inside the window for 8
reference cycles. It does not assert the 200 ppm lock. LOCK can rise while
the frequency is still well outside 200 ppm, and how early it rises depends
on the phase of ENABLE against REF. A transmitter that needs 200 ppm waits
the lock time from ENABLE.

The model follows the transistors where VCTRL moves. Over 20 cycles of a
fixed 1 ns FB lag without the VCO, VCTRL travels about 45 mV, and the
largest difference at a REF edge, against the travel, was 1.58 % at tt,
4.95 % at ss_cold and 0.14 % at ff_hot (bench loop_skew, project row of
5 %). The model's pump scales a path steered alone by its measured
single-sided charge (0.93 at tt), which the fit takes at 2 ns of skew.
In the 0.5 us closed loop of synth the model, fitted by synth's own block
runs, is replayed from the same preset. The largest VCTRL difference at a
REF edge was 2.96, 2.60 and 5.18 mV at tt, ss_cold and ff_hot (row
vctrl_agreement, 20 mV). The model dips below the transistors in the first
200 ns after the divider starts and then returns within about 1 mV (figure
6). Its first FB edge waits for its first VCO edge after the start, up to
one VCO period, and the replay models no replica delay. That is the likely
cause, and it was not checked further.

.. figure:: closed_loop_vctrl.png
   :width: 70 %

   Figure 6. VCTRL at each REF edge of the 0.5 us closed loop, transistors (extracted core) and model (bench synth, generated by tools/plots.py from the clean-clone CI run of commit bea1587).


9 Controller
============

The controller is verified by a self-checking testbench (tb/ctrl_bench.sv)
and a reset test (tb/ctrl_reset.sv) in Icarus, and is placed and routed by
the stock OpenROAD flow for sky130hd at its slow and fast corners with a
5 % derate (flow/ctrl_flow.py). The figures below come from the
clean-clone CI run of commit bea1587.

==================================== ==========
Figure                               Value
==================================== ==========
Testbench cases, failures            27, 0
Unknown outputs after reset          0
Setup slack, worst corner (ns)       24.92
Hold slack, worst corner (ns)        0.132
Routing, antenna and unrouted        0
==================================== ==========

10 Layout
=========

Only the pump core is drawn. layout/cp_core.tcl places it with the PDK's
device generators in Magic: the source and sink mirrors are common-centroid
rows of unit devices with the reference and copy at the centre and dummies at
both ends, the steering pairs are interdigitated, and the up and down drivers
are mirror images. Every bench of the synthesizer simulates its extracted
netlist (capacitance only).

.. figure:: cp_core_layout.png
   :width: 60 %

   Figure 7. The drawn pump core, rendered from build/layout/cp_core.gds by
   tools/layout_png.py (generated).

11 Verification
===============

Every bench is an ngspice deck in bench/ except synth, model and
loop_skew, which are Python commands that write their own decks, and the
controller's three benches. The benches are listed in the following
table.

============ ======================================================== ===================================
Bench        Run                                                      Prints
============ ======================================================== ===================================
synth        VCO search for a preset 0.1 % above 2.4 GHz, closed loop  freq_error_ppm, power_mw, vctrl_v,
             from ENABLE to 0.5 us after the divider starts, block     first_edge_skew_ns, filter_move_mv,
             fit and model replay                                      vctrl_error_mv
pump_dc      up and down currents over VCTRL 0.5 to 1.2 V              mismatch_pct
spo          PFD, pump and filter, two skews at VCTRL 0.5 and 1.2 V,   offset_ps, common_excursion_mv,
             PFD started in reset, second cycle measured               vctrl_move_mv, dummy_move_mv
powerdown    ENABLE low, REF running, filter at five levels, each      idd_ua, idd_BLOCK_ua
             block's share
buffer_ac    cp_buffer loop gain at VCTRL 0.5, 0.9 and 1.2 V in the    phase_margin_deg
             lock, UP-only and DN-only states
buffer_step  VDUMMY against VCTRL through 1 ns single-sided pulses     track_mv, settle_ns
             and the lock pulse
vco          start-up from VTUNE 0, tuning curve, drift after enable   startup_ns, vtune_2g4_v, drift_ppm
divider      vco_buffer, prescaler and div15 driven from a RING-like   div_ratio
             source at 1.2 times the VCO maximum
cp_core_dc   the drawn core alone, VDUMMY held (cp_core.toml)         mismatch_pct
pfd          reset pulse and path skew                                 reset_ps, path_skew_ps
lock_window  FB skews of plus and minus 0.6, 2 and 20 ns               in_window_*
model        block fit, model wake-ups from the hold level and either  lock_time_us, spur_dbc,
             rail, spur record, REF stop, loop margin from the fit     pulse_20mhz_na, lock_drop_ns,
                                                                       sampled_phase_margin_deg
loop_skew    PFD, pump, buffer and filter under 1 ns FB lag, 20        skew_error_pct
             cycles, against the model
ctrl_bench   controller testbench around the model's window and loop   failures, cases
ctrl_reset   controller from unknown state, ENABLE low, REF running    unknown_outputs
ctrl_flow    OpenROAD flow of the controller, slow and fast corners    setup_slack_ns, hold_slack_ns,
                                                                       violations
============ ======================================================== ===================================

The preset of synth is 0.1 % above 2.4 GHz on purpose. A loop that does not
close then reads at least 800 ppm and fails the frequency row, while a
working loop pulls the error well under 500 ppm.
