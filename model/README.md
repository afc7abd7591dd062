<!-- ------------------------------------------------------------------
     README.md  --  real-number model of the burlock loop
     ------------------------------------------------------------------ -->

# burlock loop model

The model is a SystemVerilog real-number model of the whole loop, run by Icarus Verilog. It instances
the controller RTL (rtl/burlock_ctrl.sv) unchanged, and takes every block figure from the files that
the transistor fit writes at one corner, so nothing in it is typed in except the structure of the loop.
`make model-build` compiles it into build/model/burlock_model.vvp, and bench/model.py runs it.

## 1 Blocks

Each block is one module, listed below.

| Module          | Behaviour                                                                                   |
|-----------------|---------------------------------------------------------------------------------------------|
| burlock_pfd     | two flops, both cleared pfd_reset_s after the later output rose; pfd_skew_s delays DN (UP if negative) |
| burlock_window  | in window when the width of (UP or DN) is below window_s, judged as the pulse ends, cleared by PFD_EN |
| burlock_pump    | UP and DN currents interpolated in VCTRL from pump_table.txt, the pulse_table.txt excess from each compared REF edge, on pump_start_s after EN_PUMP |
| burlock_filter  | C1, C2 and C3 with R2 and R3, advanced exactly by exp(A h) at the fixed step h |
| burlock_vco     | phase accumulator, frequency interpolated in VTUNE from vco_table.txt, running vco_start_s after EN_VCO |
| burlock_divider | divide by 120, started by the first REF_G rising edge that finds EN_DIV high, counting from the VCO edge after it |
| burlock_model   | REF, ENABLE, REF_G, PFD_EN, the controller, the step and the trace                          |
| burlock_table   | reading and interpolation of one table                                                      |

burlock_files.sv is a package that reads params.txt and the plusargs. The wake-up follows the macro.
REF_G is REF gated by ENABLE, PFD_EN rises on the REF_G falling edge after the divider has started, and
the first pair compared is the next REF edge and the first full-count fb edge. The count waits for the
first VCO edge after the start, so fb is late by up to one VCO period (0.417 ns) in the first pair, with
the ring's phase. The macro's replica centres that wait, and +replica_s can do the same in the model.
REF otherwise reaches the PFD with no delay, because the divider's latency is zero in the model.

## 2 Time step

The step h is 25 ps. At each step the pump's charge since the last step enters the filter as a constant
current, the filter's state is advanced exactly, and the VCO takes the new VTUNE for the next step and
schedules its edges inside it at their exact times. Charge is summed exactly between events, so the step
only sets where within 25 ps the charge lands. With the hand-written test case (tests/cases/model_params),
halving the step to 12.5 ps or doubling it to 50 ps left the lock time of every start unchanged, and
moved the frequency error at 1.5 us by less than 0.2 ppm of about 400 to 7,900 ppm.

Pump table values are held at the table's ends. The VCO curve is carried on along its end segments,
because a local fit may hold only a few points near the lock level.

## 3 Options

The model runs as
`vvp -n build/model/burlock_model.vvp +params=DIR +trace=FILE +stop_s=S [options]`, with the options
below. Times are in seconds and levels in volts.

| Option          | Default            | Meaning                                                            |
|-----------------|--------------------|--------------------------------------------------------------------|
| +params         | required           | folder of params.txt, vco_table.txt, pump_table.txt, pulse_table.txt |
| +trace          | required           | trace file (FILE.events is written beside it)                       |
| +stop_s         | required           | run length                                                          |
| +start_v        | hold_v             | level of C1, C2 and C3 at the start                                 |
| +ctrl_v, +zero_v, +tune_v | +start_v | preset of VCTRL, the C1 node and VTUNE alone                        |
| +enable_s       | 2e-9               | ENABLE rising edge                                                  |
| +ref_delay_s    | 10e-9              | first REF rising edge                                               |
| +ref_stop_s     | none               | no REF rising edge from this time on                                |
| +replica_s      | 0                  | delay of REF into the PFD and the window (the first pair's skew less the divider's wait) |
| +skew_s         | none               | open loop: fb is REF delayed by the skew, the pump and PFD run from ENABLE, the VCO is off |
| +record_from_s, +record_to_s | none  | window of the fixed-step phase record (FILE.phase)                  |
| +record_step_s  | 1e-9               | step of the phase record                                            |
| +step_s         | 25e-12             | the loop's time step                                                |

A run that cannot read a file or a parameter stops with a fatal error and a non-zero exit status.

## 4 Trace files

The trace has one row at every REF rising edge, with the columns below.

| Column       | Contents                                                          |
|--------------|-------------------------------------------------------------------|
| time_s       | time of the REF edge                                              |
| vctrl_v, zero_v, vtune_v | VCTRL, the C1 node and VTUNE at the edge              |
| frequency_hz | mean VCO frequency over the reference cycle that ends at the edge |
| lock         | LOCK just before the edge                                         |

FILE.events holds a line "time_s signal value" for each change of ENABLE, EN_BIAS, EN_PUMP, EN_VCO,
EN_DIV, the divider's start, PFD_EN, IN_WINDOW, LOCK and fb. FILE.phase holds, at each record step, the
VCO phase less 2.4 GHz times the time (phase_cycles), the pump's total charge into VCTRL (charge_c), and
that charge weighted by the cosine and sine of the reference phase (charge_cos_c, charge_sin_c). The last
two give the pump current's 20 MHz component exactly, because a current sampled at the record step would
fold the pulse's harmonics onto it.

## 5 Figures

bench/model.py prints the figures below at one corner. Runs that start from the hold level and from
either rail last 6 us, and the hold run is extended to 7.2 us so that its phase is recorded over 64
reference cycles from 4 us. A fifth run stops REF at 4 us.

| Figure                  | Definition                                                                 |
|-------------------------|-----------------------------------------------------------------------------|
| lock_time_us            | worst of the three starts: from ENABLE until the VCO period, averaged over each reference cycle, stays within 200 ppm of 1/2.4 GHz to the end of the run |
| lock_rise_START_us      | from ENABLE to LOCK's first rise                                            |
| lock_error_START_ppm    | period error of the reference cycle that ends at LOCK's first rise          |
| lock_margin_START_us    | LOCK's rise less the lock time, negative when LOCK rises first              |
| divider_start_ns        | from ENABLE to the divider's first count                                    |
| spur_dbc                | 20 log10 of half the VCO phase amplitude at 20 MHz, Hann window, in lock     |
| pulse_20mhz_na          | amplitude of the pump current's 20 MHz component over the same window        |
| lock_drop_ns            | from the last REF edge until LOCK falls, with the fb edges between them     |
| model_cpu_s             | CPU time of the model runs                                                  |

START is hold, ground or supply. A run that does not settle within 200 ppm for its last 10 reference
cycles, or a LOCK that never rises or never falls, is an error and the bench exits with a non-zero status.
