*------------------------------------------------------------------
* ctrl_gates.spice  --  controller as synthesised kit cells
*------------------------------------------------------------------
* Build build/ctrl/burlock_ctrl_gates.spice with make ctrl first.

.include ../build/ctrl/burlock_ctrl_gates.spice

.subckt burlock_ctrl ENABLE REF_G IN_WINDOW FB EN_BIAS EN_PUMP EN_VCO EN_DIV LOCK VDD VSS

*------------------------------------------------------------------
* Gate netlist
*------------------------------------------------------------------
xcore    ENABLE REF_G IN_WINDOW FB bias_a pump_a vco_a div_a lock_a VDD VSS  burlock_ctrl_core

*------------------------------------------------------------------
* Outputs
*------------------------------------------------------------------
xbias    bias_a  VSS VSS VDD VDD  EN_BIAS  sky130_fd_sc_hd__buf_2
xpump    pump_a  VSS VSS VDD VDD  EN_PUMP  sky130_fd_sc_hd__buf_2
xvco     vco_a   VSS VSS VDD VDD  EN_VCO   sky130_fd_sc_hd__buf_2
xdiv     div_a   VSS VSS VDD VDD  EN_DIV   sky130_fd_sc_hd__buf_2
xlock    lock_a  VSS VSS VDD VDD  LOCK     sky130_fd_sc_hd__buf_2

.ends burlock_ctrl
