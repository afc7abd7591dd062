* ------------------------------------------------------------------
* divider.spice  --  prescaler and divide-by-15, ratio 120
* ------------------------------------------------------------------
.include prescaler.spice

.subckt divider DIVCLK REF EN_DIV START FB VDD VSS
xpre    DIVCLK  START  CLK8  VDD VSS                prescaler
xcount  CLK8    REF    EN_DIV  START  FB  VDD VSS   div15
.ends divider
