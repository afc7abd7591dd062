divider: ratio through the DIVCLK chain at 1.2 times the VCO ceiling
* ------------------------------------------------------------------
* divider.sp  --  DIVCLK chain, prescaler and div15 margin
* ------------------------------------------------------------------
.include ../spice/divider.spice

.param tin    = 10n
.param vcoon  = 1
.param ringlo = 0
.param ringhi = {vdd}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vvco    vdd_vco  0  {vdd}
vdiv    vdd_div  0  {vdd}
vaux    vdd_aux  0  {vdd}

* ------------------------------------------------------------------
* VCO at VTUNE = VDD, loaded as in the macro
* ------------------------------------------------------------------
vvcoen  vcoen_src 0  {vcoon*vdd}
xvcoen  vcoen_src 0 0 vdd_aux vdd_aux vcoen  sky130_fd_sc_hd__buf_2
rtune   vdd_vco  vtune  6k
ctune   vtune    0      1.5p
* bias block stand-in: 20 uA sink with its output resistance and capacitance
iivco   ivco     0  20u
rivco   ivco     0  1meg
civco   ivco     0  50f
xvco    vtune vcoen ivco ring vdd_vco 0           vco
xvbuf   ring vcoen vout vdivclk vdd_vco 0         vco_buffer
xvcout  vout 0  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xvpre   vdivclk vdd_vco vpout vdd_vco 0           prescaler

* ------------------------------------------------------------------
* RING stand-in into the real buffer
* ------------------------------------------------------------------
* The ring's output is near-triangular and swings between the levels of
* the ceiling run, not rail to rail, so the stand-in copies both.
vring   ring_src 0  pulse({ringlo} {ringhi} 0 {0.4*tin} {0.4*tin} {0.1*tin} {tin})
rring   ring_src ring_t 1k
vbufen  bufen_src 0 {vdd}
xbufen  bufen_src 0 0 vdd_aux vdd_aux bufen    sky130_fd_sc_hd__buf_2
xbuf    ring_t bufen out divclk vdd_div 0        vco_buffer
xout    out 0  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* ------------------------------------------------------------------
* Reference and enable from kit buffers
* ------------------------------------------------------------------
* REF rises at 2 ns and every 50 ns, EN_DIV rises just after the first edge
vref    ref_src  0  pulse(0 {vdd} 2n 200p 200p 24.8n 50n)
xrefbuf ref_src 0 0 vdd_aux vdd_aux ref        sky130_fd_sc_hd__buf_2
ven     en_src   0  pulse(0 {vdd} 4n 200p 200p 1 2)
xenbuf  en_src 0 0 vdd_aux vdd_aux en_div      sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Divider, FB loaded by a PFD input
* ------------------------------------------------------------------
xdut    divclk ref en_div start fb vdd_div 0      divider
cfb     fb 0 5f

.save v(vdivclk) v(ring) v(divclk) v(start) v(fb) i(vdiv)

.control
let vsup = @vvco[dc]

* ------------------------------------------------------------------
* VCO ceiling and its swing
* ------------------------------------------------------------------
alterparam vcoon = 1
alterparam tin = 10n
reset
tran 5p 20n
let ta = -1
let tc = -1
meas tran ta when v(vdivclk)=0.5*vsup rise=1 td=10n
meas tran tc when v(vdivclk)=0.5*vsup rise=21 td=10n
meas tran ring_max max v(ring) from=12n to=20n
meas tran ring_min min v(ring) from=12n to=20n
let fmax_ghz = -1
if (ta > 0) & (tc > ta)
  let fmax_ghz = 20 / (tc - ta) / 1e9
end
print fmax_ghz ring_min ring_max
let tnew = 1 / (1.2 * fmax_ghz * 1e9)
set tnew = "$&tnew"
set ringlo = "$&ring_min"
set ringhi = "$&ring_max"

* ------------------------------------------------------------------
* Buffer and divider at 1.2 times the ceiling, VCO off
* ------------------------------------------------------------------
alterparam vcoon = 0
alterparam tin = $tnew
alterparam ringlo = $ringlo
alterparam ringhi = $ringhi
reset
let tstop = 60n + 500 * $tnew
tran 10p $&tstop
let tstart = -1
let tfb1 = -1
let tfb4 = -1
let tin1 = -1
let tin361 = -1
meas tran tstart when v(start)=0.5*vsup rise=1
meas tran tin1   when v(divclk)=0.5*vsup rise=1 td=$&tstart
meas tran tin361 when v(divclk)=0.5*vsup rise=361 td=$&tstart
meas tran tfb1   when v(fb)=0.5*vsup rise=1
meas tran tfb4   when v(fb)=0.5*vsup rise=4
meas tran idiv   avg i(vdiv) from=$&tfb1 to=$&tfb4
meas tran divclk_low  min v(divclk) from=$&tfb1 to=$&tfb4
meas tran divclk_high max v(divclk) from=$&tfb1 to=$&tfb4
let fin_ghz = -1
let div_ratio = -1
if (tin1 > tstart) & (tin361 > tin1) & (tfb1 > tin1) & (tfb4 > tfb1)
  let tperiod = (tin361 - tin1) / 360
  let fin_ghz = 1 / tperiod / 1e9
  let div_ratio = ((tfb4 - tfb1) / 3) / tperiod
  let start_to_fb_ns = (tfb1 - tstart - 120 * tperiod) * 1e9
  let divclk_to_fb_ns = (tfb1 - tin1 - 120 * tperiod) * 1e9
  let divider_power_mw = -idiv * vsup * 1e3
  print start_to_fb_ns
  print divclk_to_fb_ns
  print divider_power_mw
end
print divclk_low divclk_high
print fin_ghz
print div_ratio
.endc

.end
