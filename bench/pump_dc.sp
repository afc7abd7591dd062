burlock pump up and down current match
* ------------------------------------------------------------------
* pump_dc.sp  --  up and down pump currents over VCTRL
* ------------------------------------------------------------------
.include ../spice/pump.spice

* ------------------------------------------------------------------
* Supply, bias current and enables
* ------------------------------------------------------------------
vdd     VDD      0      {vdd}

* outside PMOS reference stand-in, 10 uA with its output impedance
ibias   VDD      IBIAS  10u
rbias   VDD      IBIAS  1meg
cbias   VDD      IBIAS  100f

ven     EN_SRC   0      {vdd}
ren     EN_SRC   EN     1k

* ------------------------------------------------------------------
* Switch inputs, UP state first
* ------------------------------------------------------------------
vup     UP_SRC   0      {vdd}
vupb    UPB_SRC  0      0
vdn     DN_SRC   0      0
vdnb    DNB_SRC  0      {vdd}
rup     UP_SRC   UP     1k
rupb    UPB_SRC  UPB    1k
rdn     DN_SRC   DN     1k
rdnb    DNB_SRC  DNB    1k

* ------------------------------------------------------------------
* Bias, pump and VCO bias load
* ------------------------------------------------------------------
xbias   IBIAS EN IVCO ICP IBUF VDD 0                  bias
xpump   UP UPB DN DNB VCTRL EN ICP IBUF VDD 0         pump
xvcoin  IVCO IVCO VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1

vctrl   VCTRL    0      0.9

.control
* current into VCTRL with the source steered to the filter
dc vctrl 0.5 1.2 0.025
let iup = i(vctrl)

* current out of VCTRL with the sink steered to the filter
alter vup  dc=0
alter vupb dc={vdd}
alter vdn  dc={vdd}
alter vdnb dc=0
dc vctrl 0.5 1.2 0.025
let idn = -i(vctrl)
let iup = dc1.iup

* The average is taken as a magnitude, because a swapped switch input makes
* it negative and would otherwise print a negative mismatch.
let mismatch = 100 * abs(iup - idn) / abs((iup + idn) / 2)
let mismatch_pct = vecmax(mismatch)

* 0.9 V is point 16 of the sweep
let iup_ua = iup[16] * 1e6
let idn_ua = idn[16] * 1e6

print mismatch_pct iup_ua idn_ua
.endc
.end
