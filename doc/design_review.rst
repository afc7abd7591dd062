.. ------------------------------------------------------------------
.. design_review.rst  --  findings against the plan and their cover
.. ------------------------------------------------------------------

=====================
burlock design review
=====================

1 Findings
==========

The plan was read against the specification before any circuit was drawn,
by working concrete cases through it at the worst corner. Each finding below
was shown with a failing case. The table gives the case, its severity, the
change made to the plan and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The PFD left reset on the same REF edge that released the divider,
       so it compared the first FB edge with the next REF edge, 49 ns
       apart, and the last-4-cycle error reached 10,800 to 33,700 ppm.
     - high
     - Phase-aligned start: divider started on a REF rising edge, PFD out
       of reset on the next falling edge, REF to the PFD through a
       kit-cell replica of the start-to-FB latency (first pair within
       0.3 ns, preset within 0.1 %).
     - synth prints first_edge_skew_ns at every corner, held to 0.3 ns by
       the project row first_edge_skew.
   * - DR-2
     - With a NAND-reset PFD, sampling (UP or DN) 1 ns after REF reads
       in-window whatever the lead of FB, so LOCK rose with the VCO 9 to
       83 % off frequency.
     - high
     - The lock window compares the width of (UP or DN) with a kit-cell
       delay of about 1 ns, so an error of either sign is seen.
     - lock_window bench at plus and minus 0.6, 2 and 20 ns of FB skew,
       every corner (project rows window_*). ctrl_bench keeps LOCK low with
       FB leading and lagging by 2 and 20 ns and at 0.5, 0.99, 1.01 and 2
       times the reference (row ctrl_bench). The model bench prints LOCK's
       rise against the 200 ppm lock time from three starts at every
       corner: LOCK rises 0.10 to 0.25 us before it (doc/failures.rst),
       so this part of the test is missed and the datasheet states what
       LOCK guarantees.
   * - DR-3
     - A reset pulse of 400 ps at ss_cold with 8 % pump mismatch gives
       33 ps of offset plus 10 ps of path skew, over the 40 ps limit.
     - medium to high
     - Reset pulse held to 150 to 250 ps at every corner.
     - pfd bench (project rows pfd_reset and pfd_skew); spo with 20
       samples at every corner (row phase_offset).
   * - DR-4
     - From VCTRL = 0 V at ss_cold the source leaves its headroom during
       acquisition and the lock time reaches 2.5 to 2.9 us.
     - medium
     - A weak divider opened directly by ENABLE holds the filter near
       VDD/2 in power-down. The model's pump is fitted from 0 V to
       VDD.
     - powerdown bench (hold current inside power_down). The model bench
       fits the pump from 0 V to VDD and prints the lock time from the
       hold level and from either rail at every corner (row lock_time,
       worst of the three).
   * - DR-5
     - At ff_hot the filter's transimpedance at 20 MHz is 994 Ohm, so the
       first budget of 240 nA of pump current at 20 MHz gives -35.5 dBc.
     - medium
     - The pump's 20 MHz component is budgeted at 140 nA at ff_hot.
     - The model bench prints spur_dbc at every corner from that corner's
       transistor lock-state pulse, with the pump current's 20 MHz
       component (row spur); make sweeps repeats it over 256 cycles
       (runs/model.md).
   * - DR-6
     - In power-down with the filter at its lock point or at VDD the
       V-to-I conducts 80 uA or more.
     - medium
     - Every device whose gate sits on VCTRL or VTUNE has its DC path
       opened in power-down.
     - powerdown bench with the filter at 0 V, 0.3, 0.5, 0.64 and 1.0
       times VDD, worst printed (row power_down).
   * - DR-7
     - The kit cells bring the closed-loop run to about 450 devices and
       CI to 225 to 260 CPU minutes.
     - medium
     - CI budgeted at 30 minutes on 8 cores, synth at 20 CPU minutes per
       corner, spo at two runs per sample.
     - The CI log prints each bench's ngspice time.

