PFD reset pulse and path skew
*------------------------------------------------------------------
* pfd.sp  --  PFD reset pulse and up/dn path skew
*------------------------------------------------------------------

.param period = 50n
.param edge   = 150p

*------------------------------------------------------------------
* Supply and stimulus
*------------------------------------------------------------------
Vdd     vdd      0  {vdd}
Vref    ref_src  0  pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Vfb     fb_src   0  pulse(0 {vdd} 10n {edge} {edge} {period/2-edge} {period})
Ven     en_src   0  pwl(0 0 2n 0 {2n+edge} {vdd})

xref    ref_src  0 0 vdd vdd  ref  sky130_fd_sc_hd__buf_2
xfb     fb_src   0 0 vdd vdd  fb   sky130_fd_sc_hd__buf_2
xen     en_src   0 0 vdd vdd  en   sky130_fd_sc_hd__buf_1

*------------------------------------------------------------------
* Detector, loaded by pump switch gates and the lock window
*------------------------------------------------------------------
xdut    ref fb en up upb dn dnb vdd 0  pfd
xwin    up dn en in_window vdd 0       lock_window

Cup     up         0  5f
Cupb    upb        0  5f
Cdn     dn         0  5f
Cdnb    dnb        0  5f
Cwin    in_window  0  5f

.save v(vdd) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.tran 10p 125n

.control
run
let half = v(vdd)[0] / 2

* Third compare, REF and FB on the same edge
let ref_rise = -1
let fb_rise  = -1
let up_rise  = -1
let dn_rise  = -1
let up_fall  = -1
let dn_fall  = -1
let upb_fall = -1
let upb_rise = -1
let dnb_fall = -1
let dnb_rise = -1
meas tran ref_rise when v(ref)=$&half rise=3
meas tran fb_rise  when v(fb)=$&half  rise=3
meas tran up_rise  when v(up)=$&half  rise=3
meas tran dn_rise  when v(dn)=$&half  rise=3
meas tran up_fall  when v(up)=$&half  fall=3
meas tran dn_fall  when v(dn)=$&half  fall=3
meas tran upb_fall when v(upb)=$&half fall=3
meas tran upb_rise when v(upb)=$&half rise=3
meas tran dnb_fall when v(dnb)=$&half fall=3
meas tran dnb_rise when v(dnb)=$&half rise=3

if (ref_rise < 0) | (fb_rise < 0) | (up_rise < 0) | (dn_rise < 0) | (up_fall < 0) | (dn_fall < 0) | (upb_fall < 0) | (upb_rise < 0) | (dnb_fall < 0) | (dnb_rise < 0)
  echo "error: an output edge is missing"
else
  let overlap_start = up_rise
  if dn_rise > up_rise
    let overlap_start = dn_rise
  end
  let overlap_end = up_fall
  if dn_fall < up_fall
    let overlap_end = dn_fall
  end
  let reset_ps     = (overlap_end - overlap_start) * 1e12
  let path_skew_ps = abs((up_rise - ref_rise) - (dn_rise - fb_rise)) * 1e12
  let complement_ps = abs(upb_fall - up_rise)
  let complement_ps = max(complement_ps, abs(upb_rise - up_fall))
  let complement_ps = max(complement_ps, abs(dnb_fall - dn_rise))
  let complement_ps = max(complement_ps, abs(dnb_rise - dn_fall)) * 1e12
  let up_delay_ps  = (up_rise - ref_rise) * 1e12
  echo "reset_ps = $&reset_ps"
  echo "path_skew_ps = $&path_skew_ps"
  echo "complement_ps = $&complement_ps"
  echo "up_delay_ps = $&up_delay_ps"
end
.endc

.end
