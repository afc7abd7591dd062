Lock window against FB skew
*------------------------------------------------------------------
* lock_window.sp  --  lock window against FB skew
*------------------------------------------------------------------

.param period = 50n
.param edge   = 150p
.param start  = 25n

*------------------------------------------------------------------
* Supply and enable
*------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Ven     en_src  0  pulse(0 {vdd} 1n {edge} {edge} 1 2)
xen     en_src  0 0 vdd vdd  en  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------
* One detector and window per skew (positive: FB late)
*------------------------------------------------------------------
.subckt skew_case in_window en vdd skew=0
Vref    ref_src  0  pulse(0 {vdd} {start}      {edge} {edge} {period/2-edge} {period})
Vfb     fb_src   0  pulse(0 {vdd} {start+skew} {edge} {edge} {period/2-edge} {period})
xref    ref_src  0 0 vdd vdd  ref  sky130_fd_sc_hd__buf_2
xfb     fb_src   0 0 vdd vdd  fb   sky130_fd_sc_hd__buf_2
xpfd    ref fb en up upb dn dnb vdd 0  pfd
xwin    up dn en in_window vdd 0       lock_window
Cup     up         0  5f
Cupb    upb        0  5f
Cdn     dn         0  5f
Cdnb    dnb        0  5f
Cwin    in_window  0  5f
.ends

xp0p6   win_p0p6   en vdd  skew_case skew=0.6n
xm0p6   win_m0p6   en vdd  skew_case skew=-0.6n
xp2     win_p2     en vdd  skew_case skew=2n
xm2     win_m2     en vdd  skew_case skew=-2n
xp20    win_p20    en vdd  skew_case skew=20n
xm20    win_m20    en vdd  skew_case skew=-20n

.save v(vdd) v(win_p0p6) v(win_m0p6) v(win_p2) v(win_m2) v(win_p20) v(win_m20)
+ v(xp20.xwin.pulse) v(xp20.xwin.late_b)
.tran 50p 175n

.control
run
let half = v(vdd)[0] / 2

* Read each window just before the fourth REF edge
let t_read = 174e-9
let level_p0p6 = -1
meas tran level_p0p6 find v(win_p0p6) at=$&t_read
let level_m0p6 = -1
meas tran level_m0p6 find v(win_m0p6) at=$&t_read
let level_p2 = -1
meas tran level_p2 find v(win_p2) at=$&t_read
let level_m2 = -1
meas tran level_m2 find v(win_m2) at=$&t_read
let level_p20 = -1
meas tran level_p20 find v(win_p20) at=$&t_read
let level_m20 = -1
meas tran level_m20 find v(win_m20) at=$&t_read

* a low output can read a few nV below 0 V, so only the -1 of a failed measure counts as missing
if (level_p0p6 < -0.5) | (level_m0p6 < -0.5) | (level_p2 < -0.5) | (level_m2 < -0.5) | (level_p20 < -0.5) | (level_m20 < -0.5)
  echo "error: an IN_WINDOW level is missing"
else
  let in_window_p0p6 = level_p0p6 gt half
  let in_window_m0p6 = level_m0p6 gt half
  let in_window_p2 = level_p2 gt half
  let in_window_m2 = level_m2 gt half
  let in_window_p20 = level_p20 gt half
  let in_window_m20 = level_m20 gt half
  echo "in_window_p0p6 = $&in_window_p0p6"
  echo "in_window_m0p6 = $&in_window_m0p6"
  echo "in_window_p2 = $&in_window_p2"
  echo "in_window_m2 = $&in_window_m2"
  echo "in_window_p20 = $&in_window_p20"
  echo "in_window_m20 = $&in_window_m20"
end

* Window delay, from the long pulse of the 20 ns case
let pulse_rise = -1
let late_fall  = -1
meas tran pulse_rise when v(xp20.xwin.pulse)=$&half rise=2
meas tran late_fall  when v(xp20.xwin.late_b)=$&half fall=2
if (pulse_rise > 0) & (late_fall > 0)
  let window_ns = (late_fall - pulse_rise) * 1e9
  echo "window_ns = $&window_ns"
end
.endc

.end
