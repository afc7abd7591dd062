burlock power-down current
* ------------------------------------------------------------------
* powerdown.sp  --  supply and bias current with ENABLE low
* ------------------------------------------------------------------
.include ../spice/prescaler.spice
.include ctrl_gates.spice

.param share = 0

* ------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------
vdd     VDD 0 {vdd}
vref    REFSRC 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rref    REFSRC REF 50
venable ENSRC 0 0
renable ENSRC ENABLE 1k

* outside PMOS reference, 10 uA, on a supply of its own so that only the pin current is counted
vddref  VDDREF 0 {vdd}
iref    PREF 0 10u
xpdiode PREF PREF VDDREF VDDREF sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpout   IBIAS_SRC PREF VDDREF VDDREF sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vibias  IBIAS_SRC IBIAS 0

* ------------------------------------------------------------------
* Macro, one supply meter a block
* ------------------------------------------------------------------
* ngspice current probes reach only top-level instances, so the blocks of
* the burlock, pump and divider subcircuits are placed here with the same
* nets, and test_powerdown_netlist.py holds the two in step.
vmgate  VDD VDD_GATE     0
vmctrl  VDD VDD_CTRL     0
vmbias  VDD VDD_BIAS     0
vmpfd   VDD VDD_PFD      0
vmwin   VDD VDD_WIN      0
vmcore  VDD VDD_CORE     0
vmbuf   VDD VDD_BUF      0
vmlf    VDD VDD_LF       0
vmvco   VDD VDD_VCO      0
vmvbuf  VDD VDD_VBUF     0
vmpre   VDD VDD_PRE      0
vmcount VDD VDD_COUNT    0

* reference and wake-up
xgate   REF ENABLE START REF_G REF_PFD PFD_EN VDD_GATE 0                      ref_gate
xctrl   ENABLE REF_G IN_WINDOW FB EN_BIAS EN_PUMP EN_VCO EN_DIV LOCK VDD_CTRL 0 burlock_ctrl
xbias   IBIAS EN_BIAS IVCO ICP IBUF VDD_BIAS 0                                bias

* phase detection
xpfd    REF_PFD FB PFD_EN UP UPB DN DNB VDD_PFD 0                             pfd
xwin    UP DN PFD_EN IN_WINDOW VDD_WIN 0                                      lock_window

* pump and filter
xcore   UP UPB DN DNB VCTRL VDUMMY EN_PUMP ICP VDD_CORE 0                     cp_core
xbuf    VCTRL VDUMMY EN_PUMP IBUF VDD_BUF 0                                   cp_buffer
xlf     VCTRL VTUNE ENABLE VDD_LF 0                                           loop_filter

* oscillator and divider
xvco    VTUNE EN_VCO IVCO RING VDD_VCO 0                                      vco
xvbuf   RING EN_VCO OUT DIVCLK VDD_VBUF 0                                     vco_buffer
xpre    DIVCLK START CLK8 VDD_PRE 0                                           prescaler
xcount  CLK8 REF_G EN_DIV START FB VDD_COUNT 0                                div15

* load
xload   OUT 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
clock   LOCK 0 5f

* The filter is left where a frame ended: share x VDD on both of its nodes.
.ic v(vctrl)={share*vdd} v(vtune)={share*vdd}

* The controller's reference-loss synchroniser has no reset while ENABLE is
* low. It is set to its state in RUN, because an operating point left to
* itself can leave one of its latches at mid-rail, drawing tens of uA.
.ic v(xctrl.xcore.lost_sync_0)=0 v(xctrl.xcore.lost_sync_1)=0

.save i(vdd) i(vibias)
+ i(vmgate) i(vmctrl) i(vmbias) i(vmpfd) i(vmwin) i(vmcore)
+ i(vmbuf) i(vmlf) i(vmvco) i(vmvbuf) i(vmpre) i(vmcount)
+ v(xctrl.xcore.lost_sync_0) v(xctrl.xcore.lost_sync_1)
.tran 1n 1.5u 0 1n

* ------------------------------------------------------------------
* Filter levels
* ------------------------------------------------------------------
.control
foreach level 0 0.3 0.5 0.64 1.0
  alterparam share = $level
  reset
  run

  * ngspice drops an .ic on a missing node in silence, so a renamed
  * synchroniser net is made an ngspice error here.
  let synchroniser = v(xctrl.xcore.lost_sync_0) + v(xctrl.xcore.lost_sync_1)

  * total
  meas tran supply avg i(vdd) from=0.5u to=1.5u
  meas tran bias avg i(vibias) from=0.5u to=1.5u
  let idd_ua = (bias - supply) * 1e6

  * share of each block
  meas tran gate avg i(vmgate) from=0.5u to=1.5u
  meas tran ctrl avg i(vmctrl) from=0.5u to=1.5u
  meas tran bias_block avg i(vmbias) from=0.5u to=1.5u
  meas tran pfd avg i(vmpfd) from=0.5u to=1.5u
  meas tran window avg i(vmwin) from=0.5u to=1.5u
  meas tran core avg i(vmcore) from=0.5u to=1.5u
  meas tran buffer avg i(vmbuf) from=0.5u to=1.5u
  meas tran hold avg i(vmlf) from=0.5u to=1.5u
  meas tran vco avg i(vmvco) from=0.5u to=1.5u
  meas tran vco_buffer avg i(vmvbuf) from=0.5u to=1.5u
  meas tran prescaler avg i(vmpre) from=0.5u to=1.5u
  meas tran count avg i(vmcount) from=0.5u to=1.5u
  let idd_ref_gate_ua    = gate * 1e6
  let idd_ctrl_ua        = ctrl * 1e6
  let idd_bias_ua        = bias_block * 1e6
  let idd_pfd_ua         = pfd * 1e6
  let idd_lock_window_ua = window * 1e6
  let idd_cp_core_ua     = core * 1e6
  let idd_cp_buffer_ua   = buffer * 1e6
  let idd_hold_ua        = hold * 1e6
  let idd_vco_ua         = vco * 1e6
  let idd_vco_buffer_ua  = vco_buffer * 1e6
  let idd_prescaler_ua   = prescaler * 1e6
  let idd_div15_ua       = count * 1e6
  let ibias_pin_ua       = bias * 1e6

  * The IBIAS pin feeds only the bias block, so its current is that block's second share.
  let idd_sum_ua = idd_ref_gate_ua + idd_ctrl_ua + idd_bias_ua + idd_pfd_ua + idd_lock_window_ua
  let idd_sum_ua = idd_sum_ua + idd_cp_core_ua + idd_cp_buffer_ua + idd_hold_ua + idd_vco_ua
  let idd_sum_ua = idd_sum_ua + idd_vco_buffer_ua + idd_prescaler_ua + idd_div15_ua + ibias_pin_ua
  let idd_rest_ua = idd_ua - idd_sum_ua

  echo "filter held at $level x VDD"
  print idd_ua
  print idd_ref_gate_ua idd_ctrl_ua idd_bias_ua ibias_pin_ua idd_pfd_ua idd_lock_window_ua
  print idd_cp_core_ua idd_cp_buffer_ua idd_hold_ua idd_vco_ua idd_vco_buffer_ua
  print idd_prescaler_ua idd_div15_ua idd_sum_ua idd_rest_ua
end
.endc
.end
