burlock static phase offset split into its parts
* ------------------------------------------------------------------
* spo_split.sp  --  timing, pump charge and the rest of the offset
* ------------------------------------------------------------------
* The devices stand in the order of spo.sp, so a sample draws the same
* mismatch as there. Edge and gate times are taken at half supply in
* the settled second cycle with no input skew. Each path's current is
* read where it is steered alone, FB 2 ns late or early, with VCTRL held.
.include ../spice/pump.spice

.param skew  = -30p
.param level = 0.5
.param hold  = 1f

* supply and edges
vdd     VDD 0 {vdd}
vref    REFSRC 0 pulse(0 {vdd} 5n 150p 150p 24.85n 50n)
vfb     FBSRC 0 pulse(0 {vdd} {5n + skew} 150p 150p 24.85n 50n)
xrefbuf REFSRC 0 0 VDD VDD REF sky130_fd_sc_hd__buf_2
xfbbuf  FBSRC 0 0 VDD VDD FB sky130_fd_sc_hd__buf_2

* outside PMOS reference, 10 uA
iref    PREF 0 10u
xpdiode PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpout   IBIAS PREF VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* The detector is held in reset through the operating point and leaves it
* before the first REF edge, so every sample starts without a one-sided pulse.
venpfd  ENSRC 0 pwl(0 0 2n 0 2.2n {vdd})
xenbuf  ENSRC 0 0 VDD VDD PFD_EN sky130_fd_sc_hd__buf_2

* detector, pump and filter
xbias   IBIAS VDD VDD ICP IBUF VDD 0 bias
xpfd    REF FB PFD_EN UP UPB DN DNB VDD 0 pfd
xwin    UP DN PFD_EN IN_WINDOW VDD 0 lock_window
xpump   UP UPB DN DNB PUMP_OUT VDD ICP IBUF VDD 0 pump
vcharge PUMP_OUT VCTRL 0
xlf     VCTRL VTUNE VDD VDD 0 loop_filter
cwin    IN_WINDOW 0 5f

