v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp_core.sch  --  current-steering charge pump core
------------------------------------------------------------} -600 -1300 0 0 0.3 0.3 {}
C {ipin.sym} -500 -1100 0 0 {name=p1 lab=UP}
C {ipin.sym} -500 -1070 0 0 {name=p2 lab=UPB}
C {ipin.sym} -500 -1040 0 0 {name=p3 lab=DN}
C {ipin.sym} -500 -1010 0 0 {name=p4 lab=DNB}
C {iopin.sym} -500 -980 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -500 -950 0 0 {name=p6 lab=VDUMMY}
C {ipin.sym} -500 -920 0 0 {name=p7 lab=EN}
C {iopin.sym} -500 -890 0 0 {name=p8 lab=ICP}
C {iopin.sym} -500 -860 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 -830 0 0 {name=p10 lab=VSS}
T {source reference} -60 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -980 0 0 {name=MRP L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -950 0 1 {name=l1 lab=P_REF_MID}
C {lab_pin.sym} 20 -1010 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -980 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -980 0 1 {name=l4 lab=VDD}
T {unit, Pelgrom sized} -60 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -810 0 0 {name=MRPC L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l5 lab=VBPC}
C {lab_pin.sym} 20 -840 0 1 {name=l6 lab=P_REF_MID}
C {lab_pin.sym} -20 -810 0 0 {name=l7 lab=VBPC}
C {lab_pin.sym} 20 -810 0 1 {name=l8 lab=VDD}
T {lvt diode sets VBPC} -60 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -640 0 0 {name=RP W=1 L=32.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -670 0 1 {name=l9 lab=VBPC}
C {lab_pin.sym} 0 -610 0 1 {name=l10 lab=VBP}
C {lab_pin.sym} -20 -640 0 0 {name=l11 lab=VSS}
T {sets unit Vsd, 0.35 V} -60 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -470 0 0 {name=MSR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 20 -440 0 1 {name=l13 lab=ICP}
C {lab_pin.sym} -20 -470 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 -470 0 1 {name=l15 lab=VSS}
T {opens reference in power-down} -60 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCP L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=P_COPY_MID}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 -300 0 1 {name=l19 lab=VDD}
T {unit, feeds sink reference} -60 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -130 0 0 {name=MCPC L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=VBNC}
C {lab_pin.sym} 20 -160 0 1 {name=l21 lab=P_COPY_MID}
C {lab_pin.sym} -20 -130 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 20 -130 0 1 {name=l23 lab=VDD}
T {matches MRPC} -60 -88 0 0 0.2 0.2 {}
T {sink reference} 260 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 320 -980 0 0 {name=RN W=1 L=35.78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -1010 0 1 {name=l24 lab=VBNC}
C {lab_pin.sym} 320 -950 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} 300 -980 0 0 {name=l26 lab=VSS}
T {sets unit Vds, 0.3 V} 260 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -810 0 0 {name=MRNC L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -840 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 340 -780 0 1 {name=l28 lab=N_REF_MID}
C {lab_pin.sym} 300 -810 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} 340 -810 0 1 {name=l30 lab=VSS}
T {cascode, unit density} 260 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -640 0 0 {name=MRN L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -670 0 1 {name=l31 lab=N_REF_MID}
C {lab_pin.sym} 340 -610 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 300 -640 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 340 -640 0 1 {name=l34 lab=VSS}
T {unit, Pelgrom sized} 260 -598 0 0 0.2 0.2 {}
T {source} 580 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -980 0 0 {name=MSP1 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -950 0 1 {name=l35 lab=SOURCE_MID}
C {lab_pin.sym} 660 -1010 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 620 -980 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 660 -980 0 1 {name=l38 lab=VDD}
T {unit, matches MRP} 580 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -810 0 0 {name=MSP2 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -780 0 1 {name=l39 lab=SOURCE_MID}
C {lab_pin.sym} 660 -840 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 620 -810 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 660 -810 0 1 {name=l42 lab=VDD}
T {unit, matches MRP} 580 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -640 0 0 {name=MSP3 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -610 0 1 {name=l43 lab=SOURCE_MID}
C {lab_pin.sym} 660 -670 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 620 -640 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 660 -640 0 1 {name=l46 lab=VDD}
T {unit, matches MRP} 580 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -470 0 0 {name=MSP4 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -440 0 1 {name=l47 lab=SOURCE_MID}
C {lab_pin.sym} 660 -500 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 620 -470 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 660 -470 0 1 {name=l50 lab=VDD}
T {unit, matches MRP} 580 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 0 {name=MSP5 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l51 lab=SOURCE_MID}
C {lab_pin.sym} 660 -330 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 660 -300 0 1 {name=l54 lab=VDD}
T {unit, matches MRP} 580 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -130 0 0 {name=MSP6 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -100 0 1 {name=l55 lab=SOURCE_MID}
C {lab_pin.sym} 660 -160 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 620 -130 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 660 -130 0 1 {name=l58 lab=VDD}
T {unit, matches MRP} 580 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 40 0 0 {name=MSP7 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l59 lab=SOURCE_MID}
C {lab_pin.sym} 660 10 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 620 40 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 660 40 0 1 {name=l62 lab=VDD}
T {unit, matches MRP} 580 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 210 0 0 {name=MSPC L=0.5 W=140 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 240 0 1 {name=l63 lab=SOURCE_OUT}
C {lab_pin.sym} 660 180 0 1 {name=l64 lab=SOURCE_MID}
C {lab_pin.sym} 620 210 0 0 {name=l65 lab=VBPC}
C {lab_pin.sym} 660 210 0 1 {name=l66 lab=VDD}
T {seven cascode units} 580 252 0 0 0.2 0.2 {}
T {sink} 900 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -980 0 0 {name=MKN1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -1010 0 1 {name=l67 lab=SINK_MID}
C {lab_pin.sym} 980 -950 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 940 -980 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 980 -980 0 1 {name=l70 lab=VSS}
T {unit, matches MRN} 900 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -810 0 0 {name=MKN2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -840 0 1 {name=l71 lab=SINK_MID}
C {lab_pin.sym} 980 -780 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 940 -810 0 0 {name=l73 lab=VBN}
C {lab_pin.sym} 980 -810 0 1 {name=l74 lab=VSS}
T {unit, matches MRN} 900 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -640 0 0 {name=MKN3 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -670 0 1 {name=l75 lab=SINK_MID}
C {lab_pin.sym} 980 -610 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 940 -640 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 980 -640 0 1 {name=l78 lab=VSS}
T {unit, matches MRN} 900 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -470 0 0 {name=MKN4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -500 0 1 {name=l79 lab=SINK_MID}
C {lab_pin.sym} 980 -440 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 940 -470 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 980 -470 0 1 {name=l82 lab=VSS}
T {unit, matches MRN} 900 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=MKN5 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l83 lab=SINK_MID}
C {lab_pin.sym} 980 -270 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 940 -300 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 980 -300 0 1 {name=l86 lab=VSS}
T {unit, matches MRN} 900 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -130 0 0 {name=MKN6 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -160 0 1 {name=l87 lab=SINK_MID}
C {lab_pin.sym} 980 -100 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 940 -130 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 980 -130 0 1 {name=l90 lab=VSS}
T {unit, matches MRN} 900 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 40 0 0 {name=MKN7 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 10 0 1 {name=l91 lab=SINK_MID}
C {lab_pin.sym} 980 70 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 940 40 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 980 40 0 1 {name=l94 lab=VSS}
T {unit, matches MRN} 900 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 210 0 0 {name=MKNC L=0.5 W=70 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 180 0 1 {name=l95 lab=SINK_OUT}
C {lab_pin.sym} 980 240 0 1 {name=l96 lab=SINK_MID}
C {lab_pin.sym} 940 210 0 0 {name=l97 lab=VBNC}
C {lab_pin.sym} 980 210 0 1 {name=l98 lab=VSS}
T {seven cascode units} 900 252 0 0 0.2 0.2 {}
T {steering pairs and drivers} 1220 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -980 0 0 {name=MPSF L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -950 0 1 {name=ld1 lab=UPB_GATE}
C {lab_pin.sym} 1300 -1010 0 1 {name=ld2 lab=VDD}
C {lab_pin.sym} 1260 -980 0 0 {name=ld3 lab=UP}
C {lab_pin.sym} 1300 -980 0 1 {name=ld4 lab=VDD}
T {slow rise, MSU off last} 1220 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -980 0 0 {name=MNSF L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -1010 0 1 {name=ld5 lab=UPB_GATE}
C {lab_pin.sym} 1460 -950 0 1 {name=ld6 lab=VSS}
C {lab_pin.sym} 1420 -980 0 0 {name=ld7 lab=UP}
C {lab_pin.sym} 1460 -980 0 1 {name=ld8 lab=VSS}
T {fast fall, MSU on first} 1380 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -810 0 0 {name=MPSD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -780 0 1 {name=ld9 lab=UP_GATE}
C {lab_pin.sym} 1300 -840 0 1 {name=ld10 lab=VDD}
C {lab_pin.sym} 1260 -810 0 0 {name=ld11 lab=UPB}
C {lab_pin.sym} 1300 -810 0 1 {name=ld12 lab=VDD}
T {slow rise, MSD off last} 1220 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -810 0 0 {name=MNSD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -840 0 1 {name=ld13 lab=UP_GATE}
C {lab_pin.sym} 1460 -780 0 1 {name=ld14 lab=VSS}
C {lab_pin.sym} 1420 -810 0 0 {name=ld15 lab=UPB}
C {lab_pin.sym} 1460 -810 0 1 {name=ld16 lab=VSS}
T {fast fall, MSD on first} 1380 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -640 0 0 {name=MPKF L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -610 0 1 {name=ld17 lab=DN_GATE}
C {lab_pin.sym} 1300 -670 0 1 {name=ld18 lab=VDD}
C {lab_pin.sym} 1260 -640 0 0 {name=ld19 lab=DNB}
C {lab_pin.sym} 1300 -640 0 1 {name=ld20 lab=VDD}
T {fast rise, MKU on first} 1220 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -640 0 0 {name=MNKF L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -670 0 1 {name=ld21 lab=DN_GATE}
C {lab_pin.sym} 1460 -610 0 1 {name=ld22 lab=VSS}
C {lab_pin.sym} 1420 -640 0 0 {name=ld23 lab=DNB}
C {lab_pin.sym} 1460 -640 0 1 {name=ld24 lab=VSS}
T {slow fall, MKU off last} 1380 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -470 0 0 {name=MPKD L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -440 0 1 {name=ld25 lab=DNB_GATE}
C {lab_pin.sym} 1300 -500 0 1 {name=ld26 lab=VDD}
C {lab_pin.sym} 1260 -470 0 0 {name=ld27 lab=DN}
C {lab_pin.sym} 1300 -470 0 1 {name=ld28 lab=VDD}
T {fast rise, MKD on first} 1220 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -470 0 0 {name=MNKD L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -500 0 1 {name=ld29 lab=DNB_GATE}
C {lab_pin.sym} 1460 -440 0 1 {name=ld30 lab=VSS}
C {lab_pin.sym} 1420 -470 0 0 {name=ld31 lab=DN}
C {lab_pin.sym} 1460 -470 0 1 {name=ld32 lab=VSS}
T {slow fall, MKD off last} 1380 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MSU L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l107 lab=VCTRL}
C {lab_pin.sym} 1300 -330 0 1 {name=l108 lab=SOURCE_OUT}
C {lab_pin.sym} 1260 -300 0 0 {name=l109 lab=UPB_GATE}
C {lab_pin.sym} 1300 -300 0 1 {name=l110 lab=VDD}
T {wide, small drop at 1.2 V} 1220 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -130 0 0 {name=MSD L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 1 {name=l111 lab=VDUMMY}
C {lab_pin.sym} 1300 -160 0 1 {name=l112 lab=SOURCE_OUT}
C {lab_pin.sym} 1260 -130 0 0 {name=l113 lab=UP_GATE}
C {lab_pin.sym} 1300 -130 0 1 {name=l114 lab=VDD}
T {wide, small drop at 1.2 V} 1220 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 40 0 0 {name=MKU L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 10 0 1 {name=l115 lab=VCTRL}
C {lab_pin.sym} 1300 70 0 1 {name=l116 lab=SINK_OUT}
C {lab_pin.sym} 1260 40 0 0 {name=l117 lab=DN_GATE}
C {lab_pin.sym} 1300 40 0 1 {name=l118 lab=VSS}
T {mirror of MSU} 1220 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 210 0 0 {name=MKD L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 180 0 1 {name=l119 lab=VDUMMY}
C {lab_pin.sym} 1300 240 0 1 {name=l120 lab=SINK_OUT}
C {lab_pin.sym} 1260 210 0 0 {name=l121 lab=DNB_GATE}
C {lab_pin.sym} 1300 210 0 1 {name=l122 lab=VSS}
T {mirror of MSD} 1220 252 0 0 0.2 0.2 {}
T {dummies} 1540 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -980 0 0 {name=MEDGEP1 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -950 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1620 -1010 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1580 -980 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1620 -980 0 1 {name=l126 lab=VDD}
T {array edge dummy} 1540 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -810 0 0 {name=MEDGEP2 L=1 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -780 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1620 -840 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1580 -810 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1620 -810 0 1 {name=l130 lab=VDD}
T {array edge dummy} 1540 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -640 0 0 {name=MEDGEN1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1620 -610 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1580 -640 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1620 -640 0 1 {name=l134 lab=VSS}
T {array edge dummy} 1540 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -470 0 0 {name=MEDGEN2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -500 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1620 -440 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1580 -470 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1620 -470 0 1 {name=l138 lab=VSS}
T {array edge dummy} 1540 -428 0 0 0.2 0.2 {}
T {power-down clamps} 1860 -1100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1940 -980 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1900 -980 0 0 {name=l139 lab=EN}
C {lab_pin.sym} 1980 -980 0 1 {name=l140 lab=ENB}
T {drives clamp gates only} 1860 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -810 0 0 {name=MHI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -780 0 1 {name=l141 lab=VBP}
C {lab_pin.sym} 1940 -840 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 1900 -810 0 0 {name=l143 lab=EN}
C {lab_pin.sym} 1940 -810 0 1 {name=l144 lab=VDD}
T {minimum clamp, off when enabled} 1860 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -640 0 0 {name=MHI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -610 0 1 {name=l145 lab=VBPC}
C {lab_pin.sym} 1940 -670 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1900 -640 0 0 {name=l147 lab=EN}
C {lab_pin.sym} 1940 -640 0 1 {name=l148 lab=VDD}
T {minimum clamp, off when enabled} 1860 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -470 0 0 {name=MHI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -440 0 1 {name=l149 lab=SOURCE_MID}
C {lab_pin.sym} 1940 -500 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1900 -470 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 1940 -470 0 1 {name=l152 lab=VDD}
T {minimum clamp, off when enabled} 1860 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -300 0 0 {name=MHI4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -270 0 1 {name=l153 lab=SOURCE_OUT}
C {lab_pin.sym} 1940 -330 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1900 -300 0 0 {name=l155 lab=EN}
C {lab_pin.sym} 1940 -300 0 1 {name=l156 lab=VDD}
T {same rail as VDUMMY} 1860 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -130 0 0 {name=MHI5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -100 0 1 {name=l157 lab=SINK_OUT}
C {lab_pin.sym} 1940 -160 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1900 -130 0 0 {name=l159 lab=EN}
C {lab_pin.sym} 1940 -130 0 1 {name=l160 lab=VDD}
T {same rail as VDUMMY} 1860 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 40 0 0 {name=MLO1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 10 0 1 {name=l161 lab=VBN}
C {lab_pin.sym} 1940 70 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1900 40 0 0 {name=l163 lab=ENB}
C {lab_pin.sym} 1940 40 0 1 {name=l164 lab=VSS}
T {minimum clamp, off when enabled} 1860 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 210 0 0 {name=MLO2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 180 0 1 {name=l165 lab=VBNC}
C {lab_pin.sym} 1940 240 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1900 210 0 0 {name=l167 lab=ENB}
C {lab_pin.sym} 1940 210 0 1 {name=l168 lab=VSS}
T {minimum clamp, off when enabled} 1860 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 380 0 0 {name=MLO3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 350 0 1 {name=l169 lab=SINK_MID}
C {lab_pin.sym} 1940 410 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1900 380 0 0 {name=l171 lab=ENB}
C {lab_pin.sym} 1940 380 0 1 {name=l172 lab=VSS}
T {minimum clamp, off when enabled} 1860 422 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 550 0 0 {name=MLO4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 520 0 1 {name=l173 lab=P_COPY_MID}
C {lab_pin.sym} 1940 580 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1900 550 0 0 {name=l175 lab=ENB}
C {lab_pin.sym} 1940 550 0 1 {name=l176 lab=VSS}
T {no Vds on lvt cascode} 1860 592 0 0 0.2 0.2 {}
