vco: start-up, tuning range, 2.4 GHz control voltage and drift
* ------------------------------------------------------------------
* vco.sp  --  VCO and buffer testbench
* ------------------------------------------------------------------
.include ../spice/prescaler.spice

.param vtune = 0

* ------------------------------------------------------------------
* Supplies, one per block for the power split
* ------------------------------------------------------------------
vvco    vdd_vco   0  {vdd}
vbuf    vdd_buf   0  {vdd}
vpre    vdd_pre   0  {vdd}
vaux    vdd_aux   0  {vdd}

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* enable from a kit buffer, as the controller drives it
ven     en_src    0  pulse(0 {vdd} 1n 150p 150p 1 2)
xenbuf  en_src 0 0 vdd_aux vdd_aux en  sky130_fd_sc_hd__buf_2

* control voltage through the loop filter's output branch (R3, C3)
vtn     vtune_src 0  {vtune}
rtune   vtune_src vtune  6k
ctune   vtune     0      1.5p

* bias block stand-in: 20 uA sink with its output resistance and capacitance
iivco   ivco      0  20u
rivco   ivco      0  1meg
civco   ivco      0  50f

* ------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------
xvco    vtune en ivco ring vdd_vco 0        vco
xbuf    ring en out divclk vdd_buf 0        vco_buffer
* PA-like load, 10 um x 10 um MIM (about 200 fF)
xcout   out 0  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xpre    divclk vdd_pre pout vdd_pre 0       prescaler

.save v(en) v(divclk) i(vvco) i(vbuf) i(vpre)

.control
let vsup = @vvco[dc]

* ------------------------------------------------------------------
* Start-up and keep-alive frequency at VTUNE = 0
* ------------------------------------------------------------------
alterparam vtune = 0
reset
tran 5p 40n
let ten = -1
let tfall5 = -1
let trise5 = -1
meas tran ten    when v(en)=0.5*vsup rise=1
meas tran trise5 when v(divclk)=0.9*vsup rise=5
* the fifth full-swing cycle ends where DIVCLK next falls below 10 %
meas tran tfall5 when v(divclk)=0.1*vsup fall=1 td=$&trise5
let startup_ns = -1
if (ten > 0) & (trise5 > ten) & (tfall5 > trise5)
  let startup_ns = (tfall5 - ten) * 1e9
end
let ta = -1
let tb = -1
let tc = -1
meas tran ta when v(divclk)=0.5*vsup rise=1 td=25n
meas tran tb when v(divclk)=0.5*vsup rise=2 td=25n
let nr = 1
if (ta > 0) & (tb > ta)
  let nr = floor(14n / (tb - ta))
end
meas tran tc when v(divclk)=0.5*vsup rise=$&nr td=25n
let fmin_ghz = -1
if (nr > 2) & (tc > ta)
  let fmin_ghz = (nr - 1) / (tc - ta) / 1e9
end
print startup_ns
print fmin_ghz

* ------------------------------------------------------------------
* Tuning sweep, frequency over the last 10 ns of each run
* ------------------------------------------------------------------
set flo = "$&fmin_ghz"
set vtop = "$&vsup"
set vlo = 0
set fhi = -1
set vhi = -1
foreach v 0.3 0.5 0.7 0.9 1.1 1.3 $vtop
  alterparam vtune = $v
  reset
  tran 5p 24n
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(divclk)=0.5*vsup rise=1 td=14n
  meas tran tb when v(divclk)=0.5*vsup rise=3 td=14n
  let nr = 1
  if (ta > 0) & (tb > ta)
    let nr = floor(9n / ((tb - ta) / 2))
  end
  meas tran tc when v(divclk)=0.5*vsup rise=$&nr td=14n
  let fghz = -1
  if (nr > 2) & (tc > ta)
    let fghz = (nr - 1) / (tc - ta) / 1e9
  end
  echo "vtune $v V: $&fghz GHz"
  let fh = $fhi
  if (fh < 0) & (fghz > 0) & (fghz < 2.4)
    set flo = "$&fghz"
    set vlo = $v
  end
  if (fh < 0) & (fghz >= 2.4)
    set fhi = "$&fghz"
    set vhi = $v
  end
