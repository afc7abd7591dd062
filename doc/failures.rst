.. ------------------------------------------------------------------
.. failures.rst  --  design failures met and how each was fixed
.. ------------------------------------------------------------------

================
Design failures
================

Each entry gives the block, what failed, its cause and the fix. Entries are
kept in the order in which they were met.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - pfd
     - Reset pulse of 227, 275 and 349 ps at ff_hot, tt and ss_cold, over
       the 250 ps budget and spread 1.54 times.
     - A five-stage reset loop (flop, NAND, NAND with EN, active-high
       reset).
     - Flops whose output node is Q, the NAND driving an active-low reset
       directly (three stages), and an lvt pull-up at L = 0.35 um on the
       reset.
   * - pfd
     - lvt devices throughout the first loop cut the spread to 1.27 times
       but stretched the pulse to 360 ps.
     - Long-L gates loaded every node of the loop.
     - lvt only on the device that sets the pulse.
   * - pfd
     - UPB fell 26 ps after UP rose at ss_cold (38 ps with a weak
       cross-coupled pair).
     - Minimum-width pass gate on the complement path, weak at 1.7 V.
     - A 0.84 um pass gate and a half-size UPB/DNB driver, 11 ps or less.
   * - lock_window
     - A window of 0.43 ns, so a skew of 0.6 ns read out of window.
     - One dlygate4sd3_1 and an inverter were too short.
     - Three dlygate4sd3_1 and a dlygate4sd1_1, 1.04 to 1.33 ns over the
       corners.
   * - lock_window bench
     - The raw level was printed as the verdict.
     - ``>`` inside an ngspice ``let`` is a file redirection.
     - The comparison uses ``gt``.
   * - pfd bench
     - "Timestep too small" at a source breakpoint with a 20 ps step.
     - Step too coarse for the 150 ps source edges.
     - A 10 ps step.
   * - ctrl_cosim
     - The controller outputs never moved, with only a warning.
     - d_cosim loads nothing when its .vvp path does not resolve.
     - The build compiles the RTL before any run, and synth fails when the
       divider never starts.