* time steps
* A breakpoint every 10 ps from 0.2 ns before to 3 ns after the measured
* REF edge holds the step fine while the pump charge flows. A 20 ps
* maximum step everywhere moved the offset by several ps, and the rest of
* the cycle is slow enough for 100 ps.
vtick   TICK 0 pwl(0 0 54.80n 0 54.81n 0 54.82n 0 54.83n 0 54.84n 0 54.85n 0 54.86n 0 54.87n 0
+ 54.88n 0 54.89n 0 54.90n 0 54.91n 0 54.92n 0 54.93n 0 54.94n 0 54.95n 0
+ 54.96n 0 54.97n 0 54.98n 0 54.99n 0 55.00n 0 55.01n 0 55.02n 0 55.03n 0
+ 55.04n 0 55.05n 0 55.06n 0 55.07n 0 55.08n 0 55.09n 0 55.10n 0 55.11n 0
+ 55.12n 0 55.13n 0 55.14n 0 55.15n 0 55.16n 0 55.17n 0 55.18n 0 55.19n 0
+ 55.20n 0 55.21n 0 55.22n 0 55.23n 0 55.24n 0 55.25n 0 55.26n 0 55.27n 0
+ 55.28n 0 55.29n 0 55.30n 0 55.31n 0 55.32n 0 55.33n 0 55.34n 0 55.35n 0
+ 55.36n 0 55.37n 0 55.38n 0 55.39n 0 55.40n 0 55.41n 0 55.42n 0 55.43n 0
+ 55.44n 0 55.45n 0 55.46n 0 55.47n 0 55.48n 0 55.49n 0 55.50n 0 55.51n 0
+ 55.52n 0 55.53n 0 55.54n 0 55.55n 0 55.56n 0 55.57n 0 55.58n 0 55.59n 0
+ 55.60n 0 55.61n 0 55.62n 0 55.63n 0 55.64n 0 55.65n 0 55.66n 0 55.67n 0
+ 55.68n 0 55.69n 0 55.70n 0 55.71n 0 55.72n 0 55.73n 0 55.74n 0 55.75n 0
+ 55.76n 0 55.77n 0 55.78n 0 55.79n 0 55.80n 0 55.81n 0 55.82n 0 55.83n 0
+ 55.84n 0 55.85n 0 55.86n 0 55.87n 0 55.88n 0 55.89n 0 55.90n 0 55.91n 0
+ 55.92n 0 55.93n 0 55.94n 0 55.95n 0 55.96n 0 55.97n 0 55.98n 0 55.99n 0
+ 56.00n 0 56.01n 0 56.02n 0 56.03n 0 56.04n 0 56.05n 0 56.06n 0 56.07n 0
+ 56.08n 0 56.09n 0 56.10n 0 56.11n 0 56.12n 0 56.13n 0 56.14n 0 56.15n 0
+ 56.16n 0 56.17n 0 56.18n 0 56.19n 0 56.20n 0 56.21n 0 56.22n 0 56.23n 0
+ 56.24n 0 56.25n 0 56.26n 0 56.27n 0 56.28n 0 56.29n 0 56.30n 0 56.31n 0
+ 56.32n 0 56.33n 0 56.34n 0 56.35n 0 56.36n 0 56.37n 0 56.38n 0 56.39n 0
+ 56.40n 0 56.41n 0 56.42n 0 56.43n 0 56.44n 0 56.45n 0 56.46n 0 56.47n 0
+ 56.48n 0 56.49n 0 56.50n 0 56.51n 0 56.52n 0 56.53n 0 56.54n 0 56.55n 0
+ 56.56n 0 56.57n 0 56.58n 0 56.59n 0 56.60n 0 56.61n 0 56.62n 0 56.63n 0
+ 56.64n 0 56.65n 0 56.66n 0 56.67n 0 56.68n 0 56.69n 0 56.70n 0 56.71n 0
+ 56.72n 0 56.73n 0 56.74n 0 56.75n 0 56.76n 0 56.77n 0 56.78n 0 56.79n 0
+ 56.80n 0 56.81n 0 56.82n 0 56.83n 0 56.84n 0 56.85n 0 56.86n 0 56.87n 0
+ 56.88n 0 56.89n 0 56.90n 0 56.91n 0 56.92n 0 56.93n 0 56.94n 0 56.95n 0
+ 56.96n 0 56.97n 0 56.98n 0 56.99n 0 57.00n 0 57.01n 0 57.02n 0 57.03n 0
+ 57.04n 0 57.05n 0 57.06n 0 57.07n 0 57.08n 0 57.09n 0 57.10n 0 57.11n 0
+ 57.12n 0 57.13n 0 57.14n 0 57.15n 0 57.16n 0 57.17n 0 57.18n 0 57.19n 0
+ 57.20n 0 57.21n 0 57.22n 0 57.23n 0 57.24n 0 57.25n 0 57.26n 0 57.27n 0
+ 57.28n 0 57.29n 0 57.30n 0 57.31n 0 57.32n 0 57.33n 0 57.34n 0 57.35n 0
+ 57.36n 0 57.37n 0 57.38n 0 57.39n 0 57.40n 0 57.41n 0 57.42n 0 57.43n 0
+ 57.44n 0 57.45n 0 57.46n 0 57.47n 0 57.48n 0 57.49n 0 57.50n 0 57.51n 0
+ 57.52n 0 57.53n 0 57.54n 0 57.55n 0 57.56n 0 57.57n 0 57.58n 0 57.59n 0
+ 57.60n 0 57.61n 0 57.62n 0 57.63n 0 57.64n 0 57.65n 0 57.66n 0 57.67n 0
+ 57.68n 0 57.69n 0 57.70n 0 57.71n 0 57.72n 0 57.73n 0 57.74n 0 57.75n 0
+ 57.76n 0 57.77n 0 57.78n 0 57.79n 0 57.80n 0 57.81n 0 57.82n 0 57.83n 0
+ 57.84n 0 57.85n 0 57.86n 0 57.87n 0 57.88n 0 57.89n 0 57.90n 0 57.91n 0
+ 57.92n 0 57.93n 0 57.94n 0 57.95n 0 57.96n 0 57.97n 0 57.98n 0 57.99n 0
+ 58.00n 0)
rtick   TICK 0 1k

ehalf   HALF 0 VDD 0 0.5

* A large bench capacitor holds VCTRL at its level while a path is
* steered alone for 2 ns, so its current is read at that level.
chold   VCTRL 0 {hold}

.ic v(vctrl)={level} v(xlf.zero)={level} v(vtune)={level}
.save v(half) i(vcharge) v(vctrl) v(xpump.vdummy) v(ref) v(fb) v(xpump.xcore.upb_gate) v(xpump.xcore.dn_gate) v(up) v(dnb)
.tran 5p 105n 0 100p

* Charge of the second cycle, the first one settled, with the moves of VCTRL
* and of VDUMMY against it across that cycle and the swing of the steering
* common nodes through its pulse, at two skews and two control voltages

