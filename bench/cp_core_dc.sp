burlock pump core up and down current match
* ------------------------------------------------------------------
* cp_core_dc.sp  --  core currents over VCTRL, dummy node held
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------
vdd     VDD      0      {vdd}

* outside PMOS reference stand-in, 10 uA with its output impedance
ibias   VDD      IBIAS  10u
rbias   VDD      IBIAS  1meg
cbias   VDD      IBIAS  100f

ven     EN_SRC   0      {vdd}
ren     EN_SRC   EN     1k

* ------------------------------------------------------------------
* Pump reference, 2 to 5 units of the bias block's mirror
* ------------------------------------------------------------------
xmd1    IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmd2    IBIAS IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmc1    ICP   IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmc2    ICP   IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmc3    ICP   IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmc4    ICP   IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmc5    ICP   IBIAS 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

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
* Core, with the dummy node held at VCTRL
* ------------------------------------------------------------------
xcore   UP UPB DN DNB VCTRL VDUMMY EN ICP VDD 0      cp_core

* the bench holds VDUMMY in place of cp_buffer, so the core is judged alone
edummy  VDUMMY   0      VCTRL  0  1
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

let mismatch = 100 * abs(iup - idn) / ((iup + idn) / 2)
let mismatch_pct = vecmax(mismatch)

* 0.9 V is point 16 of the sweep
let iup_ua = iup[16] * 1e6
let idn_ua = idn[16] * 1e6

print mismatch_pct iup_ua idn_ua
.endc
.end