2 Second review
===============

A second reading of the plan against the specification gave the case
below. It is kept with its fix and cover in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The closed-loop rows pass even with the loop open. synth presets
       the filter to the VTUNE that its own search gives for 2.4 GHz, so a
       PFD that never leaves reset leaves the VCO at the search's residual
       error (a few hundred ppm), under the 500 ppm limit, and the
       86.5 pF filter holds that voltage through the run.
     - high
     - The preset is 0.1 % above 2.4 GHz, found by a search accurate to
       0.02 %. An open loop then reads at least 800 ppm and fails.
     - synth prints preset_error_ppm. In the whole sign-off run of the
       schematic the presets were 997.9, 1000.7 and 1055.6 ppm at tt,
       ss_cold and ff_hot, and the closed loop read 498.9, 135.9 and
       289.0 ppm. A run with the loop opened on purpose has not been
       made.

3 Review of the first cut
=========================

The first cut was read as a design review, with its benches rerun and their
waveforms read. The findings below are kept with their fixes and the runs
that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - spo at ss_cold, mismatch sample 13: the kit buf_2 in front of the
       source's filter-side switch lost the 200 ps UPB pulse while the
       dummy-side switch turned off, so both source switches were off,
       only 7 uA reached VCTRL and the offset read 251.4 ps.
     - high
     - Each switch gate is driven by one skewed inverter from the PFD
       output of the other polarity, strong on the edge that turns its
       switch on and weak on the other, so both switches of a pair are
       on at every transition. The PFD's output stages were widened to
       drive them. The phase offset then rested on the buffer's offset
       in the overlap, which the buffer of FC-3 was sized to cut.
     - spo with 20 samples at every corner (row phase_offset) and the
       largest excursion of the steering pairs' common nodes during a
       pulse (project row steering_excursion).
   * - FC-2
     - synth at tt read 498.9 ppm against 500. The loop started 2,881 ppm
       off: VTUNE stepped 6.3 mV at en_vco, VCTRL fell 10 mV with the PFD
       in reset, and the VCO ran 2,300 ppm above the search's curve,
       because the search measured it 20 to 45 ns after enable.
     - high
     - TAIL_P of the buffer is parked at VCTRL in power-down behind a
       tail switch and the folding nodes are clamped, and a MIM
       capacitor of about 50 fF from VCTRL to TAIL_P nulls the charge
       left, so the filter moves less than 0.3 mV by the first compared
       edge. The search drives EN_VCO and VTUNE as the
       loop does and measures 45 to 70 ns after enable. The first-pair
       skew is the wait for the first DIVCLK edge after START, anywhere
       in one VCO period, which a fixed replica can only centre. A ring
       held at the start edge meets it but raised the power-down current
       at ss with 70 C, so the 0.15 ns row stays open.
     - synth prints filter_move_mv (project row filter_move, 0.3 mV),
       vco prints drift_ppm (vco_drift, 50 ppm), first_edge_skew held to
       0.15 ns, and freq_margin holds freq_error_ppm to 375 ppm at every
       corner.
   * - FC-3
     - buffer_ac judged one control voltage (0.9 V) in the lock state
       only. With the pump steered to one side the buffer must carry
       175 uA, and the first cut could not: VDUMMY sat 300 to 480 mV
       from VCTRL with no loop gain left at 0.5 and 1.2 V.
     - medium
     - cp_buffer gains a class-AB output stage with a floating bias pair
       and cascode compensation, so it sources and sinks well over
       175 uA with a few mV of offset. buffer_ac takes the worst of VCTRL
       0.5, 0.9 and 1.2 V in the lock, UP-only and DN-only states.
     - buffer_ac at every corner (row buffer_stability); buffer_step
       prints the largest move of VDUMMY against VCTRL through 1 ns
       single-sided pulses and the lock-state pulse, and the time to
       settle within 1 mV (project rows buffer_track and buffer_settle).
   * - FC-4
     - divider_margin drove the divider from kit inverters because the
       DIVCLK chain of vco_buffer topped out near 4.0 GHz at tt. Driven
       through the chain at 1.2 times the ceiling, DIVCLK swung from 0 to
       0.78 V only and nothing was counted.
     - medium
     - A faster DIVCLK chain (first stage for near 50 % duty from the
       1.4 V swing of RING, wider NAND stack and last stage).
     - divider bench drives vco_buffer's RING input from a source with
       RING's levels at 1.2 times the corner's ceiling (row
       divider_margin).
   * - FC-5
     - The clean-clone CI took about 35 minutes on 8 cores, with synth at
       23 to 34 CPU minutes a corner against 20.
     - medium
     - Not fixed. The 260 ns before the divider starts cost a third of
       the closed loop at the loop's 5 ps step and cannot run coarser
       (ngspice keeps the .tran step through each resume, and the
       controller's state cannot be carried into a second run); d_cosim
       costs only 4 %. synth's time limit is raised and the time is
       listed as open.
     - The CI log prints each bench's CPU time and their sum.
   * - FC-6
     - LOCK rose at tt while the VCO was still 284 ppm off, and the
       window's verdict can be stale when UP stays high across reference
       edges.
     - medium
     - The controller bench and the model measure the frequency
       error when LOCK rises and LOCK's behaviour with FB at 0.5, 0.99,
       1.01 and 2 times the reference.
     - ctrl_bench's cases with FB at 0.5, 0.99, 1.01 and 2 times the
       reference (row ctrl_bench). The model bench prints LOCK's rise and
       the frequency error at that rise for three starts at every corner,
       and the datasheet states that LOCK does not assert the 200 ppm
       lock.

4 Review of the plan for corners, layout, model and logic
=========================================================

The plan for the corners, the drawn pump core, the model and the logic was
read against the specification and the locked limits. The findings and
their cover are given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - With each closed-loop sub-budget just met at tt (0.1 % preset,
       0.3 ns first-pair skew, 0.5 mV filter move, 100 ppm VCO drift),
       the loop adds up to about 410 ppm against the 375 ppm margin row.
     - high
     - First-pair skew 0.15 ns, filter move 0.3 mV and VCO drift 50 ppm.
       With the preset these add up to about 300 ppm at each corner by
       the loop's linear arithmetic, written beside the rows in
       signoff/burlock.toml.
     - Project rows first_edge_skew, filter_move, vco_drift and
       freq_margin (synth and vco, every corner).
   * - RV-2
     - synth's closed loop moves VCTRL by only a few mV, so a model whose
       pump current is zero, halved or doubled still agrees within 20 mV.
     - high
     - A project row compares the model's PFD, pump and filter with the
       transistors over 20 cycles of a fixed 1 ns skew, and make sweeps
       compares the full wake-up run with the model.
     - Project row skew_agreement (bench loop_skew, every corner), and
       the transistor wake-up against the model in make sweeps
       (runs/model.md).
   * - RV-3
     - The crossings left out passives against transistors, where the
       VCO's degeneration resistor and the buffer's MIM capacitors move
       beyond both locked corners.
     - medium
     - sweeps/crossings.toml adds ss devices with resistors and
       capacitors low and ff devices with them high, for make sweeps
       only.
     - make sweeps, recorded in runs/crossings.md.
   * - RV-4
     - If drawing the core also ran its LVS, the layout fault's build
       would stop on the very mismatch it plants, and CI would sign the
       core off twice.
     - medium
     - make draw only draws; make layout adds the core's sign-off and
       extraction for the user.
     - The fault fault_layout of signoff/cp_core.toml, built by make
       draw.
   * - RV-5
     - If REF stops after lock, nothing is clocked, so LOCK stays high
       while the VCO falls to its keep-alive frequency.
     - medium
     - A reference-loss detector clocked by FB clears LOCK within 3 FB
       periods of the last reference edge.
     - ctrl_bench's cases of REF stopping low and high after lock (row
       ctrl_bench), and the model bench's REF-stop run, which prints
       lock_drop_ns and the FB edges before LOCK falls at every corner.

