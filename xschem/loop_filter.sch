v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
loop_filter.sch  --  third-order loop filter and hold divider
------------------------------------------------------------} -600 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -500 -1100 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -500 -1070 0 0 {name=p2 lab=VTUNE}
C {ipin.sym} -500 -1040 0 0 {name=p3 lab=ENABLE}
C {iopin.sym} -500 -1010 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -980 0 0 {name=p5 lab=VSS}
T {filter} -60 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -980 0 0 {name=C2 model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -1010 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 -950 0 1 {name=l2 lab=VSS}
T {5 pF} -60 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -810 0 0 {name=R2 W=1 L=11.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -840 0 1 {name=l3 lab=VCTRL}
C {lab_pin.sym} 0 -780 0 1 {name=l4 lab=ZERO}
C {lab_pin.sym} -20 -810 0 0 {name=l5 lab=VSS}
T {4 kOhm} -60 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -640 0 0 {name=C1 model=cap_mim_m3_1 W=49.85 L=49.85 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 -670 0 1 {name=l6 lab=ZERO}
C {lab_pin.sym} 0 -610 0 1 {name=l7 lab=VSS}
T {80 pF, 16 units} -60 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -470 0 0 {name=R3 W=1 L=17.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -500 0 1 {name=l8 lab=VCTRL}
C {lab_pin.sym} 0 -440 0 1 {name=l9 lab=VTUNE}
C {lab_pin.sym} -20 -470 0 0 {name=l10 lab=VSS}
T {6 kOhm} -60 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C3 model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l11 lab=VTUNE}
C {lab_pin.sym} 0 -270 0 1 {name=l12 lab=VSS}
T {1.5 pF} -60 -258 0 0 0.2 0.2 {}
T {hold divider} 260 -1100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 340 -980 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 -980 0 0 {name=l13 lab=ENABLE}
C {lab_pin.sym} 380 -980 0 1 {name=l14 lab=ENB}
T {drives hold switch only} 260 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -810 0 0 {name=MH1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -780 0 1 {name=l15 lab=HOLD_P}
C {lab_pin.sym} 340 -840 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 300 -810 0 0 {name=l17 lab=ENABLE}
C {lab_pin.sym} 340 -810 0 1 {name=l18 lab=VDD}
T {switch, carries 0.3 uA} 260 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -640 0 0 {name=MH2 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -670 0 1 {name=l19 lab=HOLD_P}
C {lab_pin.sym} 340 -610 0 1 {name=l20 lab=HOLD_PX}
C {lab_pin.sym} 300 -640 0 0 {name=l21 lab=HOLD_P}
C {lab_pin.sym} 340 -640 0 1 {name=l22 lab=VSS}
T {long, 0.3 uA at ff_hot} 260 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -470 0 0 {name=MH3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -500 0 1 {name=l23 lab=HOLD_PX}
C {lab_pin.sym} 340 -440 0 1 {name=l24 lab=VCTRL}
C {lab_pin.sym} 300 -470 0 0 {name=l25 lab=HOLD_P}
C {lab_pin.sym} 340 -470 0 1 {name=l26 lab=VSS}
T {long, 0.3 uA at ff_hot} 260 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MH4 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l27 lab=VCTRL}
C {lab_pin.sym} 340 -270 0 1 {name=l28 lab=HOLD_NX}
C {lab_pin.sym} 300 -300 0 0 {name=l29 lab=VCTRL}
C {lab_pin.sym} 340 -300 0 1 {name=l30 lab=VSS}
T {long, 0.3 uA at ff_hot} 260 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -130 0 0 {name=MH5 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -160 0 1 {name=l31 lab=HOLD_NX}
C {lab_pin.sym} 340 -100 0 1 {name=l32 lab=HOLD_N}
C {lab_pin.sym} 300 -130 0 0 {name=l33 lab=VCTRL}
C {lab_pin.sym} 340 -130 0 1 {name=l34 lab=VSS}
T {long, 0.3 uA at ff_hot} 260 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MH6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 10 0 1 {name=l35 lab=HOLD_N}
C {lab_pin.sym} 340 70 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 300 40 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 340 40 0 1 {name=l38 lab=VSS}
T {minimum clamp, off when enabled} 260 82 0 0 0.2 0.2 {}
T {wire loads} 580 -1100 0 0 0.3 0.3 {}
C {capa.sym} 640 -980 0 0 {name=Cw_VCTRL m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -1010 0 1 {name=l39 lab=VCTRL}
C {lab_pin.sym} 640 -950 0 1 {name=l40 lab=VSS}
C {capa.sym} 640 -860 0 0 {name=Cw_VTUNE m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -890 0 1 {name=l41 lab=VTUNE}
C {lab_pin.sym} 640 -830 0 1 {name=l42 lab=VSS}
C {capa.sym} 640 -740 0 0 {name=Cw_ENABLE m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -770 0 1 {name=l43 lab=ENABLE}
C {lab_pin.sym} 640 -710 0 1 {name=l44 lab=VSS}
C {capa.sym} 640 -620 0 0 {name=Cw_ZERO m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -650 0 1 {name=l45 lab=ZERO}
C {lab_pin.sym} 640 -590 0 1 {name=l46 lab=VSS}
C {capa.sym} 640 -500 0 0 {name=Cw_ENB m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -530 0 1 {name=l47 lab=ENB}
C {lab_pin.sym} 640 -470 0 1 {name=l48 lab=VSS}
C {capa.sym} 640 -380 0 0 {name=Cw_HOLD_P m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -410 0 1 {name=l49 lab=HOLD_P}
C {lab_pin.sym} 640 -350 0 1 {name=l50 lab=VSS}
C {capa.sym} 640 -260 0 0 {name=Cw_HOLD_PX m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -290 0 1 {name=l51 lab=HOLD_PX}
C {lab_pin.sym} 640 -230 0 1 {name=l52 lab=VSS}
C {capa.sym} 640 -140 0 0 {name=Cw_HOLD_NX m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 640 -170 0 1 {name=l53 lab=HOLD_NX}
C {lab_pin.sym} 640 -110 0 1 {name=l54 lab=VSS}
C {capa.sym} 800 -980 0 0 {name=Cw_HOLD_N m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 800 -1010 0 1 {name=l55 lab=HOLD_N}
C {lab_pin.sym} 800 -950 0 1 {name=l56 lab=VSS}