.control
alterparam level = 0.5
alterparam skew = -2n
alterparam hold = 10n
reset
run
meas tran dn_alone avg i(vcharge) from=54n to=54.8n
set dn_alone = $&dn_alone
alterparam level = 0.5
alterparam skew = -30p
alterparam hold = 1f
reset
run
meas tran q_m30 integ i(vcharge) from=53n to=103n
set q_m30 = $&q_m30
alterparam level = 0.5
alterparam skew = 30p
reset
run
meas tran q_p30 integ i(vcharge) from=53n to=103n
set q_p30 = $&q_p30
alterparam level = 0.5
alterparam skew = 2n
alterparam hold = 10n
reset
run
meas tran up_alone avg i(vcharge) from=56.2n to=57n
set up_alone = $&up_alone
alterparam level = 0.5
alterparam skew = 0
alterparam hold = 1f
reset
run
meas tran ref_edge when v(ref)=v(half) rise=1 td=54n
meas tran fb_edge  when v(fb)=v(half) rise=1 td=54n
meas tran up_on    when v(xpump.xcore.upb_gate)=v(half) fall=1 td=54n
meas tran up_off   when v(xpump.xcore.upb_gate)=v(half) rise=1 td=54n
meas tran dn_on    when v(xpump.xcore.dn_gate)=v(half) rise=1 td=54n
meas tran dn_off   when v(xpump.xcore.dn_gate)=v(half) fall=1 td=54n
meas tran up_rise  when v(up)=v(half) rise=1 td=54n
meas tran up_fall  when v(up)=v(half) fall=1 td=54n
meas tran dnb_fall when v(dnb)=v(half) fall=1 td=54n
meas tran dnb_rise when v(dnb)=v(half) rise=1 td=54n
let offset = v(xpump.vdummy) - v(vctrl)
meas tran dummy_before find offset at=53n
let slope = ($q_p30 - $q_m30) / 60p
let offset_low_ps = (-30p - $q_m30 / slope) * 1e12
let up_width = up_off - up_on
let dn_width = dn_off - dn_on
let timing_low_ps = (dn_width - up_width) * 1e12
let up_current = ($up_alone)
let dn_current = -($dn_alone)
let mismatch_low_pct = 200 * (up_current - dn_current) / (up_current + dn_current)
let charge_low_ps = -mismatch_low_pct / 100 * (up_width + dn_width) / 2 * 1e12
let dummy_low_mv = dummy_before * 1e3
let rest_low_ps = offset_low_ps - timing_low_ps - charge_low_ps
let detector_low_ps = ((dnb_rise - dnb_fall) - (up_fall - up_rise)) * 1e12
let driver_low_ps = timing_low_ps - detector_low_ps
let up_delay_low_ps = (up_on - ref_edge) * 1e12
let dn_delay_low_ps = (dn_on - fb_edge) * 1e12
let up_width_low_ps = up_width * 1e12
let dn_width_low_ps = dn_width * 1e12
print offset_low_ps timing_low_ps charge_low_ps rest_low_ps dummy_low_mv mismatch_low_pct
print detector_low_ps driver_low_ps up_delay_low_ps dn_delay_low_ps up_width_low_ps dn_width_low_ps

alterparam level = 1.2
alterparam skew = -2n
alterparam hold = 10n
reset
run
meas tran dn_alone avg i(vcharge) from=54n to=54.8n
set dn_alone = $&dn_alone
alterparam level = 1.2
alterparam skew = -30p
alterparam hold = 1f
reset
run
meas tran q_m30 integ i(vcharge) from=53n to=103n
set q_m30 = $&q_m30
alterparam level = 1.2
alterparam skew = 30p
reset
run
meas tran q_p30 integ i(vcharge) from=53n to=103n
set q_p30 = $&q_p30
alterparam level = 1.2
alterparam skew = 2n
alterparam hold = 10n
reset
run
meas tran up_alone avg i(vcharge) from=56.2n to=57n
set up_alone = $&up_alone
alterparam level = 1.2
alterparam skew = 0
alterparam hold = 1f
reset
run
meas tran ref_edge when v(ref)=v(half) rise=1 td=54n
meas tran fb_edge  when v(fb)=v(half) rise=1 td=54n
meas tran up_on    when v(xpump.xcore.upb_gate)=v(half) fall=1 td=54n
meas tran up_off   when v(xpump.xcore.upb_gate)=v(half) rise=1 td=54n
meas tran dn_on    when v(xpump.xcore.dn_gate)=v(half) rise=1 td=54n
meas tran dn_off   when v(xpump.xcore.dn_gate)=v(half) fall=1 td=54n
meas tran up_rise  when v(up)=v(half) rise=1 td=54n
meas tran up_fall  when v(up)=v(half) fall=1 td=54n
meas tran dnb_fall when v(dnb)=v(half) fall=1 td=54n
meas tran dnb_rise when v(dnb)=v(half) rise=1 td=54n
let offset = v(xpump.vdummy) - v(vctrl)
meas tran dummy_before find offset at=53n
let slope = ($q_p30 - $q_m30) / 60p
let offset_high_ps = (-30p - $q_m30 / slope) * 1e12
let up_width = up_off - up_on
let dn_width = dn_off - dn_on
let timing_high_ps = (dn_width - up_width) * 1e12
let up_current = ($up_alone)
let dn_current = -($dn_alone)
let mismatch_high_pct = 200 * (up_current - dn_current) / (up_current + dn_current)
let charge_high_ps = -mismatch_high_pct / 100 * (up_width + dn_width) / 2 * 1e12
let dummy_high_mv = dummy_before * 1e3
let rest_high_ps = offset_high_ps - timing_high_ps - charge_high_ps
let detector_high_ps = ((dnb_rise - dnb_fall) - (up_fall - up_rise)) * 1e12
let driver_high_ps = timing_high_ps - detector_high_ps
let up_delay_high_ps = (up_on - ref_edge) * 1e12
let dn_delay_high_ps = (dn_on - fb_edge) * 1e12
let up_width_high_ps = up_width * 1e12
let dn_width_high_ps = dn_width * 1e12
print offset_high_ps timing_high_ps charge_high_ps rest_high_ps dummy_high_mv mismatch_high_pct
print detector_high_ps driver_high_ps up_delay_high_ps dn_delay_high_ps up_width_high_ps dn_width_high_ps
.endc
.end
