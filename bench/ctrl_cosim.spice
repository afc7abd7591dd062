*------------------------------------------------------------------
* ctrl_cosim.spice  --  controller RTL behind bridges and kit buffers
*------------------------------------------------------------------
* d_cosim draws no supply current, so the power-down bench uses the
* synthesised netlist instead of this wrapper.

.subckt burlock_ctrl ENABLE REF_G IN_WINDOW FB EN_BIAS EN_PUMP EN_VCO EN_DIV LOCK VDD VSS

*------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------
ainput   [ENABLE REF_G IN_WINDOW FB]  [enable_d ref_d window_d fb_d]  ctrl_input
.model ctrl_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

*------------------------------------------------------------------
* RTL, ports in module order
*------------------------------------------------------------------
* Compile build/ctrl/burlock_ctrl.vvp first. A missing file gives only
* a warning and a controller whose outputs never move.
actrl    [enable_d ref_d window_d fb_d]  [bias_d pump_d vco_d div_d lock_d]  ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/ctrl/burlock_ctrl.vvp"]

*------------------------------------------------------------------
* Outputs
*------------------------------------------------------------------
aoutput  [bias_d pump_d vco_d div_d lock_d]  [bias_a pump_a vco_a div_a lock_a]  ctrl_output
* An unknown RTL output drives its enable low, as a reset flop would, so
* no block starts half enabled.
.model ctrl_output dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise=50p t_fall=50p

xbias    bias_a  VSS VSS VDD VDD  EN_BIAS  sky130_fd_sc_hd__buf_2
xpump    pump_a  VSS VSS VDD VDD  EN_PUMP  sky130_fd_sc_hd__buf_2
xvco     vco_a   VSS VSS VDD VDD  EN_VCO   sky130_fd_sc_hd__buf_2
xdiv     div_a   VSS VSS VDD VDD  EN_DIV   sky130_fd_sc_hd__buf_2
xlock    lock_a  VSS VSS VDD VDD  LOCK     sky130_fd_sc_hd__buf_2

.ends burlock_ctrl
