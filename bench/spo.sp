burlock static phase offset
* ------------------------------------------------------------------
* spo.sp  --  input skew for zero net pump charge per cycle
* ------------------------------------------------------------------
.include ../spice/pump.spice

.param skew  = -30p
.param level = 0.5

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

* detector, pump and filter
xbias   IBIAS VDD VDD ICP IBUF VDD 0 bias
xpfd    REF FB VDD UP UPB DN DNB VDD 0 pfd
xwin    UP DN VDD IN_WINDOW VDD 0 lock_window
xpump   UP UPB DN DNB PUMP_OUT VDD ICP IBUF VDD 0 pump
vcharge PUMP_OUT VCTRL 0
xlf     VCTRL VTUNE VDD VDD 0 loop_filter
cwin    IN_WINDOW 0 5f

.ic v(vctrl)={level} v(xlf.zero)={level} v(vtune)={level}
.save i(vcharge) v(xpump.xcore.source_out) v(xpump.xcore.sink_out)
.tran 5p 105n 0 20p

* Charge of the second cycle, and the swing of the steering common nodes
* through its pulse, at two skews and two control voltages
.control
alterparam level = 0.5
alterparam skew = -30p
reset
run
meas tran q_low_early integ i(vcharge) from=53n to=103n
print q_low_early
meas tran source_before_low_early find v(xpump.xcore.source_out) at=55n
meas tran source_high_low_early   max  v(xpump.xcore.source_out) from=55n to=57n
meas tran source_low_low_early    min  v(xpump.xcore.source_out) from=55n to=57n
meas tran sink_before_low_early   find v(xpump.xcore.sink_out) at=55n
meas tran sink_high_low_early     max  v(xpump.xcore.sink_out) from=55n to=57n
meas tran sink_low_low_early      min  v(xpump.xcore.sink_out) from=55n to=57n
print source_before_low_early source_high_low_early source_low_low_early
print sink_before_low_early sink_high_low_early sink_low_low_early

alterparam level = 0.5
alterparam skew = 30p
reset
run
meas tran q_low_late integ i(vcharge) from=53n to=103n
print q_low_late
meas tran source_before_low_late find v(xpump.xcore.source_out) at=55n
meas tran source_high_low_late   max  v(xpump.xcore.source_out) from=55n to=57n
meas tran source_low_low_late    min  v(xpump.xcore.source_out) from=55n to=57n
meas tran sink_before_low_late   find v(xpump.xcore.sink_out) at=55n
meas tran sink_high_low_late     max  v(xpump.xcore.sink_out) from=55n to=57n
meas tran sink_low_low_late      min  v(xpump.xcore.sink_out) from=55n to=57n
print source_before_low_late source_high_low_late source_low_low_late
print sink_before_low_late sink_high_low_late sink_low_low_late

alterparam level = 1.2
alterparam skew = -30p
reset
run
meas tran q_high_early integ i(vcharge) from=53n to=103n
print q_high_early
meas tran source_before_high_early find v(xpump.xcore.source_out) at=55n
meas tran source_high_high_early   max  v(xpump.xcore.source_out) from=55n to=57n
meas tran source_low_high_early    min  v(xpump.xcore.source_out) from=55n to=57n
meas tran sink_before_high_early   find v(xpump.xcore.sink_out) at=55n
meas tran sink_high_high_early     max  v(xpump.xcore.sink_out) from=55n to=57n
meas tran sink_low_high_early      min  v(xpump.xcore.sink_out) from=55n to=57n
print source_before_high_early source_high_high_early source_low_high_early
print sink_before_high_early sink_high_high_early sink_low_high_early

alterparam level = 1.2
alterparam skew = 30p
reset
run
meas tran q_high_late integ i(vcharge) from=53n to=103n
print q_high_late
meas tran source_before_high_late find v(xpump.xcore.source_out) at=55n
meas tran source_high_high_late   max  v(xpump.xcore.source_out) from=55n to=57n
meas tran source_low_high_late    min  v(xpump.xcore.source_out) from=55n to=57n
meas tran sink_before_high_late   find v(xpump.xcore.sink_out) at=55n
meas tran sink_high_high_late     max  v(xpump.xcore.sink_out) from=55n to=57n
meas tran sink_low_high_late      min  v(xpump.xcore.sink_out) from=55n to=57n
print source_before_high_late source_high_high_late source_low_high_late
print sink_before_high_late sink_high_high_late sink_low_high_late
.endc
.end
