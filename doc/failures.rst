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
   * - vco_buffer
     - Through the real DIVCLK chain, driven by a RING-like source at
       1.2 times the VCO ceiling (4.24 GHz at tt), DIVCLK swung only from
       0 to 0.78 V and the divider never counted (divider bench, every
       corner).
     - The NAND stage's stacked 3 um pull-down and the 1.5 um first-stage
       pull-up were too weak at that rate. The ceiling margin had only
       been shown with the divider driven from kit inverters.
     - First stage 4.5/3 um (near 50 % duty from a 1.4 V RING swing),
       NAND stack 6 um, last stage 6/3 um. The ratio is 120.000 at 1.2
       times the ceiling at tt, ss_cold and ff_hot.
   * - cp_buffer
     - With the pump steered to one side (UP-only or DN-only) the buffer
       could not hold VDUMMY: 300 to 480 mV of offset and no loop gain
       at 0.5 and 1.2 V (buffer_ac over three levels and three states,
       tt).
     - A single-stage folded cascode delivers at most its input tail
       current (120 uA) to its output, less than the 175 uA that the
       pump's idle side draws.
     - A class-AB output stage with a floating bias pair between the two
       output gates, and cascode compensation from VDUMMY into the
       folding nodes.
   * - cp_core layout
     - Extracted core mismatch of 4.64 % at tt without mismatch samples
       (up 190.6 uA, down 199.3 uA) against 0.25 % for the schematic,
       and 6.81 % at ss_cold (cp_core_dc, `signoff sim
       signoff/cp_core.toml cp_core_dc --corner tt --samples 0`).
     - The sink reference MRN was split into two W = 5 um halves to
       centre it in the sink row. The halves fall in another model bin than
       the W = 10 um units, so the mirror ratio moved although LVS matched
       the merged width.
     - MRN drawn as one whole W = 10 um unit in the slot nearest the
       middle of the sink row. Extracted mismatch 0.24 % at tt, 0.93 % at
       ss_cold and 0.20 % at ff_hot without samples.
   * - cp_core layout
     - A redraw placed every sink unit twice, 2 um apart, and the kit's
       KLayout deck reported hundreds of licon, mcon and metal1 errors
       (`signoff run signoff/cp_core.toml --only drc`).
     - Magic's load read the previous drawing back from build/layout
       before the script drew over it.
     - The drawing script deletes the old .mag and .gds files in
       build/layout before it loads the cell.
   * - cp_core layout
     - The first drawing put 47 fF of wiring on SOURCE_OUT, 42 fF on
       SINK_OUT and 22 fF on each switch gate net, against the 2 fF wire
       loads of the schematic (pex of cp_core.toml).
     - Every net ran out to a metal3 trunk at the left edge of the core.
     - Local trunks beside the steering pairs for the switch gate, output
       and PFD input nets, and the SOURCE_OUT and SINK_OUT clamps moved
       into the steering row. With the final steering section, 38.6 fF on
       SOURCE_OUT, 30.1 fF on SINK_OUT and 9.3 to 10.6 fF on each gate net.
   * - cp_core
     - A static phase offset of 251.4 ps at ss_cold sample 13 (spo, 20
       samples, worst of samples), 116.0 ps at sample 9.
     - The buf_2 drivers took about 170 ps into the 16 um switch gates at
       ss_cold, close to the PFD's pulse. UPB_GATE never fell below
       1.36 V while UP_GATE rose, so both source switches were off and
       SOURCE_OUT climbed from 1.14 to 1.49 V.
     - Replaced by one skewed inverter per switch gate.
   * - cp_core
     - Two-stage skewed drivers (an inverter then a skewed inverter) added
       about 150 ps at ss_cold, and the pulse still reached MSU late.
     - Two stages into the switch gates are as slow as the buf_2.
     - One stage, fed by the PFD output of the other polarity.
   * - cp_core
     - Cross-coupled NOR and NAND drivers (make-before-break by
       feedback) never turned the dummy switches off at ss_cold, and
       the net charge at zero skew was -38 fC.
     - The dummy side waits for the filter side's gate, and that chain
       outlasted the 230 ps pulse.
     - Dropped for skewed single-stage inverters.
   * - pfd
     - With the new drivers, UPB fell only to 0.3 V at ss_cold and UPB
       led UP by up to 60 ps.
     - MN8U and MN8D (0.42 um) were sized for the light buf_2 input, and
       MN5 (0.42 um) delayed UP.
     - MP5 1.68, MN5 0.84, MP8 1.68, MN8 0.84 um, so that UP and UPB
       cross together.
   * - pfd
     - The offset still spread from -47 to +33 ps over 20 samples at
       ss_cold, and the UP and DN pulse widths at the PFD outputs
       differed by up to 35 ps from sample to sample.
     - Mismatch of the PFD's minimum-width devices.
     - Every PFD width doubled, which cut the spread by a third. MN4
       widened to 3 um to bring the reset pulse back to 234 ps at
       ss_cold.
   * - cp_core
     - With the skewed single-stage drivers, the static phase offset was
       34.2 ps at ss_cold (sample 3), but 47.7 ps at tt (sample 6) and
       61.2 ps at ff_hot (sample 6), all at VCTRL 0.5 V (spo, 20
       samples, worst of samples).
     - At VCTRL 0.5 V the sink switches work in triode, so SINK_OUT
       follows VDUMMY while MKD is on and VCTRL while MKU is on. The
       buffer's offset (VDUMMY 15 to 20 mV below VCTRL in the failing
       samples) then moves the charge of SINK_OUT into VCTRL at every
       pulse, and the slow MKD turn-off lengthens the time both sink
       switches share the current.
     - Open. A faster sink turn-off (MNKF and MNKD at 1.6 to 2.4 um)
       brought ff_hot sample 6 to 21.5 to 31.7 ps but let SINK_OUT fall
       100 to 205 mV at the crossing. The cure is a smaller offset
       between VDUMMY and VCTRL.
   * - cp_buffer
     - At wake-up the closed loop found VCTRL 1.0 mV below its preset at
       the first compared edge (filter_move_mv -1.03, synth at tt,
       schematic). A bench of bias, pump and filter alone lost the same
       83 fC from the filter at VCTRL 0.8 V, and 28 to 166 fC over VCTRL
       0.55 to 1.15 V at tt, ss_cold and ff_hot.
     - The input pair on VCTRL changes its channel and overlap charge as
       its tail and folding nodes leave their power-down rails (TAIL_P and
       TAIL_N at VDD) 60 to 90 ns after EN_PUMP. That charge comes from the
       filter.
     - TAIL_P is parked at VCTRL through a transmission gate while EN is
       low, behind a tail switch (MSWT) so that MTP's leakage cannot reach
       VCTRL, and FOLD_N1 and FOLD_N2 are clamped low. The charge left is
       nearly independent of VCTRL, and a 33 fF MIM capacitor (CB) from
       VCTRL to TAIL_P nulls it together with the VCO's enable charge
       (+11 to +12 fC). The net is -5 to +11 fC at the three corners over
       VCTRL 0.55 to 1.15 V, leakage included, and filter_move_mv reads
       -0.083 (tt), -0.083 (ss_cold) and +0.009 (ff_hot).
   * - cp_buffer
     - A first fix that parked both tails at VCTRL let up to 1 uA into
       the preset filter at ff_hot before EN_PUMP (128 fC in 108 ns).
     - MN2, its gate on VDUMMY at VDD, joined FOLD_P2 to TAIL_N, so the
       folding devices' leakage flowed into VCTRL. MTP leaked into TAIL_P
       in the same way.
     - Only TAIL_P is parked, behind the tail switch.
   * - synth
     - The closed loop's VCO ran about 2,700 ppm above the search's curve
       at equal VTUNE from 15 ns after EN_VCO on, so the loop started near
       +2,900 ppm instead of the preset's +1,000 ppm (synth at tt).
     - The ring kicks back onto EN_VCO and VTUNE, and the frequency
       follows what drives them. The loop drives EN_VCO from a kit buf_2
       and the search drove it through 1 kOhm, which alone moved the
       search by 3,115 ppm. VTUNE through R3 and C3 instead of a source
       moved it by 350 ppm. The VCO itself settles within 20 ns of enable.
     - The search drives EN_VCO through a kit buf_2 and VTUNE through the
       loop filter's own instance, and measures from 45 to 70 ns after
       enable, once the enable's kick on C3 has decayed. The first cycle
       now reads +855 ppm at tt and +804 ppm at ss_cold.
   * - synth
     - first_edge_skew_ns read 0.320 at tt and 0.302 at ff_hot against
       the 0.15 ns row, and the pulse it caused left 436 ppm at tt against
       the 375 ppm margin row (per cycle +855, +4021, +3525, +1777, +435,
       -257, -497, -513, -432, -334 ppm).
     - The divider's first count waits for the first DIVCLK edge after
       START, which falls anywhere in one VCO period (0.417 ns) with the
       ring's phase. The skew was that wait less 0.04 ns in every run
       (waits of 0.045, 0.082, 0.282 and 0.36 ns), so a fixed kit-cell
       replica can centre it to about +-0.21 ns but cannot hold 0.15 ns.
     - Not fixed. A replica re-timed by DIVCLK, or a first comparison that
       waits for the first FB edge, is needed.
   * - vco_buffer
     - After the faster DIVCLK chain, DIVCLK stood still at ff_hot for
       VTUNE 0 to 0.7 V, so the vco bench measured no start-up, drift or
       2.4 GHz point there.
     - At VTUNE 0 the ring swings only from 0 to 0.87 V at ff_hot, below
       the trip point of the wider first stage (4.5/3 um) chosen for near
       50 % duty from the 1.5 V swing at the ceiling. No fixed trip point
       serves both swings.
     - The first DIVCLK stage is self-biased at its trip point: RING is
       coupled through a 72 fF MIM capacitor, a 100 kOhm poly resistor
       feeds the stage's output back to its input, and both are opened
       and the input held low in power-down. The stage then sees the
       swing at any level.
   * - vco_buffer
     - With the self-biased stage at 4.5/3 um, the divider counted 120.67
       at 1.2 times the ceiling at ss_cold.
     - The first stage reached only 1.28 V high at 3.46 GHz, and DIVCLK
       was high for 39 % of the period, too short for the first TSPC
       stage.
     - First-stage pull-up widened to 6 um (46 % duty at ss_cold).
   * - ref_gate
     - The first compared REF and FB pair was 0.32 ns apart at tt and
       0.30 ns at ff_hot, against the 0.15 ns row.
     - The divider's first count waits for the first DIVCLK edge after
       START, anywhere in one VCO period (0.417 ns). The replica matched
       a zero wait, so the skew ran from -0.04 to +0.38 ns with the
       ring's phase.
     - A third dlygate4sd1_1 in the replica (about 0.17 ns at tt) centres
       the wait, which bounds the skew near +-0.21 ns at tt. A fixed
       replica cannot hold 0.15 ns, so the row stays open.
   * - cp_buffer
     - VDUMMY sat up to 17.6 mV from VCTRL with mismatch (buffer_ac
       offset over 20 samples, sigma 6.7 mV at tt, 10.6 mV at ss_cold,
       5.0 mV at ff_hot, schematic), so phase_offset read 47.7 ps at tt
       and 61.2 ps at ff_hot.
     - A Vt step on each device, scaled by the kit's Pelgrom constant,
       put the folding sources first. MT1 and MT2 are lvt PMOS (10.9
       mV um) of 20 um2 and gave 4.3 mV each at ss_cold and 0.5 V, and
       MB1 and MB2 gave 3.0 mV each, because the input pairs, at 20 uA a
       side, have less gm than the folding sources.
     - Both tails raised to about 100 uA and the folding sinks to about
       140 uA (tt), so the pairs' gm rises against the folding sources.
       MT1 and MT2 are regular-Vt PMOS at 160/1 um, and MB1, MB2, MTN,
       MQN and the reference MRN are drawn at L = 0.75 um. Cascode
       compensation is 4 pF a side to hold the crossover. The buffer
       draws 0.31 mA more at tt.
   * - cp_buffer
     - The class-AB output stage had almost no quiescent current at
       ss_cold (MON 3 uA, MOP 3 uA at VCTRL 0.9 V in the lock state), so
       the phase margin fell to 67 deg without mismatch and to 17.5 deg
       in one sample (buffer_ac, ss_cold).
     - Both replica stacks need more than the 1.7 V supply at ss_cold.
       A regular-Vt PMOS at L = 0.3 um has a threshold of 1.02 V there,
       so MPR1 and MPR2 pulled VFP to 0 V and MQP left VFN at 1.66 V. The
       floating pair then acted as a switch between GP and GN.
     - The floating pair and its replicas (MFP, MPR2, MFN, MNR2) and the
       PMOS output device with its replica (MOP, MPR1) are lvt, and the
       replicas are larger. The quiescent current is now 66, 127 and
       202 uA at ss_cold, tt and ff_hot, and the phase margin is at
       least 71 deg in every sample.
   * - cp_buffer
     - With the larger folding currents the offset at VCTRL 1.2 V rose
       to 3.2 mV at tt and 4.4 mV at ff_hot without mismatch in the
       DN-only state (buffer_ac).
     - MT1 at 80/1 um carried up to 180 uA once the PMOS pair turned
       off, and sat at the edge of saturation (Vds 0.245 V against
       Vdsat 0.224 V), so the gain into GP collapsed.
     - MT1 and MT2 widened to 160/1 um. The offset without mismatch is
       now at most 2 mV in every state and level.
   * - cp_buffer
     - buffer_settle read 48.8 ns at tt and 46.2 ns at ff_hot against
       the 45 ns row (buffer_step, skew 1 ns at VCTRL 0.5 V).
     - MB1, MB2, MTN and MQN drawn at L = 2 um put about 700 um2 of gate
       on VBN, which the 10 uA reference diode restores slowly after
       each pulse couples into it.
     - The VBN family is drawn at L = 0.75 um. buffer_settle now reads
       35.6 ns at tt, 36.2 ns at ss_cold and 34.0 ns at ff_hot.
   * - cp_buffer
     - In power-down the lvt floating PMOS leaked 2.7 uA from GP to GN
       at ff_hot (powerdown deck, 1.9 V, 70 C), against a 5 uA row that
       had 0.7 uA to spare.
     - Its gate and source are both at VDD while GN is clamped to 0 V,
       so the whole supply sits across an lvt device at L = 0.35 um.
     - MFP and MPR2 are drawn at L = 0.5 um and MFP at half width, and
       the replica current is 20 uA. The buffer now adds about 0.24 uA
       to the power-down current.
   * - cp_buffer
     - With input pairs of 160/2 um the static phase offset rose to
       105 ps at tt sample 6 (spo), although the buffer's own offset in
       that sample was 1.3 mV.
     - In the mismatch samples VCTRL is still moving during the measured
       cycle (0.472 to 0.49 V at tt sample 6), and the charge that the
       large input gates on VCTRL take is read as pump charge. Split out,
       the buffer input took 19 fC a cycle against 1.3 fC with the
       original pairs.
     - The input pairs are kept at 40/0.5 um. The offset gained
       elsewhere is kept, and the pairs' own mismatch now sets most of
       what remains.
   * - cp_buffer
     - phase_offset still reads 55.4 ps at tt sample 11, 50.6 ps at
       ff_hot sample 11 and 36.0 ps at ss_cold sample 11 (spo, 20
       samples, schematic buffer with the extracted pump).
     - Not in the buffer. With the old buffer put back into the same
       sample's deck the offset reads 52.6 ps (tt) and 46.1 ps (ff_hot).
       Split out, the pump core alone gives -47.4 ps at tt, and the
       buffer's input takes 1.3 fC a cycle.
     - Open. The buffer's share is now the input pairs' own mismatch and
       their gate charge on VCTRL.
   * - cp_buffer
     - With the VBN family at L = 1 um the filter moved -0.341 mV (VTUNE)
       at tt and -0.561 mV at ss_cold by the first compared edge against
       the 0.3 mV row (wake.py at VCTRL 0.85 V, schematic), although the
       wake-up charge was unchanged at about -10 fC.
     - About 200 um2 of gate on VBN, charged from the 10 uA reference,
       held the buffer off until about 120 ns after EN_PUMP. The input
       pair's tail then let go of its charge on VCTRL only 100 ns before
       the first compared edge, too late for the filter's zero to take
       it up.
     - The VBN family is drawn at L = 0.75 um, which cuts its gate
       area to about 110 um2. Not fixed: a bias, pump
       and filter bench still gives -0.39 mV at VCTRL 0.85 V and -0.76 mV
       at 1.15 V at ss_cold (-0.18 and -0.22 mV with the old buffer).
       With the VBN family back at L = 0.5 um it is still -0.54 mV at
       1.15 V, so the slower wake has more than one cause.
   * - vco_buffer
     - The power-down current at ff_hot read 177 to 181 uA against 5 uA
       (powerdown bench) once the DIVCLK input was self-biased.
     - In power-down the input was held low, so the first stage's output
       was high and turned on the NAND stack's upper device while the
       stack node was held low and EN_VCO pulled the output up through
       0.84 um. The NAND output sat at 0.6 V and both it and the last
       stage drew crowbar current. RING is high in power-down, so the
       first cut never met this state.
     - The input is held high in power-down by a PMOS on EN, as RING is.
       power_down reads 4.78 uA at ff_hot.
   * - pfd (crossing)
     - Reset pulse of 259 ps at ss_cold with 70 C, against the 250 ps
       budget (crossings of make sweeps, schematic).
     - The widened PFD's reset loop is slowest with ss devices hot at
       1.7 V, which neither locked corner reaches.
     - Open. Listed as a project row in signoff/pending.
   * - cp_core (crossing)
     - The steering common node dipped 251 mV with ss devices and low
       resistors and capacitors (spo without mismatch, corner ss_rclow,
       extracted core), against the 150 mV row.
     - The sink dip at VCTRL 1.2 V (see steering_excursion), made deeper
       by the faster low-capacitance corner.
     - Open. Listed as a project row in signoff/pending.
   * - make typ
     - On a fresh clone with an empty HOME, `make typ` stopped after 16 s
       with "there is no file build/layout/cp_core.gds", because synth
       simulates the drawn pump core extracted.
     - The typ target built the netlists and the controller but not the
       drawing.
     - typ depends on draw. The same fresh-clone run then printed each
       search run and its figures after 30 min 48 s and ended with exit
       status 0 (freq_error_ppm 196.17, filter_move_mv -0.207,
       ngspice_cpu_s 1788.4 for the closed loop, tt).
   * - cp_buffer
     - filter_move, attempt 3. The move at the first compared edge read
       -0.369 mV at ss_cold (VTUNE), -0.207 mV at tt and -0.085 mV at
       ff_hot (synth). bench/wake.py, which runs the first 320 ns of
       synth's own closed-loop deck, gave the same -0.369 mV at ss_cold.
     - The filter had not lost charge. At the first compared edge the C1
       node was only +0.035 mV from its preset at ss_cold, so the net
       charge on the filter was about +1 fC. The buffer, woken about
       100 ns after EN_PUMP, slews VDUMMY from VDD down to VCTRL between
       205 and 255 ns and pulls VCTRL down by up to 1.9 mV. The R2 and C2
       branch (about 100 ns) had not shared that charge with C1 by the
       first compared edge at 312 ns.
     - CB raised from 4 by 4 um to 5 by 5 um (about 50 fF), so the rise
       of TAIL_P puts more charge back on VCTRL at the same time.
       wake.py, schematic buffer and extracted pump core, gives VTUNE,
       VCTRL and the C1 node at -0.228, -0.104 and +0.184 mV at ss_cold,
       -0.081, -0.050 and +0.035 mV at tt, and +0.020, +0.028 and
       +0.057 mV at ff_hot. buffer_ac at ss_cold still gives 79.1 deg.
   * - synth
     - synth_cpu. The closed loop at tt took 1788 CPU-s and its five
       search runs about 4 CPU-min (make typ above), against the 20
       CPU-minute budget of the plan for one corner, and synth at three
       corners is over half of CI's bench time.
     - The step is held at its 5 ps maximum for the whole 765 ns, because
       the search and the loop must share one step (about 1000 ppm of
       simulated frequency for each 3 ps of step). The circuit has 4,576
       equations and 845 MOSFETs, about 560 of them in kit-cell logic
       with the kit's body-resistor network. Device load is 62 % of the
       time, factoring 18 % and solving 8 %.
     - Not fixed. Attempt 1, xtrtol=7 (from 25 CPU-min at tt for an
       older circuit) is kept. Attempt 2, KLU, saved 20 % in a search run
       (36.2 against 45.7 CPU-s, same points) but stopped the closed loop
       with "timestep too small" at vss#branch, with or without the .ic,
       rshunt or a resistive VSS. Attempt 3, bypass=1, saved 9 % and moved
       the output, so it was dropped. The controller's d_cosim costs only
       5 % (the first 30 ns of the tt closed loop took 50.0 CPU-s with it
       and 47.7 CPU-s with its outputs tied), so a Verilator build would
       not help.
   * - pfd (crossing)
     - crossing_pfd_reset, attempt 1. The reset pulse read 259.2 ps at
       ss_cold with 70 C and 154.8 ps at ff_hot with 0 C (pfd bench,
       schematic).
     - Every stage of the reset loop spreads 1.7 to 1.8 times between
       those two cases, more than the 1.67 that the 150 to 250 ps budget
       allows, and the NAND alone is 141 of the 283 ps loop at ss with
       70 C. A uniform speed-up cannot close both ends.
     - The reset pull-ups MP2U and MP2D are regular-Vt PMOS at
       0.96/0.15 um (from lvt 2.3/0.35 um), whose delay hardly moves with
       temperature at this bias, and the NAND stack MN22 and MN23 is
       widened to 3.36 um. The pulse read 158.5 to 240.8 ps over every
       corner and crossing, but steering_excursion rose to 254.4 mV at tt
       (spo, 20 samples), because DNB fell only to 0.28 V at VCTRL 1.2 V.
   * - pfd (crossing)
     - crossing_pfd_reset, attempt 2. MN8U and MN8D widened to 3.36 um to
       restore the UPB and DNB pulses.
     - UPB and DNB then fell up to 26 ps ahead of UP and DN at ff_hot.
     - Not kept (spo at tt without mismatch 12.2 ps at 1.2 V against
       7.9 ps).
   * - pfd (crossing)
     - crossing_pfd_reset, attempt 3.
     - As attempt 1, with MN8U and MN8D at 2.1 um.
     - Kept. reset_ps 189.2 (tt), 240.4 (ss_cold and ss_rclow), 158.4
       (ff_hot, ff_rchigh and ff_hot at 0 C), 240.8 (ss_cold at 70 C) and
       185.0 ps (ff_hot at 1.7 V), path skew at most 0.9 ps (pfd bench,
       schematic). spo with 20 samples (extracted pump core, before the
       CB change) gave phase_offset 32.7 ps (tt sample 7), 49.3 ps
       (ss_cold sample 7) and 36.1 ps (ff_hot sample 7), and
       steering_excursion 87.6, 140.3 and 86.6 mV. The CI run of commit
       550d20e, with CB, gave 32.6, 49.2 and 35.9 ps and the same
       excursions. The lock window rows are met at ss_cold and ff_hot.
   * - cp_core
     - steering_excursion, attempt 1 (before the PFD's attempt 3). In the
       200 ps reset-only DN pulse at ss_cold, DN_GATE peaked at 1.40 V and
       DNB_GATE fell only to 0.72 V, so SINK_OUT fell 253 mV without
       mismatch on the extracted core (105 mV on the schematic).
     - The single-stage driver's on-going gate rises through a PMOS that
       turns on late in the PFD's slow edge, while the off-going gate
       falls through an NMOS that turns on early. The extracted gate nets
       carry about 10 fF each and 3.3 fF between them.
     - Two-stage sink drivers, alike for both switches, edited into the
       extracted netlist. The dip fell to 107 mV, but phase_offset read
       48.7 ps at tt sample 9, because the sink's pulse grew 13 ps
       against the source's. Not kept.
   * - cp_core
     - steering_excursion and phase_offset, attempt 2. Each sink chain
       sized on its own and drawn. The first drawing read -35.5 to
       -41.1 ps at VCTRL 0.5 V without mismatch and -116 ps at ss_cold and
       1.2 V.
     - A metal3 trunk put 16 fF on the first-stage net DN_INV, 5 fF of it
       to the net that switches the other way.
     - The trunk moved. Without mismatch -22.7 ps (tt), -36.2 ps
       (ss_cold) and -15.6 ps (ff_hot) at 1.2 V. Not kept.
   * - cp_core
     - steering_excursion and phase_offset, attempt 3. MPKF1 at 1.5 um
       centred the offsets without mismatch (within 13.8 ps). With 20
       samples steering_excursion was met (120.8 mV at ss_cold sample 10),
       but phase_offset read 78.0 ps at ss_cold sample 12, 60.5 ps at tt
       and 43.9 ps at ff_hot (spo, extracted core).
     - The later hand-over keeps both sink switches in triode longer at
       VCTRL 0.5 V, so the offset moves -2.29 ps for each mV of VDUMMY
       above VCTRL, against -1.18 ps for the single-stage core. In the
       mismatch samples VCTRL is still 0.37 to 0.63 V at 5 ns and drifts
       by about 11 mV through the measured cycle.
     - Not kept, because it trades one row for the other. The single-stage
       core stays. With the PFD's attempt 3 steering_excursion is met.
   * - ref_gate, vco, div15
     - first_edge_skew, attempt 3. A scratch deck of the VCO at fixed
       VTUNE, buffer, divider and ref_gate, with the start edge placed at
       six phases across one VCO period, reproduced the open row: -0.019
       to +0.329 ns at tt (schematic).
     - The first DIVCLK edge after START falls anywhere in one VCO period
       with the free-running ring's phase.
     - The start edge stops the ring. div15 gains ARM (EN_DIV sampled on
       the falling REF edge), RUN (START through a dlygate4sd3_1, which now
       releases the prescaler) and HOLD (REF and ARM and not RUN). HOLD
       gates the ring's first stage through a NOR with ENB, and a 1 um PMOS
       joins N1 to VR, so the ring restarts from one state. The first
       counted DIVCLK edge then came 1.060 to 1.072 ns after REF_G at all
       six phases at tt.
   * - ref_gate
     - With the ring hold, a replica of two dlygate4sd1_1 for the RUN
       delay left +0.090 to +0.155 ns at ff_hot (deck).
     - Kit delays halve from ss_cold to ff_hot while the ring's restart
       is set by its own frequency, and the hold width (0.85 ns at
       ss_cold, 0.44 ns at ff_hot) changed the catch-up after the release.
     - The RUN delay and its replica are one dlygate4sd3_1, whose delay
       moves little with corner, and the replica's copy of the ring's
       enable NOR is a nor2_1 instead of an inv_1. The deck's worst was
       0.082 ns (ff_hot). Within one corner the skew still moves 41 to
       78 ps with the ring's phase, because the charge that the ring draws
       from VR before it stops depends on that phase. synth then read
       first_edge_skew_ns 0.043 (tt), 0.068 (ff_hot) and 0.019 (ss_cold,
       with the PFD and buffer changes above), freq_error_ppm 132.8,
       53.7 and 181.7.
   * - ref_gate, div15 (crossing)
     - With the ring hold, the power-down current at ss_cold with 70 C
       read 5.348 uA against the 5 uA row (4.369 uA before), at the
       filter's lowest level (powerdown, schematic). The CI corners still
       passed (4.815 uA at ff_hot).
     - Not located. The rise is about 1 uA at every filter level. With
       the supplies split, ref_gate drew 1.47 uA against 0.98 uA before
       and the VCO 1 nA, and every new node of ref_gate, div15 and the
       VCO sat at its rail.
     - The ring hold is not kept, so first_edge_skew stays open with
       three recorded attempts (two and three trim cells in the replica,
       then the ring hold).
   * - model (pump)
     - The project row skew_agreement read 6.17 % at tt against 5 %: over
       20 cycles of 1 ns FB lag VCTRL rose 48.04 mV in the model and
       45.25 mV in the transistors (`signoff sim signoff/burlock.toml
       loop_skew --corner tt`, extracted core, other blocks schematic).
     - A path steered alone delivers less than its static current,
       because its mirror rings as it switches (190, 156 and 185 uA over
       a 2 ns UP pulse). With VCTRL held, the charge above the zero-skew
       pulse was 0.976, 0.951 and 0.927 of the static current times the
       skew for 0.5, 1 and 2 ns. The model used the static currents.
     - The fit measures that ratio for UP and for DN alone at 2 ns of
       skew, away from the 1 ns that the row judges, and the model's pump
       scales a path steered alone by it (0.927 and 0.925 at tt). The
       same run then read 1.58 %.
   * - lock_window, controller (LOCK)
     - In the model at every corner, LOCK rises 0.10 to 0.25 us before
       the 200 ppm lock time, with the frequency 408 to 743 ppm off
       (model bench, runs of `make sweeps` at tt, ss_cold and ff_hot).
       The test of the lock window's finding in the design review asks
       for LOCK never to rise before the lock.
     - Eight cycles inside a window of 0.9 to 1.2 ns bound the phase
       error, not the frequency. In the slow tail set by the filter zero
       the phase error is small while the frequency is still several
       hundred ppm off.
     - Not fixed. With the hand-written model parameters of the tests, a
       window of 0.9, 0.7 and 0.5 ns raised LOCK at 556, 393 and 216 ppm
       from the worst start, and the window rows need a skew of 0.6 ns to
       read in window, so no window that meets them gives 200 ppm. The
       count of 8 cycles is the specification's. The datasheet states
       that LOCK does not assert the 200 ppm lock, and that a
       transmitter that needs it waits the lock time from ENABLE.
   * - spo bench
     - phase_offset read 49.2 ps at ss_cold sample 7 (CI run of
       commit bea1587). Rerun on commit 9522963, whose circuits are those
       of bea1587, with the PFD held in reset through the operating point
       and the step below, the same 20 samples read
       30.7 ps at ss_cold (sample 7), 27.6 ps at tt and 27.5 ps at ff_hot
       (`signoff sim signoff/burlock.toml spo --corner C`, extracted
       core, other blocks schematic). The three attempts recorded against
       the row before chased mostly the bench.
     - Two faults of the bench. The PFD left the operating point in a
       state that depended on the sample, so the first cycle could carry
       a one-sided pulse of several ns that left the measured second
       cycle unsettled. The 20 ps
       maximum step was too coarse for a 200 ps pulse. At ss_cold samples
       1 to 6, the zero-charge skew of one settled cycle read 0.4 to
       8 ps away from a run at a 2.5 ps maximum step, and the error
       changed from cycle to cycle by up to 3 ps, which had looked like
       slow settling. At 5 ps the settled second and third cycles agreed
       within 0.1 ps and came within 0.4 ps of the 2.5 ps run.
     - The PFD is held in reset until 2 ns, before the first REF edge.
       The second cycle is measured, with a breakpoint every 10 ps from
       0.2 ns before to 3 ns after its REF edge and a 100 ps maximum step
       elsewhere. That came within 0.35 ps of the 2.5 ps run at samples
       3 and 5, for about a tenth of its CPU time. The bench prints how
       far VCTRL and VDUMMY minus VCTRL move across the measured cycle,
       and two project rows bound them.
   * - cp_core (steering pairs)
     - With the settled spo bench, steering_excursion read 212.9 mV at
       ss_cold sample 17 and 164.3 mV at a second sample, against
       150 mV (VCTRL 1.2 V, FB 30 ps late). A rerun of sample 17 at a
       2.5 ps maximum step read 211.6 mV, so the dip is the circuit's.
       The earlier bench had read 140.3 mV worst.
     - In the lock-state DN pulse of about 250 ps, DN_GATE rose only to
       1.48 V while DNB_GATE fell to 0.56 V, so at VCTRL 1.2 V neither
       sink switch carried the full current and SINK_OUT fell from 0.77
       to 0.56 V.
     - See the entries below.
   * - powerdown bench
     - ngspice's .probe reaches only top-level instances, so a block
       inside the burlock subcircuit could not be metered, and cells
       redefined inside a wrapper subcircuit saw the outer cells only for
       the first definition.
     - A limit of the simulator.
     - The bench places the twelve blocks of burlock, pump and divider at
       its own top level with a 0 V meter in each supply, and
       tests/test_powerdown_netlist.py holds that placement net by net
       equal to the top level. idd_ua agreed with the old deck to
       10 digits at ff_hot.
   * - ref_gate, lock_window (power-down, ss)
     - At ss_cold with 70 C, lock_window drew 1.468 uA and ref_gate
       0.979 uA in power-down (filter at 0 V), against about 1 nA each at
       ff_hot (powerdown split, schematic). This was the part of the
       crossing's current that had not been located.
     - Each dlygate4sd3_1 holds a pfet_01v8_hvt of W 0.42 um and
       L 0.5 um, which the kit's continuous ss model lets conduct while
       off: 0.15, 0.26 and 0.50 uA at 0, 27 and 70 C (5.5 uA at
       L 0.45 um), and a few pA at tt and ff. In the same model the cell
       is faster at ss_cold than at tt (312 against 404 ps), so its ss
       delays are also doubtful.
     - Not changed. The power-down row holds at 4.369 uA at that
       crossing. A delay cell without that device, such as
       clkdlybuf4s50_1 (the same device at W 0.82 um), avoids it.
   * - ref_gate, div15, vco (first_edge_skew, attempt 4)
     - The ring held at its start edge, rebuilt outside the project's
       tree as in attempt 3, raised power-down at ss_cold with 70 C from
       4.369 to 5.348 uA. The split located the rise as 0.489 uA in div15
       and 0.489 uA in ref_gate, exactly the two added dlygate4sd3_1 (the
       RUN delay and its replica), for the reason above. At ff_hot the
       operating point also left a latch of the controller's
       reference-loss synchroniser at mid-rail (62.5 uA), because that
       synchroniser has no reset while ENABLE is low.
     - The hvt leakage of dlygate4sd3_1, and a controller latch with no
       defined state in power-down.
     - The RUN delay and its replica became clkdlybuf4s50_1, with a fourth
       dlygate4sd1_1 trim in the replica, and the bench sets the
       synchroniser to its RUN state by an .ic. Power-down then read
       4.369 uA at ss_cold with 70 C and 4.788 uA at ff_hot, and synth
       read first_edge_skew_ns 0.024 (tt), 0.048 (ss_cold) and 0.077
       (ff_hot), freq_error_ppm 89.5, 223.5 and 55.6, filter_move_mv
       -0.070, -0.220 and 0.048 (signoff sim synth in that tree,
       schematic with the extracted core). The attempt meets the three
       rows, but it needs new nets in the top level, the divider, the
       synth and fit scripts and the vco and divider benches, and the
       vco, divider, pfd, lock_window, model and loop_skew benches were
       not run on it, so it is not in the design yet.
   * - cp_core, pfd (steering_excursion, attempt 1 of this work)
     - MNKF, the pull-down of DN_GATE, went from 0.8/0.15 um to
       1.6/0.3 um and MN8D in the PFD's DNB path from 2.1 to 3.36 um.
       With 20 samples steering_excursion read 104.6 mV at ss_cold
       (sample 17), 79.5 mV at tt and 98.3 mV at ff_hot, and phase_offset
       33.8 ps (ss_cold sample 7), 24.6 ps (tt) and 23.7 ps (ff_hot)
       (spo, extracted core redrawn with the change).
     - The waveforms of this attempt were not read, so how the change
       moves the hand-over is not shown.
     - Not kept yet. The change meets both rows, but the other rows
       (pfd, pump_dc, buffer_step, lock_window, the crossings and the
       200-sample sweep) were not run on it before the CI run, so the
       design keeps the committed core and the row stays pending.
   * - cp_core, pfd (steering_excursion and phase_offset, attempt 2 of
       this work)
     - After attempt 1 the offset at ss_cold rose to 33.8 ps. The spread
       came from the slow turn-off edges of MKU and MSU, from the PFD's
       set stack MP3 and MP4 and its reset pull-up MP2, and in part from
       the bench's two input buf_2 cells (sigma 7.2 ps of FB-to-REF skew
       at ss_cold), which are the bench's and stay.
     - In attempt 1's case DNB fell 30 ps after DN at ss_cold (pass gate
       and the MN8D inverter 188 ps from YD against 158 ps for DN's two
       inverters), so DN_GATE peaked at 1.48 V in the 250 ps pulse, and
       MKU turned off through the 0.8/0.15 um MNKF in 162 ps with an 8 ps
       sigma.
     - pfd: MN8D 3.36/0.15 um, MP3U, MP3D, MP4U and MP4D 6.72/0.15 um,
       MP2U and MP2D 1.42/0.15 um. cp_core: MNKF 3.2/0.3 um, MPSF
       6/0.15 um, drawn. With 20 samples steering_excursion read 88.2 mV
       (ss_cold), 97.0 (tt) and 117.0 (ff_hot), phase_offset 26.8, 22.9
       and 24.3 ps, cp_mismatch 4.03 %, pfd_reset 163.7 to 241.1 ps over
       the corners and the two PFD crossings, pfd_skew at most 2.6 ps,
       core_mismatch 3.48 %, power_down 4.787 uA, lock_time 2.408 us,
       spur -60.7 dBc and loop_margin 46.9 deg (signoff sim of spo, pfd,
       pump_dc, buffer_step, lock_window, powerdown, model, loop_skew and
       signoff run of cp_core.toml, extracted core). synth, vco, divider,
       buffer_ac, the 200-sample sweep and the whole sign-off were not run
       on it, so it is not yet in the design and the row stays pending.