2 Findings against the built design
===================================

The built specification and the work planned on it were read again in the
same way. The table below gives each finding and the run that covers it.
Findings whose work has not been done yet are marked 'not yet covered'.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - spo measured a cycle that the bench had not settled. The PFD left
       the operating point in a state that depended on the sample, and
       phase_offset read 49.2 ps at ss_cold sample 7.
     - high
     - The PFD is held in reset until before the first REF edge, the
       second cycle is measured with a breakpoint every 10 ps through its
       pulse, and the moves of VCTRL and of VDUMMY minus VCTRL across the
       measured cycle are printed and bounded.
     - spo with 20 samples at every corner (rows phase_offset,
       steering_excursion, offset_vctrl_settled and
       offset_dummy_settled); the offset split of sweeps/offset.toml.
   * - CR-2
     - The CI run of commit bea1587 took 214.4 CPU minutes of benches,
       past two hours on a 2-core machine.
     - high
     - Benches of CI held to 150 CPU minutes, split by bench.
     - not yet covered (row synth_cpu in signoff/pending).
   * - CR-3
     - The bench scripts import one another in a circle.
     - low
     - One shared module for environment, constants and decks.
     - not yet covered.
   * - CR-4
     - The power-down current had 4 % to spare and no split by block.
     - medium
     - The powerdown bench prints each block's share. The current at ss
       with 70 C that had not been located is drawn by the hvt device of
       dlygate4sd3_1 in lock_window and ref_gate (doc/failures.rst).
     - powerdown (row power_down, and the split as figures at every
       corner); the crossing ss_cold_70C of runs/crossings.md.
   * - CR-5
     - The loop's own stability was not shown at its corners. With the
       sampling of the PFD the margin at ff_hot was estimated at 44.2 deg.
     - medium
     - The model bench prints crossover and phase margin, continuous and
       sampled, and the overshoot of its wake-up from the hold level.
     - model at every corner (project row loop_margin, sampled margin at
       least 45 deg).
   * - CR-6
     - The model's VCTRL dips up to 5 mV below the transistors' in the
       first 200 ns after the divider starts.
     - medium
     - Find the cause and model or state it.
     - not yet covered.
   * - CR-7
     - LOCK cannot promise 200 ppm in this loop, whatever its window.
     - checked
     - No change. The datasheet states what LOCK guarantees, and the
       window rows stay.
     - Checked by the arithmetic of the finding. No run was added.
   * - DS-1
     - How early LOCK rises depends on ENABLE's phase against REF, so no
       fixed wait after LOCK bounds the frequency error.
     - medium
     - The datasheet drops it: 200 ppm needs the lock time.
     - not yet covered (no bench sweeps ENABLE's phase).
   * - WR-1
     - The CI budget could not be met by synth alone.
     - high
     - The 150 CPU minutes are split by bench, drawn blocks included.
     - not yet covered (spo is held to its 25 minutes by the settled
       bench of CR-1).
   * - WR-2
     - A continuous-time margin row passes where the sampled loop misses.
     - medium
     - The row judges the sampled margin.
     - model (project row loop_margin on sampled_phase_margin_deg).
   * - WR-3
     - The VCO and divider benches sink IVCO from an ideal source.
     - high
     - Feed IVCO from the bias block and the outside PMOS reference.
     - not yet covered.
   * - WR-4
     - No work reruns the crossings.
     - medium
     - Each work that changes a block ends with the crossings rerun.
     - make sweeps, recorded in runs/crossings.md at commit 7d9a975, every
       row met.
   * - WR-5
     - A faster setting held against the reference at tt alone.
     - medium
     - Each kept setting is held at all three corners.
     - not yet covered.