end
let fmax_ghz = fghz
print fmax_ghz

* ------------------------------------------------------------------
* 2.4 GHz point by regula falsi, with the power of each block
* ------------------------------------------------------------------
let vtune_2g4_v = -1
let fh = $fhi
let fl = $flo
if (fh > 0) & (fl > 0)
  let vx = $vlo + ($vhi - $vlo) * (2.4 - fl) / (fh - fl)
  set vx = "$&vx"
  let vtune_2g4_v = vx
end
if vtune_2g4_v > 0
  set side = 0
  foreach pass 1 2 3
    alterparam vtune = $vx
    reset
    tran 5p 24n
    let ta = -1
    let tc = -1
    meas tran ta when v(divclk)=0.5*vsup rise=1 td=14n
    meas tran tc when v(divclk)=0.5*vsup rise=21 td=14n
    meas tran ivco avg i(vvco) from=14n to=24n
    meas tran ibuf avg i(vbuf) from=14n to=24n
    meas tran ipre avg i(vpre) from=14n to=24n
    let f_check_ghz = -1
    if (ta > 0) & (tc > ta)
      let f_check_ghz = 20 / (tc - ta) / 1e9
    end
    echo "vtune $vx V: $&f_check_ghz GHz"
    let vtune_2g4_v = $vx
    let fh = $fhi
    let fl = $flo
    * Illinois step: an end kept twice has its offset from 2.4 GHz halved
    if f_check_ghz > 2.4
      set vhi = $vx
      set fhi = "$&f_check_ghz"
      let fh = f_check_ghz
      if $side > 0
        let fl = 2.4 - (2.4 - fl) / 2
        set flo = "$&fl"
      end
      set side = 1
    else
      set vlo = $vx
      set flo = "$&f_check_ghz"
      let fl = f_check_ghz
      if $side < 0
        let fh = 2.4 + (fh - 2.4) / 2
        set fhi = "$&fh"
      end
      set side = -1
    end
    let vx = $vlo + ($vhi - $vlo) * (2.4 - fl) / (fh - fl)
    set vx = "$&vx"
  end
  let vco_power_mw = -ivco * vsup * 1e3
  let buffer_power_mw = -ibuf * vsup * 1e3
  let prescaler_power_mw = -ipre * vsup * 1e3
  let vtune_2g4_v = $vx
  print f_check_ghz
  print vco_power_mw
  print buffer_power_mw
  print prescaler_power_mw
end
print vtune_2g4_v

* ------------------------------------------------------------------
* Drift at the 2.4 GHz point after enable
* ------------------------------------------------------------------
* One reference cycle (50 ns) after EN against 110 to 150 ns, each over
* an even number of DIVCLK periods
let drift_ppm = -1
if vtune_2g4_v > 0
  alterparam vtune = $vx
  reset
  tran 5p 155n
  let ton = -1
  let ea = -1
  let eb = -1
  let sa = -1
  let sb = -1
  meas tran ton when v(en)=0.5*vsup rise=1
  let tearly = ton + 50n
  meas tran ea when v(divclk)=0.5*vsup rise=1 td=$&tearly
  meas tran eb when v(divclk)=0.5*vsup rise=25 td=$&tearly
  meas tran sa when v(divclk)=0.5*vsup rise=1 td=110n
  meas tran sb when v(divclk)=0.5*vsup rise=97 td=110n
  if (ton > 0) & (ea > tearly) & (eb > ea) & (sa > 110n) & (sb > sa)
    let drift_ppm = abs(1e6 * (24 / (eb - ea)) / (96 / (sb - sa)) - 1e6)
  end
end
print drift_ppm
.endc

.end
