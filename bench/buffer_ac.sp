burlock dummy buffer loop gain
* ------------------------------------------------------------------
* buffer_ac.sp  --  cp_buffer loop gain with the pump core as load
* ------------------------------------------------------------------
.include ../spice/pump.spice

.param vin = 0.9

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
* Lock state: both currents flow through VDUMMY
* ------------------------------------------------------------------
vup     UP_SRC   0      0
vupb    UPB_SRC  0      {vdd}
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

* The inverting input is tied to VDUMMY inside cp_buffer, so the loop
* cannot be opened there. The follower is driven at VCTRL instead and
* the loop gain is recovered as T = H / (1 - H), with H = VDUMMY / VCTRL.
vctrl   VCTRL    0      dc {vin} ac 1

.control
op
let offset_mv = (v(xpump.vdummy) - v(vctrl)) * 1e3
print offset_mv

ac dec 40 10 10g
let h     = v(xpump.vdummy) / v(vctrl)
let loop  = h / (1 - h)
let gain  = db(loop)
let phase = 180 * cph(loop) / pi

let dc_gain_db = gain[0]
let ugf_hz = 0
meas ac ugf_hz when gain=0 fall=1
let ugf_mhz = ugf_hz / 1e6

* a loop that never crosses 0 dB gets no margin
let phase_margin_deg = 0
let phase_deg = 0
if ugf_hz > 0
  meas ac phase_deg find phase at=ugf_hz
  let phase_margin_deg = 180 + phase_deg
end

print phase_margin_deg ugf_mhz dc_gain_db
.endc
.end
