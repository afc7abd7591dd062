* ------------------------------------------------------------------
* burlock.spice  --  top level of the synthesizer macro
* ------------------------------------------------------------------
* The controller, burlock_ctrl, is defined by the bench: the d_cosim
* wrapper of the RTL in transistor runs, or its gate netlist.

.subckt burlock VDD VSS REF ENABLE IBIAS OUT LOCK

* reference and wake-up
xgate  REF ENABLE START REF_G REF_PFD PFD_EN VDD VSS                     ref_gate
xctrl  ENABLE REF_G IN_WINDOW FB EN_BIAS EN_PUMP EN_VCO EN_DIV LOCK VDD VSS burlock_ctrl
xbias  IBIAS EN_BIAS IVCO ICP IBUF VDD VSS                               bias

* phase detection
xpfd   REF_PFD FB PFD_EN UP UPB DN DNB VDD VSS                           pfd
xwin   UP DN PFD_EN IN_WINDOW VDD VSS                                    lock_window

* pump and filter
xpump  UP UPB DN DNB VCTRL EN_PUMP ICP IBUF VDD VSS                      pump
xlf    VCTRL VTUNE ENABLE VDD VSS                                        loop_filter

* oscillator and divider
xvco   VTUNE EN_VCO IVCO RING VDD VSS                                    vco
xvbuf  RING EN_VCO OUT DIVCLK VDD VSS                                    vco_buffer
xdiv   DIVCLK REF_G EN_DIV START FB VDD VSS                              divider

.ends burlock
