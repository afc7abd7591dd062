burlock dummy buffer loop gain
* ------------------------------------------------------------------
* buffer_ac.sp  --  cp_buffer loop gain over level and pump state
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
* Switch inputs, set per pump state below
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
vctrl   VCTRL    0      dc 0.9 ac 1

.control
let supply = @vdd[dc]
set supply = $&supply
set worst_pm = 180
set worst_offset = 0

* state 1 lock, both currents through VDUMMY
* state 2 UP, the sink alone through VDUMMY
* state 3 DN, the source alone through VDUMMY
foreach state 1 2 3
  if $state eq 1
    alter vup  dc=0
    alter vupb dc=$supply
    alter vdn  dc=0
    alter vdnb dc=$supply
  end
  if $state eq 2
    alter vup  dc=$supply
    alter vupb dc=0
    alter vdn  dc=0
    alter vdnb dc=$supply
  end
  if $state eq 3
    alter vup  dc=0
    alter vupb dc=$supply
    alter vdn  dc=$supply
    alter vdnb dc=0
  end

  foreach level 0.5 0.9 1.2
    alter vctrl dc=$level
    op
    let offset_mv = (v(xpump.vdummy) - v(vctrl)) * 1e3
    set point_offset = $&offset_mv
    if abs(offset_mv) gt abs($worst_offset)
      set worst_offset = $&offset_mv
    end

    ac dec 40 10 10g
    let h     = v(xpump.vdummy) / v(vctrl)
    let loop  = h / (1 - h)
    let gain  = db(loop)
    let phase = 180 * cph(loop) / pi
    set wr_vecnames
    set wr_singlescale
    set table = "loop_gain{$state}_{$level}.txt"
    wrdata $table gain phase

    * a loop that never crosses 0 dB gets no margin
    let margin = 0
    let ugf_hz = 0
    meas ac ugf_hz when gain=0 fall=1
    if ugf_hz > 0
      meas ac phase_deg find phase at=ugf_hz
      let margin = 180 + phase_deg
    end
    let ugf_mhz = ugf_hz / 1e6
    echo state $state level $level margin_deg $&margin ugf_mhz $&ugf_mhz offset_mv $point_offset
    if margin lt $worst_pm
      set worst_pm = $&margin
      set worst_state = $state
      set worst_level = $level
    end
  end
end

echo worst margin at state $worst_state level $worst_level
echo "phase_margin_deg = $worst_pm"
echo "offset_mv = $worst_offset"
.endc
.end
