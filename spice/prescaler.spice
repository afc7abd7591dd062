* ------------------------------------------------------------------
* prescaler.spice  --  divide-by-8 of three TSPC stages
* ------------------------------------------------------------------
* Each stage is clocked by the Q of the one before, so the first OUT
* rising edge follows the first CLK rising edge after RSTB release.

.subckt prescaler CLK RSTB OUT VDD VSS
xstage1  CLK  RSTB  Q1   QB1  VDD VSS  tspc_div2
xstage2  Q1   RSTB  Q2   QB2  VDD VSS  tspc_div2
xstage3  Q2   RSTB  OUT  QB3  VDD VSS  tspc_div2
.ends prescaler
