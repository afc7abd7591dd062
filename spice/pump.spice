* ------------------------------------------------------------------
* pump.spice  --  charge pump, steering core and dummy buffer
* ------------------------------------------------------------------

.subckt pump UP UPB DN DNB VCTRL EN ICP IBUF VDD VSS
xcore  UP UPB DN DNB VCTRL VDUMMY EN ICP VDD VSS  cp_core
xbuf   VCTRL VDUMMY EN IBUF VDD VSS               cp_buffer
.ends pump
