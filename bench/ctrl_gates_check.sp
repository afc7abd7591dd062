Controller gate netlist check
*------------------------------------------------------------------
* ctrl_gates_check.sp  --  gate-level controller stepping at 20 MHz
*------------------------------------------------------------------

.include ctrl_gates.spice

.param period = 50n
.param edge   = 150p

*------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------
Vdd     vdd      0  {vdd}
Vref    ref_src  0  pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Ven     en_src   0  pulse(0 {vdd} 103n {edge} {edge} 1 2)
Vwin    win_src  0  pulse(0 {vdd} 340n {edge} {edge} 1 2)

xref    ref_src  0 0 vdd vdd  ref_g      sky130_fd_sc_hd__clkbuf_4
xen     en_src   0 0 vdd vdd  enable     sky130_fd_sc_hd__buf_2
xwin    win_src  0 0 vdd vdd  in_window  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------
* Controller with kit-cell loads on every enable
*------------------------------------------------------------------
* FB follows REF_G, as it does in lock
xctrl   enable ref_g in_window ref_g en_bias en_pump en_vco en_div lock vdd 0  burlock_ctrl

xl1     en_bias  0 0 vdd vdd  load1  sky130_fd_sc_hd__buf_1
xl2     en_pump  0 0 vdd vdd  load2  sky130_fd_sc_hd__buf_1
xl3     en_vco   0 0 vdd vdd  load3  sky130_fd_sc_hd__buf_1
xl4     en_div   0 0 vdd vdd  load4  sky130_fd_sc_hd__buf_1
Clock   lock     0  20f

.save v(vdd) v(ref_g) v(enable) v(in_window) v(en_bias) v(en_pump) v(en_vco) v(en_div) v(lock)
.tran 50p 850n

.control
run
let half = v(vdd)[0] / 2

* Rising times of each enable and of LOCK
let enable_rise = -1
let bias_rise   = -1
let pump_rise   = -1
let vco_rise    = -1
let div_rise    = -1
let lock_rise   = -1
meas tran enable_rise when v(enable)=$&half  rise=1
meas tran bias_rise   when v(en_bias)=$&half rise=1
meas tran pump_rise   when v(en_pump)=$&half rise=1
meas tran vco_rise    when v(en_vco)=$&half  rise=1
meas tran div_rise    when v(en_div)=$&half  rise=1
meas tran lock_rise   when v(lock)=$&half    rise=1

if (enable_rise < 0) | (bias_rise < 0) | (pump_rise < 0) | (vco_rise < 0) | (div_rise < 0) | (lock_rise < 0)
  echo "error: an enable or LOCK never rose"
else
  let bias_after_enable_ns = (bias_rise - enable_rise) * 1e9
  let pump_after_bias_ns   = (pump_rise - bias_rise) * 1e9
  let vco_after_pump_ns    = (vco_rise - pump_rise) * 1e9
  let div_after_vco_ns     = (div_rise - vco_rise) * 1e9
  let lock_after_div_ns    = (lock_rise - div_rise) * 1e9
  echo "bias_after_enable_ns = $&bias_after_enable_ns"
  echo "pump_after_bias_ns = $&pump_after_bias_ns"
  echo "vco_after_pump_ns = $&vco_after_pump_ns"
  echo "div_after_vco_ns = $&div_after_vco_ns"
  echo "lock_after_div_ns = $&lock_after_div_ns"
end
.endc

.end
