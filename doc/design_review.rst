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
       every corner (project rows window_*). The controller bench cases
       and the model's wake-up are not yet covered.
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
       VDD/2 in power-down. The model's pump is to be fitted from 0 V to
       VDD.
     - powerdown bench (hold current inside power_down). The model's
       wake-up from the hold level and from either rail is not yet
       covered.
   * - DR-5
     - At ff_hot the filter's transimpedance at 20 MHz is 994 Ohm, so the
       first budget of 240 nA of pump current at 20 MHz gives -35.5 dBc.
     - medium
     - The pump's 20 MHz component is budgeted at 140 nA at ff_hot.
     - Not yet covered: the model and its spur run are not built.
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
