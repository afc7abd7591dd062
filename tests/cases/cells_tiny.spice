* ------------------------------------------------------------------
* cells_tiny.spice  --  kit cell headers for the converter tests
* ------------------------------------------------------------------
* Port orders are those of the sky130_fd_sc_hd SPICE library. The flop
* header is split to exercise continuation lines.

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
