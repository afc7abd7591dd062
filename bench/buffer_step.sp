burlock dummy buffer through pump pulses
* ------------------------------------------------------------------
* buffer_step.sp  --  VDUMMY against VCTRL through a pulse
* ------------------------------------------------------------------
.include ../spice/pump.spice

.param skew  = 1n
.param level = 0.9

* ------------------------------------------------------------------
* Supply and edges
* ------------------------------------------------------------------
vdd     VDD 0 {vdd}
vref    REFSRC 0 pulse(0 {vdd} 5n 150p 150p 24.85n 50n)
vfb     FBSRC 0 pulse(0 {vdd} {5n + skew} 150p 150p 24.85n 50n)
xrefbuf REFSRC 0 0 VDD VDD REF sky130_fd_sc_hd__buf_2
xfbbuf  FBSRC 0 0 VDD VDD FB sky130_fd_sc_hd__buf_2

* The detector leaves reset before the first REF edge, so FB that lags
* by 1 ns is never taken as leading by 49 ns.
venpfd  ENSRC 0 pwl(0 0 2n 0 2.2n {vdd})
xenbuf  ENSRC 0 0 VDD VDD PFD_EN sky130_fd_sc_hd__buf_2

* outside PMOS reference, 10 uA
iref    PREF 0 10u
xpdiode PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpout   IBIAS PREF VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------
xbias   IBIAS VDD VDD ICP IBUF VDD 0 bias
xpfd    REF FB PFD_EN UP UPB DN DNB VDD 0 pfd
xwin    UP DN PFD_EN IN_WINDOW VDD 0 lock_window
xpump   UP UPB DN DNB VCTRL VDD ICP IBUF VDD 0 pump
xlf     VCTRL VTUNE VDD VDD 0 loop_filter
cwin    IN_WINDOW 0 5f

.ic v(vctrl)={level} v(xlf.zero)={level} v(vtune)={level}
.save v(vctrl) v(xpump.vdummy) v(up) v(dn)
.tran 5p 105n 0 10p

* Second cycle of each case: FB late (UP alone), FB early (DN alone), in step
.control
set worst_diff = 0
set worst_settle = 0
foreach level 0.5 0.9 1.2
  foreach skew 1n -1n 1p
    alterparam level = $level
    alterparam skew = $skew
    reset
    run
    let diff = v(xpump.vdummy) - v(vctrl)
    meas tran diff_end find diff at=104n
    let moved = abs(diff - diff_end)
    meas tran excursion max moved from=54n to=104n
    let excursion_mv = excursion * 1e3
    let settle_ns = 0
    if excursion gt 1m
      meas tran settled when moved=1m fall=last from=54n to=104n
      let settle_ns = (settled - 55n) * 1e9
    end
    echo level $level skew $skew excursion_mv $&excursion_mv settle_ns $&settle_ns
    if excursion_mv gt $worst_diff
      set worst_diff = $&excursion_mv
    end
    if settle_ns gt $worst_settle
      set worst_settle = $&settle_ns
    end
  end
end
echo "track_mv = $worst_diff"
echo "settle_ns = $worst_settle"
.endc
.end
