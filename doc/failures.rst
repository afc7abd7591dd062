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
   * - vco
     - Frequency barely followed the bias, and at ff_hot the ring sat at
       mid-rail without oscillating.
     - Separate NMOS and PMOS starving devices on short-L mirrors had low
       output resistance and inflated currents.
     - One shared starved supply (VR) with MIM decoupling, feeding plain
       inverters.
   * - vco
     - Separate starved supplies per stage settled at 1.0, 1.5 and 1.3 V
       and broke the swing.
     - Each stage found its own operating point.
     - A single shared VR.
   * - vco
     - Start-up took over 20 ns.
     - VR was held low in power-down and charged only by the keep-alive
       current.
     - VR is held at VDD in power-down and stage 1 is gated by EN.
   * - vco
     - The source-follower V-to-I ran out of headroom above VTUNE 0.9 V at
       ss and became non-monotonic.
     - Follower headroom at 1.7 V.
     - The tuning current is subtracted from a ceiling current.
   * - vco
     - 2.9 GHz at VTUNE = 0.
     - The tuning PMOS drained into the PMOS diode, sat in triode and
       capped its current.
     - It drains into an NMOS diode, mirrored and subtracted.
   * - vco
     - The IVCO mirror gave 46 uA instead of 35 uA.
     - Drain-induced barrier lowering at L = 0.15 um.
     - L = 0.35 um on the IVCO mirrors.
   * - vco_buffer
     - DIVCLK only fell to 0.87 V at tt, 70 C, which voided the run.
     - A first-stage NAND with a 0.84 um PMOS could not pull up at
       3.5 GHz.
     - The first stage is an inverter with a strong NMOS, and EN acts at
       the second stage.
   * - vco_buffer
     - OUT stuck low.
     - A NOR second stage stalled at 1.25 V.
     - A NAND with a hold device on its stack node.
   * - vco_buffer
     - OUT peaked at 1.07 V.
     - RING spends only a third of the cycle above the first stage's
       0.9 V trip point (RING swings to VR, not to VDD).
     - First-stage NMOS twice the PMOS, stronger NAND pull-up, 30 um
       output PMOS.
   * - vco
     - The 2.4 GHz point reached 1.15 V at 0 C.
     - A heavier buffer input on RING slowed the ring.
     - Lighter buffer input and wider ring devices, retuned.
   * - divider bench
     - The divider could not be driven at 1.2 times the VCO maximum.
     - The vco_buffer's DIVCLK chain tops out at about 4.0 GHz at tt.
     - The bench drives the divider from kit inverters. The buffer passes
       the VCO maximum at every corner, but not that margin.
   * - vco bench
     - startup_ns read -1.
     - Early DIVCLK cycles did not reach 90 % in step with the 10 %
       crossings being counted.
     - Start-up ends at the first fall below 10 % after the fifth rise
       through 90 %.
   * - vco bench
     - The 2.4 GHz interpolation was 10 % off at ff_hot.
     - A steep knee in the tuning curve there.
     - Three regula falsi refinement runs.
   * - synth
     - The pump was enabled one reference cycle before the bias, and the
       VCO with it. VCTRL moved 7 mV before the loop closed and the error
       after 0.5 us was 626 ppm at tt.
     - d_cosim sets the RTL inputs to 0 before the Verilog processes
       start, so ENABLE held low from time 0 gave no reset event and the
       controller started from unknown state. An unknown output was also
       driven to mid-rail.
     - The bench lets ENABLE fall once at 0.6 ns before it rises, and an
       unknown controller output drives its enable low.
   * - synth
     - The VCO search and the closed loop disagreed by thousands of ppm
       at one VTUNE.
     - The simulated frequency moves by about 1000 ppm for each 3 ps of
       maximum time step, and DIVCLK periods alternate (the first TSPC
       stage loads odd and even cycles differently), so a window with an
       odd number of periods read up to 300 ppm off.
     - The search and the loop share one time step, and frequencies are
       taken over an even number of periods.
   * - synth
     - The closed loop at tt took 25 CPU minutes.
     - With any XSPICE device ngspice lowers trtol from 7 to 1, and each
       d_cosim call doubles the cost of a time point.
     - xtrtol restores the default. The d_cosim cost is listed as open.
   * - synth
     - The first REF and FB pair was 0.38 ns apart at tt, against 0.3 ns.
     - The REF replica was shorter than the divider's start-to-FB latency,
       which also includes a wait of up to one VCO period for the first
       DIVCLK edge.
     - Two dlygate4sd1_1 trim cells in the replica.
   * - cp_core
     - The source lost current above VCTRL 1 V.
     - An lvt PMOS steering switch (W 2, L 0.35 um) had 3.5 kOhm on.
     - Regular pfet at L 0.15 um, later 16 um behind a driver.
   * - bias
     - Only 8.7 uA flowed at ss_cold.
     - The regular nfet input switch (W 2 um) starved.
     - lvt nfet, W 4 um.
   * - loop_filter
     - The run stopped at ss on a model bin check.
     - A hold nfet at W 0.42, L 20 um falls in a bin that is fatal there.
     - W 1, L 20 um.
   * - cp_buffer
     - 19 dB of gain at 0.4 and 1.3 V.
     - 45 kOhm cascode-bias resistors pushed the cascodes into triode.
     - 30 kOhm.
   * - cp_buffer
     - 9 mV of offset at ff_hot.
     - Short lvt cascodes.
     - PMOS cascodes at L 1 um and a 3 pF compensation capacitor.
   * - cp_buffer
     - Its bias took 150 ns to settle.
     - Large mirror units.
     - L 0.5 um units. VDUMMY now settles about 100 ns after EN_PUMP.
   * - cp_core
     - 5.3 % mismatch at ss_cold and 1.2 V.
     - The source ran out of headroom.
     - Wider lvt cascodes and the cascode bias retuned.
   * - cp_core
     - 1 uA of power-down current at ff_hot.
     - An lvt cascode with 1.9 V across it.
     - Both sides clamped to one rail, and VDUMMY parks at VDD.
   * - cp_core
     - Static phase offset of 50 ps at tt and 100 ps at ss_cold with the
       real PFD.
     - The PFD's 190 ps pulses into 11 fF of switch gates reached only
       0.33 V on UPB, and the dead time collapsed the source current.
     - Matched buf_2 drivers inside cp_core and 16 um switches.
   * - cp_core
     - A static phase offset of -96 ps.
     - Make-before-break drivers of and2/or2 cells with a buf_1 delay,
       whose delay was close to the 190 ps pulse.
     - Dropped.
   * - bias
     - The mirrors took 40 ns to settle.
     - Large units.
     - 2 um2 units, now 10 ns.
   * - powerdown bench
     - idd_ua read 10 uA high.
     - The outside reference's diode branch was fed from the measured
       supply.
     - The reference has a supply of its own.
   * - synth
     - At tt the closed loop read 498.9 ppm in the whole sign-off run,
       just inside the 500 ppm limit (145 ppm in an earlier run, before
       the pump's switch drivers were added).
     - VCTRL dips by 5.5 mV while cp_buffer wakes with the PFD in reset
       and recovers only in part before the first compared edge. The
       charge (about 0.5 pC) is taken to be the buffer input pair's gate
       charge as its tail node settles, which was not isolated. The VCO's
       tuning path also lags VTUNE: between 200 and 240 ns its frequency
       fell 190 ppm for each mV of VTUNE, against 909 ppm/mV static. The
       loop therefore starts about 3000 ppm off instead of the 1000 ppm
       of the preset. In the search, an XSPICE device in the deck and the
       pump on the bias moved the frequency by no more than 8 ppm, and
       driving VTUNE through the filter instead of a source moved it by
       354 ppm.
     - Not fixed yet. The row passes with no margin at tt.
