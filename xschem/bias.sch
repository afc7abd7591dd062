v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  --  IBIAS mirror for pump, buffer and VCO
------------------------------------------------------------} -600 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -500 -1100 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -500 -1070 0 0 {name=p2 lab=EN}
C {iopin.sym} -500 -1040 0 0 {name=p3 lab=IVCO}
C {iopin.sym} -500 -1010 0 0 {name=p4 lab=ICP}
C {iopin.sym} -500 -980 0 0 {name=p5 lab=IBUF}
C {iopin.sym} -500 -950 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -920 0 0 {name=p7 lab=VSS}
T {input} -60 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -980 0 0 {name=MSW L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1010 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -950 0 1 {name=l2 lab=NBIAS}
C {lab_pin.sym} -20 -980 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 -980 0 1 {name=l4 lab=VSS}
T {lvt, full 10 uA at ss} -60 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -810 0 0 {name=MD1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -840 0 1 {name=l5 lab=NBIAS}
C {lab_pin.sym} 20 -780 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -810 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} 20 -810 0 1 {name=l8 lab=VSS}
T {unit, 5 uA} -60 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=MD2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l9 lab=NBIAS}
C {lab_pin.sym} 20 -610 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -640 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 20 -640 0 1 {name=l12 lab=VSS}
T {unit, 5 uA} -60 -598 0 0 0.2 0.2 {}
T {VCO, 20 uA} 260 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -980 0 0 {name=MV1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -1010 0 1 {name=l13 lab=IVCO}
C {lab_pin.sym} 340 -950 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 300 -980 0 0 {name=l15 lab=NBIAS}
C {lab_pin.sym} 340 -980 0 1 {name=l16 lab=VSS}
T {unit, 5 uA} 260 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -810 0 0 {name=MV2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -840 0 1 {name=l17 lab=IVCO}
C {lab_pin.sym} 340 -780 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 300 -810 0 0 {name=l19 lab=NBIAS}
C {lab_pin.sym} 340 -810 0 1 {name=l20 lab=VSS}
T {unit, 5 uA} 260 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -640 0 0 {name=MV3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -670 0 1 {name=l21 lab=IVCO}
C {lab_pin.sym} 340 -610 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 300 -640 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 340 -640 0 1 {name=l24 lab=VSS}
T {unit, 5 uA} 260 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -470 0 0 {name=MV4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -500 0 1 {name=l25 lab=IVCO}
C {lab_pin.sym} 340 -440 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 300 -470 0 0 {name=l27 lab=NBIAS}
C {lab_pin.sym} 340 -470 0 1 {name=l28 lab=VSS}
T {unit, 5 uA} 260 -428 0 0 0.2 0.2 {}
T {pump, 25 uA} 580 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -980 0 0 {name=MC1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -1010 0 1 {name=l29 lab=ICP}
C {lab_pin.sym} 660 -950 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 620 -980 0 0 {name=l31 lab=NBIAS}
C {lab_pin.sym} 660 -980 0 1 {name=l32 lab=VSS}
T {unit, 5 uA} 580 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -810 0 0 {name=MC2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -840 0 1 {name=l33 lab=ICP}
C {lab_pin.sym} 660 -780 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 -810 0 0 {name=l35 lab=NBIAS}
C {lab_pin.sym} 660 -810 0 1 {name=l36 lab=VSS}
T {unit, 5 uA} 580 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -640 0 0 {name=MC3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -670 0 1 {name=l37 lab=ICP}
C {lab_pin.sym} 660 -610 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 620 -640 0 0 {name=l39 lab=NBIAS}
C {lab_pin.sym} 660 -640 0 1 {name=l40 lab=VSS}
T {unit, 5 uA} 580 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -470 0 0 {name=MC4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -500 0 1 {name=l41 lab=ICP}
C {lab_pin.sym} 660 -440 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 -470 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 660 -470 0 1 {name=l44 lab=VSS}
T {unit, 5 uA} 580 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MC5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l45 lab=ICP}
C {lab_pin.sym} 660 -270 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l47 lab=NBIAS}
C {lab_pin.sym} 660 -300 0 1 {name=l48 lab=VSS}
T {unit, 5 uA} 580 -258 0 0 0.2 0.2 {}
T {buffer, 10 uA} 900 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -980 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -1010 0 1 {name=l49 lab=IBUF}
C {lab_pin.sym} 980 -950 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 940 -980 0 0 {name=l51 lab=NBIAS}
C {lab_pin.sym} 980 -980 0 1 {name=l52 lab=VSS}
T {unit, 5 uA} 900 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -810 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -840 0 1 {name=l53 lab=IBUF}
C {lab_pin.sym} 980 -780 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 940 -810 0 0 {name=l55 lab=NBIAS}
C {lab_pin.sym} 980 -810 0 1 {name=l56 lab=VSS}
T {unit, 5 uA} 900 -768 0 0 0.2 0.2 {}
T {power-down clamps} 1220 -1100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1300 -980 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -980 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1340 -980 0 1 {name=l58 lab=ENB}
T {drives clamp gates only} 1220 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -810 0 0 {name=MLO1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -840 0 1 {name=l59 lab=NBIAS}
C {lab_pin.sym} 1300 -780 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1260 -810 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1300 -810 0 1 {name=l62 lab=VSS}
T {minimum clamp, off when enabled} 1220 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -640 0 0 {name=MHI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -610 0 1 {name=l63 lab=IVCO}
C {lab_pin.sym} 1300 -670 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1260 -640 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 1300 -640 0 1 {name=l66 lab=VDD}
T {minimum clamp, off when enabled} 1220 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -470 0 0 {name=MHI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -440 0 1 {name=l67 lab=ICP}
C {lab_pin.sym} 1300 -500 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1260 -470 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 1300 -470 0 1 {name=l70 lab=VDD}
T {minimum clamp, off when enabled} 1220 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MHI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l71 lab=IBUF}
C {lab_pin.sym} 1300 -330 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1260 -300 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 1300 -300 0 1 {name=l74 lab=VDD}
T {minimum clamp, off when enabled} 1220 -258 0 0 0.2 0.2 {}
T {wire loads} 1540 -1100 0 0 0.3 0.3 {}
C {capa.sym} 1600 -980 0 0 {name=Cw_IBIAS m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -1010 0 1 {name=l75 lab=IBIAS}
C {lab_pin.sym} 1600 -950 0 1 {name=l76 lab=VSS}
C {capa.sym} 1600 -860 0 0 {name=Cw_EN m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -890 0 1 {name=l77 lab=EN}
C {lab_pin.sym} 1600 -830 0 1 {name=l78 lab=VSS}
C {capa.sym} 1600 -740 0 0 {name=Cw_IVCO m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -770 0 1 {name=l79 lab=IVCO}
C {lab_pin.sym} 1600 -710 0 1 {name=l80 lab=VSS}
C {capa.sym} 1600 -620 0 0 {name=Cw_ICP m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -650 0 1 {name=l81 lab=ICP}
C {lab_pin.sym} 1600 -590 0 1 {name=l82 lab=VSS}
C {capa.sym} 1600 -500 0 0 {name=Cw_IBUF m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -530 0 1 {name=l83 lab=IBUF}
C {lab_pin.sym} 1600 -470 0 1 {name=l84 lab=VSS}
C {capa.sym} 1600 -380 0 0 {name=Cw_ENB m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -410 0 1 {name=l85 lab=ENB}
C {lab_pin.sym} 1600 -350 0 1 {name=l86 lab=VSS}
C {capa.sym} 1600 -260 0 0 {name=Cw_NBIAS m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -290 0 1 {name=l87 lab=NBIAS}
C {lab_pin.sym} 1600 -230 0 1 {name=l88 lab=VSS}
