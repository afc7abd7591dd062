v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=CLK}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=REF}
C {ipin.sym} -300 -360 0 0 {name=p8 lab=EN_DIV}
C {opin.sym} -300 -340 0 0 {name=p9 lab=START}
C {opin.sym} -300 -320 0 0 {name=p10 lab=FB}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 -280 0 0 {name=p12 lab=VSS}
T {------------------------------------------------------------
div15.sch  start flop and divide-by-15 counter
------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
T {The counter is preset to 15 by EN_DIV, not by START. The prescaler holds CLK low until START,
so the counter waits either way, and its preset is released a whole REF cycle before the first CLK
edge instead of racing it. The sequence is 15, 0, 1 .. 14, 0 and FB is registered on the count 14,
so the first FB rising edge comes exactly 15 CLK periods after the first CLK edge.} 0 0 0 0 0.25 0.25 {}
T {----------------------------------------
start flop
----------------------------------------} 0 240 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 520 0 0 {name=XSTART VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 500 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -90 520 0 0 {name=l2 lab=EN_DIV}
C {lab_pin.sym} -90 540 0 0 {name=l3 lab=EN_DIV}
C {lab_pin.sym} 90 500 0 1 {name=l4 lab=START}
T {drives three RSTB gates} -40 570 0 0 0.2 0.2 {}
T {----------------------------------------
state
----------------------------------------} 0 760 0 0 0.3 0.3 {}
C {sky130_stdcells/dfstp_1.sym} 0 1040 0 0 {name=XS0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 1020 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} -90 1040 0 0 {name=l6 lab=D0}
C {lab_pin.sym} -90 1060 0 0 {name=l7 lab=EN_DIV}
C {lab_pin.sym} 90 1020 0 1 {name=l8 lab=S0}
T {light load} -40 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 260 1040 0 0 {name=XS1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 170 1020 0 0 {name=l9 lab=CLK}
C {lab_pin.sym} 170 1040 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 170 1060 0 0 {name=l11 lab=EN_DIV}
C {lab_pin.sym} 350 1020 0 1 {name=l12 lab=S1}
T {light load} 220 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 520 1040 0 0 {name=XS2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 430 1020 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 430 1040 0 0 {name=l14 lab=D2}
C {lab_pin.sym} 430 1060 0 0 {name=l15 lab=EN_DIV}
C {lab_pin.sym} 610 1020 0 1 {name=l16 lab=S2}
T {light load} 480 1090 0 0 0.2 0.2 {}
C {sky130_stdcells/dfstp_1.sym} 780 1040 0 0 {name=XS3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 690 1020 0 0 {name=l17 lab=CLK}
C {lab_pin.sym} 690 1040 0 0 {name=l18 lab=D3}
C {lab_pin.sym} 690 1060 0 0 {name=l19 lab=EN_DIV}
C {lab_pin.sym} 870 1020 0 1 {name=l20 lab=S3}
T {light load} 740 1090 0 0 0.2 0.2 {}
T {----------------------------------------
next state, 14 wraps to 0
----------------------------------------} 0 1280 0 0 0.3 0.3 {}
C {sky130_stdcells/and4b_1.sym} 0 1560 0 0 {name=XEND VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1500 0 0 {name=l21 lab=S0}
C {lab_pin.sym} -60 1540 0 0 {name=l22 lab=S1}
C {lab_pin.sym} -60 1580 0 0 {name=l23 lab=S2}
C {lab_pin.sym} -60 1620 0 0 {name=l24 lab=S3}
C {lab_pin.sym} 60 1560 0 1 {name=l25 lab=LAST}
T {light load} -40 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 260 1560 0 0 {name=XN0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 1540 0 0 {name=l26 lab=S0}
C {lab_pin.sym} 200 1580 0 0 {name=l27 lab=LAST}
C {lab_pin.sym} 320 1560 0 1 {name=l28 lab=D0}
T {light load} 220 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 520 1560 0 0 {name=XT1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1540 0 0 {name=l29 lab=S1}
C {lab_pin.sym} 460 1580 0 0 {name=l30 lab=S0}
C {lab_pin.sym} 580 1560 0 1 {name=l31 lab=T1}
T {light load} 480 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 780 1560 0 0 {name=XN1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 1540 0 0 {name=l32 lab=LAST}
C {lab_pin.sym} 720 1580 0 0 {name=l33 lab=T1}
C {lab_pin.sym} 840 1560 0 1 {name=l34 lab=D1}
T {light load} 740 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1040 1560 0 0 {name=XC1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 980 1540 0 0 {name=l35 lab=S0}
C {lab_pin.sym} 980 1580 0 0 {name=l36 lab=S1}
C {lab_pin.sym} 1100 1560 0 1 {name=l37 lab=C1}
T {light load} 1000 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1300 1560 0 0 {name=XT2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1240 1540 0 0 {name=l38 lab=S2}
C {lab_pin.sym} 1240 1580 0 0 {name=l39 lab=C1}
C {lab_pin.sym} 1360 1560 0 1 {name=l40 lab=T2}
T {light load} 1260 1610 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 0 1820 0 0 {name=XN2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1800 0 0 {name=l41 lab=LAST}
C {lab_pin.sym} -60 1840 0 0 {name=l42 lab=T2}
C {lab_pin.sym} 60 1820 0 1 {name=l43 lab=D2}
T {light load} -40 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 260 1820 0 0 {name=XC2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 200 1780 0 0 {name=l44 lab=S0}
C {lab_pin.sym} 200 1820 0 0 {name=l45 lab=S1}
C {lab_pin.sym} 200 1860 0 0 {name=l46 lab=S2}
C {lab_pin.sym} 320 1820 0 1 {name=l47 lab=C2}
T {light load} 220 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 520 1820 0 0 {name=XT3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1800 0 0 {name=l48 lab=S3}
C {lab_pin.sym} 460 1840 0 0 {name=l49 lab=C2}
C {lab_pin.sym} 580 1820 0 1 {name=l50 lab=T3}
T {light load} 480 1870 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 780 1820 0 0 {name=XN3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 720 1800 0 0 {name=l51 lab=LAST}
C {lab_pin.sym} 720 1840 0 0 {name=l52 lab=T3}
C {lab_pin.sym} 840 1820 0 1 {name=l53 lab=D3}
T {light load} 740 1870 0 0 0.2 0.2 {}
T {----------------------------------------
feedback output
----------------------------------------} 0 2060 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 2340 0 0 {name=XFB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 2320 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} -90 2340 0 0 {name=l55 lab=LAST}
C {lab_pin.sym} -90 2360 0 0 {name=l56 lab=EN_DIV}
C {lab_pin.sym} 90 2320 0 1 {name=l57 lab=FB}
T {PFD input, 5 fF} -40 2390 0 0 0.2 0.2 {}
T {----------------------------------------
wire loads
----------------------------------------} 0 2580 0 0 0.3 0.3 {}
C {capa.sym} 0 2860 0 0 {name=Cw_clk m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2830 0 1 {name=l58 lab=CLK}
C {lab_pin.sym} 0 2890 0 1 {name=l59 lab=VSS}
C {capa.sym} 260 2860 0 0 {name=Cw_ref m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 2830 0 1 {name=l60 lab=REF}
C {lab_pin.sym} 260 2890 0 1 {name=l61 lab=VSS}
C {capa.sym} 520 2860 0 0 {name=Cw_en_div m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 2830 0 1 {name=l62 lab=EN_DIV}
C {lab_pin.sym} 520 2890 0 1 {name=l63 lab=VSS}
C {capa.sym} 780 2860 0 0 {name=Cw_start m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 2830 0 1 {name=l64 lab=START}
C {lab_pin.sym} 780 2890 0 1 {name=l65 lab=VSS}
C {capa.sym} 1040 2860 0 0 {name=Cw_fb m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 2830 0 1 {name=l66 lab=FB}
C {lab_pin.sym} 1040 2890 0 1 {name=l67 lab=VSS}
C {capa.sym} 1300 2860 0 0 {name=Cw_s0 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 2830 0 1 {name=l68 lab=S0}
C {lab_pin.sym} 1300 2890 0 1 {name=l69 lab=VSS}
C {capa.sym} 0 3120 0 0 {name=Cw_s1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3090 0 1 {name=l70 lab=S1}
C {lab_pin.sym} 0 3150 0 1 {name=l71 lab=VSS}
C {capa.sym} 260 3120 0 0 {name=Cw_s2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 3090 0 1 {name=l72 lab=S2}
C {lab_pin.sym} 260 3150 0 1 {name=l73 lab=VSS}
C {capa.sym} 520 3120 0 0 {name=Cw_s3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 3090 0 1 {name=l74 lab=S3}
C {lab_pin.sym} 520 3150 0 1 {name=l75 lab=VSS}
C {capa.sym} 780 3120 0 0 {name=Cw_d0 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 3090 0 1 {name=l76 lab=D0}
C {lab_pin.sym} 780 3150 0 1 {name=l77 lab=VSS}
C {capa.sym} 1040 3120 0 0 {name=Cw_d1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 3090 0 1 {name=l78 lab=D1}
C {lab_pin.sym} 1040 3150 0 1 {name=l79 lab=VSS}
C {capa.sym} 1300 3120 0 0 {name=Cw_d2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 3090 0 1 {name=l80 lab=D2}
C {lab_pin.sym} 1300 3150 0 1 {name=l81 lab=VSS}
C {capa.sym} 0 3380 0 0 {name=Cw_d3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3350 0 1 {name=l82 lab=D3}
C {lab_pin.sym} 0 3410 0 1 {name=l83 lab=VSS}
C {capa.sym} 260 3380 0 0 {name=Cw_last m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 260 3350 0 1 {name=l84 lab=LAST}
C {lab_pin.sym} 260 3410 0 1 {name=l85 lab=VSS}
C {capa.sym} 520 3380 0 0 {name=Cw_t1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 3350 0 1 {name=l86 lab=T1}
C {lab_pin.sym} 520 3410 0 1 {name=l87 lab=VSS}
C {capa.sym} 780 3380 0 0 {name=Cw_t2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 780 3350 0 1 {name=l88 lab=T2}
C {lab_pin.sym} 780 3410 0 1 {name=l89 lab=VSS}
C {capa.sym} 1040 3380 0 0 {name=Cw_t3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 3350 0 1 {name=l90 lab=T3}
C {lab_pin.sym} 1040 3410 0 1 {name=l91 lab=VSS}
C {capa.sym} 1300 3380 0 0 {name=Cw_c1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 3350 0 1 {name=l92 lab=C1}
C {lab_pin.sym} 1300 3410 0 1 {name=l93 lab=VSS}
C {capa.sym} 0 3640 0 0 {name=Cw_c2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3610 0 1 {name=l94 lab=C2}
C {lab_pin.sym} 0 3670 0 1 {name=l95 lab=VSS}
