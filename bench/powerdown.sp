burlock power-down current
* ------------------------------------------------------------------
* powerdown.sp  --  supply and bias current with ENABLE low
* ------------------------------------------------------------------
.include ../spice/prescaler.spice
.include ../spice/divider.spice
.include ../spice/pump.spice
.include ../spice/burlock.spice
.include ctrl_gates.spice

.param share = 0

* supply and reference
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

* macro and its load
xdut    VDD 0 REF ENABLE IBIAS OUT LOCK burlock
xload   OUT 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
clock   LOCK 0 5f

* The filter is left where a frame ended: share x VDD on both of its nodes.
.ic v(xdut.vctrl)={share*vdd} v(xdut.vtune)={share*vdd}

.save i(vdd) i(vibias)
.tran 1n 1.5u 0 1n

.control
foreach level 0 0.3 0.5 0.64 1.0
  alterparam share = $level
  reset
  run
  meas tran supply avg i(vdd) from=0.5u to=1.5u
  meas tran bias avg i(vibias) from=0.5u to=1.5u
  let idd_ua = (bias - supply) * 1e6
  echo "filter held at $level x VDD"
  print idd_ua
end
.endc
.end
