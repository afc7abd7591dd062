v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp_buffer.sch  --  folded-cascode buffer, VCTRL to VDUMMY
------------------------------------------------------------} -600 -1300 0 0 0.3 0.3 {}
C {ipin.sym} -500 -1100 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -500 -1070 0 0 {name=p2 lab=VDUMMY}
C {ipin.sym} -500 -1040 0 0 {name=p3 lab=EN}
C {iopin.sym} -500 -1010 0 0 {name=p4 lab=IBUF}
C {iopin.sym} -500 -980 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -950 0 0 {name=p6 lab=VSS}
T {references} -60 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -980 0 0 {name=MRP L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -950 0 1 {name=l1 lab=P_REF_MID}
C {lab_pin.sym} 20 -1010 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -980 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -980 0 1 {name=l4 lab=VDD}
T {unit, 10 uA} -60 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -810 0 0 {name=MRPC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 20 -840 0 1 {name=l6 lab=P_REF_MID}
C {lab_pin.sym} -20 -810 0 0 {name=l7 lab=VBPC}
C {lab_pin.sym} 20 -810 0 1 {name=l8 lab=VDD}
T {cascode, 2x density} -60 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -640 0 0 {name=RP W=0.35 L=29.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -670 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 0 -610 0 1 {name=l10 lab=VBPC}
C {lab_pin.sym} -20 -640 0 0 {name=l11 lab=VSS}
T {sets cascode gate} -60 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -470 0 0 {name=MSR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=VBPC}
C {lab_pin.sym} 20 -440 0 1 {name=l13 lab=IBUF}
C {lab_pin.sym} -20 -470 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 -470 0 1 {name=l15 lab=VSS}
T {opens reference in power-down} -60 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MCP L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l16 lab=P_COPY_MID}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 -300 0 1 {name=l19 lab=VDD}
T {unit copy} -60 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -130 0 0 {name=MCPC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=VBNC}
C {lab_pin.sym} 20 -160 0 1 {name=l21 lab=P_COPY_MID}
C {lab_pin.sym} -20 -130 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 20 -130 0 1 {name=l23 lab=VDD}
T {matches MRPC} -60 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 40 0 0 {name=RN W=0.35 L=29.18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 10 0 1 {name=l24 lab=VBNC}
C {lab_pin.sym} 0 70 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} -20 40 0 0 {name=l26 lab=VSS}
T {sets cascode gate} -60 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 210 0 0 {name=MRNC L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=N_REF_MID}
C {lab_pin.sym} -20 210 0 0 {name=l29 lab=VBNC}
C {lab_pin.sym} 20 210 0 1 {name=l30 lab=VSS}
T {cascode, unit density} -60 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MRN L=0.75 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=N_REF_MID}
C {lab_pin.sym} 20 410 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -20 380 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 20 380 0 1 {name=l34 lab=VSS}
T {unit, 10 uA, long as MB1} -60 422 0 0 0.2 0.2 {}
T {input pairs} 260 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -980 0 0 {name=MTP L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -950 0 1 {name=l35 lab=TAIL_PS}
C {lab_pin.sym} 340 -1010 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 300 -980 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 340 -980 0 1 {name=l38 lab=VDD}
T {100 uA tail} 260 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -810 0 0 {name=MP1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -780 0 1 {name=l39 lab=FOLD_N1}
C {lab_pin.sym} 340 -840 0 1 {name=l40 lab=TAIL_P}
C {lab_pin.sym} 300 -810 0 0 {name=l41 lab=VDUMMY}
C {lab_pin.sym} 340 -810 0 1 {name=l42 lab=VDD}
T {lvt, lower input range} 260 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -640 0 0 {name=MP2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -610 0 1 {name=l43 lab=FOLD_N2}
C {lab_pin.sym} 340 -670 0 1 {name=l44 lab=TAIL_P}
C {lab_pin.sym} 300 -640 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} 340 -640 0 1 {name=l46 lab=VDD}
T {lvt, lower input range} 260 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -470 0 0 {name=MTN L=0.75 W=37.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -500 0 1 {name=l47 lab=TAIL_N}
C {lab_pin.sym} 340 -440 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 300 -470 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 340 -470 0 1 {name=l50 lab=VSS}
T {100 uA tail} 260 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -300 0 0 {name=MN1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l51 lab=FOLD_P1}
C {lab_pin.sym} 340 -270 0 1 {name=l52 lab=TAIL_N}
C {lab_pin.sym} 300 -300 0 0 {name=l53 lab=VDUMMY}
C {lab_pin.sym} 340 -300 0 1 {name=l54 lab=VSS}
T {lvt, upper input range} 260 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -130 0 0 {name=MN2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -160 0 1 {name=l55 lab=FOLD_P2}
C {lab_pin.sym} 340 -100 0 1 {name=l56 lab=TAIL_N}
C {lab_pin.sym} 300 -130 0 0 {name=l57 lab=VCTRL}
C {lab_pin.sym} 340 -130 0 1 {name=l58 lab=VSS}
T {lvt, upper input range} 260 -88 0 0 0.2 0.2 {}
T {folded cascode} 580 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -980 0 0 {name=MT1 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -950 0 1 {name=l59 lab=FOLD_P1}
C {lab_pin.sym} 660 -1010 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 620 -980 0 0 {name=l61 lab=MIRROR}
C {lab_pin.sym} 660 -980 0 1 {name=l62 lab=VDD}
T {regular Vt, long: low gm and Avt for offset} 580 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -810 0 0 {name=MT2 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -780 0 1 {name=l63 lab=FOLD_P2}
C {lab_pin.sym} 660 -840 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 620 -810 0 0 {name=l65 lab=MIRROR}
C {lab_pin.sym} 660 -810 0 1 {name=l66 lab=VDD}
T {regular Vt, long: low gm and Avt for offset} 580 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -640 0 0 {name=MTC1 L=1 W=75 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -610 0 1 {name=l67 lab=MIRROR}
C {lab_pin.sym} 660 -670 0 1 {name=l68 lab=FOLD_P1}
C {lab_pin.sym} 620 -640 0 0 {name=l69 lab=VBPC}
C {lab_pin.sym} 660 -640 0 1 {name=l70 lab=VDD}
T {density as MRPC} 580 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -470 0 0 {name=MTC2 L=1 W=75 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -440 0 1 {name=l71 lab=GP}
C {lab_pin.sym} 660 -500 0 1 {name=l72 lab=FOLD_P2}
C {lab_pin.sym} 620 -470 0 0 {name=l73 lab=VBPC}
C {lab_pin.sym} 660 -470 0 1 {name=l74 lab=VDD}
T {density as MRPC} 580 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=MBC1 L=0.5 W=37.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l75 lab=MIRROR}
C {lab_pin.sym} 660 -270 0 1 {name=l76 lab=FOLD_N1}
C {lab_pin.sym} 620 -300 0 0 {name=l77 lab=VBNC}
C {lab_pin.sym} 660 -300 0 1 {name=l78 lab=VSS}
T {density as MRNC} 580 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -130 0 0 {name=MBC2 L=0.5 W=37.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -160 0 1 {name=l79 lab=GN}
C {lab_pin.sym} 660 -100 0 1 {name=l80 lab=FOLD_N2}
C {lab_pin.sym} 620 -130 0 0 {name=l81 lab=VBNC}
C {lab_pin.sym} 660 -130 0 1 {name=l82 lab=VSS}
T {density as MRNC} 580 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=MB1 L=0.75 W=48.75 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 10 0 1 {name=l83 lab=FOLD_N1}
C {lab_pin.sym} 660 70 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 620 40 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 660 40 0 1 {name=l86 lab=VSS}
T {140 uA, long: low gm for offset} 580 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 210 0 0 {name=MB2 L=0.75 W=48.75 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 180 0 1 {name=l87 lab=FOLD_N2}
C {lab_pin.sym} 660 240 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 620 210 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 660 210 0 1 {name=l90 lab=VSS}
T {140 uA, long: low gm for offset} 580 252 0 0 0.2 0.2 {}
T {power-down clamps} 1220 -1100 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1300 -980 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -980 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 1340 -980 0 1 {name=l94 lab=ENB}
T {drives clamp gates only} 1220 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -810 0 0 {name=MHI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -780 0 1 {name=l95 lab=VBP}
C {lab_pin.sym} 1300 -840 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1260 -810 0 0 {name=l97 lab=EN}
C {lab_pin.sym} 1300 -810 0 1 {name=l98 lab=VDD}
T {minimum clamp, off when enabled} 1220 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -640 0 0 {name=MHI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -610 0 1 {name=l99 lab=VBPC}
C {lab_pin.sym} 1300 -670 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 1260 -640 0 0 {name=l101 lab=EN}
C {lab_pin.sym} 1300 -640 0 1 {name=l102 lab=VDD}
T {minimum clamp, off when enabled} 1220 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -470 0 0 {name=MHI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -440 0 1 {name=l103 lab=TAIL_PS}
C {lab_pin.sym} 1300 -500 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1260 -470 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 1300 -470 0 1 {name=l106 lab=VDD}
T {minimum clamp, off when enabled} 1220 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MHI4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -270 0 1 {name=l107 lab=TAIL_N}
C {lab_pin.sym} 1300 -330 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1260 -300 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 1300 -300 0 1 {name=l110 lab=VDD}
T {minimum clamp, off when enabled} 1220 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -130 0 0 {name=MHI5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 1 {name=l111 lab=MIRROR}
C {lab_pin.sym} 1300 -160 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1260 -130 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 1300 -130 0 1 {name=l114 lab=VDD}
T {minimum clamp, off when enabled} 1220 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 40 0 0 {name=MHI6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l115 lab=VDUMMY}
C {lab_pin.sym} 1300 10 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1260 40 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 1300 40 0 1 {name=l118 lab=VDD}
T {no Vds on lvt cascodes} 1220 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 210 0 0 {name=MLO1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 180 0 1 {name=l119 lab=VBN}
C {lab_pin.sym} 1300 240 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 1260 210 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 1300 210 0 1 {name=l122 lab=VSS}
T {minimum clamp, off when enabled} 1220 252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 380 0 0 {name=MLO2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 350 0 1 {name=l123 lab=VBNC}
C {lab_pin.sym} 1300 410 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1260 380 0 0 {name=l125 lab=ENB}
C {lab_pin.sym} 1300 380 0 1 {name=l126 lab=VSS}
T {minimum clamp, off when enabled} 1220 422 0 0 0.2 0.2 {}
T {wire loads} 1540 -1100 0 0 0.3 0.3 {}
C {capa.sym} 1600 -980 0 0 {name=Cw_VCTRL m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -1010 0 1 {name=l127 lab=VCTRL}
C {lab_pin.sym} 1600 -950 0 1 {name=l128 lab=VSS}
C {capa.sym} 1600 -860 0 0 {name=Cw_VDUMMY m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -890 0 1 {name=l129 lab=VDUMMY}
C {lab_pin.sym} 1600 -830 0 1 {name=l130 lab=VSS}
C {capa.sym} 1600 -740 0 0 {name=Cw_EN m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -770 0 1 {name=l131 lab=EN}
C {lab_pin.sym} 1600 -710 0 1 {name=l132 lab=VSS}
C {capa.sym} 1600 -620 0 0 {name=Cw_IBUF m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -650 0 1 {name=l133 lab=IBUF}
C {lab_pin.sym} 1600 -590 0 1 {name=l134 lab=VSS}
C {capa.sym} 1600 -500 0 0 {name=Cw_ENB m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -530 0 1 {name=l135 lab=ENB}
C {lab_pin.sym} 1600 -470 0 1 {name=l136 lab=VSS}
C {capa.sym} 1600 -380 0 0 {name=Cw_VBP m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -410 0 1 {name=l137 lab=VBP}
C {lab_pin.sym} 1600 -350 0 1 {name=l138 lab=VSS}
C {capa.sym} 1600 -260 0 0 {name=Cw_VBPC m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -290 0 1 {name=l139 lab=VBPC}
C {lab_pin.sym} 1600 -230 0 1 {name=l140 lab=VSS}
C {capa.sym} 1600 -140 0 0 {name=Cw_P_REF_MID m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -170 0 1 {name=l141 lab=P_REF_MID}
C {lab_pin.sym} 1600 -110 0 1 {name=l142 lab=VSS}
C {capa.sym} 1760 -980 0 0 {name=Cw_P_COPY_MID m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -1010 0 1 {name=l143 lab=P_COPY_MID}
C {lab_pin.sym} 1760 -950 0 1 {name=l144 lab=VSS}
C {capa.sym} 1760 -860 0 0 {name=Cw_VBNC m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -890 0 1 {name=l145 lab=VBNC}
C {lab_pin.sym} 1760 -830 0 1 {name=l146 lab=VSS}
C {capa.sym} 1760 -740 0 0 {name=Cw_VBN m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -770 0 1 {name=l147 lab=VBN}
C {lab_pin.sym} 1760 -710 0 1 {name=l148 lab=VSS}
C {capa.sym} 1760 -620 0 0 {name=Cw_N_REF_MID m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -650 0 1 {name=l149 lab=N_REF_MID}
C {lab_pin.sym} 1760 -590 0 1 {name=l150 lab=VSS}
C {capa.sym} 1760 -500 0 0 {name=Cw_TAIL_P m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -530 0 1 {name=l151 lab=TAIL_P}
C {lab_pin.sym} 1760 -470 0 1 {name=l152 lab=VSS}
C {capa.sym} 1760 -380 0 0 {name=Cw_TAIL_N m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -410 0 1 {name=l153 lab=TAIL_N}
C {lab_pin.sym} 1760 -350 0 1 {name=l154 lab=VSS}
C {capa.sym} 1760 -260 0 0 {name=Cw_FOLD_P1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -290 0 1 {name=l155 lab=FOLD_P1}
C {lab_pin.sym} 1760 -230 0 1 {name=l156 lab=VSS}
C {capa.sym} 1760 -140 0 0 {name=Cw_FOLD_P2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 -170 0 1 {name=l157 lab=FOLD_P2}
C {lab_pin.sym} 1760 -110 0 1 {name=l158 lab=VSS}
C {capa.sym} 1920 -980 0 0 {name=Cw_FOLD_N1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 -1010 0 1 {name=l159 lab=FOLD_N1}
C {lab_pin.sym} 1920 -950 0 1 {name=l160 lab=VSS}
C {capa.sym} 1920 -860 0 0 {name=Cw_FOLD_N2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 -890 0 1 {name=l161 lab=FOLD_N2}
C {lab_pin.sym} 1920 -830 0 1 {name=l162 lab=VSS}
C {capa.sym} 1920 -740 0 0 {name=Cw_MIRROR m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1920 -770 0 1 {name=l163 lab=MIRROR}
C {lab_pin.sym} 1920 -710 0 1 {name=l164 lab=VSS}
T {class-AB output} 1900 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -980 0 0 {name=MOP L=0.35 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -950 0 1 {name=l165 lab=VDUMMY}
C {lab_pin.sym} 1980 -1010 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1940 -980 0 0 {name=l167 lab=GP}
C {lab_pin.sym} 1980 -980 0 1 {name=l168 lab=VDD}
T {lvt so the replica stack fits 1.7 V at ss} 1900 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -810 0 0 {name=MON L=0.3 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -780 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1980 -840 0 1 {name=l170 lab=VDUMMY}
C {lab_pin.sym} 1940 -810 0 0 {name=l171 lab=GN}
C {lab_pin.sym} 1980 -810 0 1 {name=l172 lab=VSS}
T {sinks 175 uA and more} 1900 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -640 0 0 {name=MFP L=0.5 W=13.33 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -610 0 1 {name=l173 lab=GN}
C {lab_pin.sym} 1980 -670 0 1 {name=l174 lab=GP}
C {lab_pin.sym} 1940 -640 0 0 {name=l175 lab=VFP}
C {lab_pin.sym} 1980 -640 0 1 {name=l176 lab=VDD}
T {lvt floating bias, 4x MPR2, long and narrow for power-down leakage} 1900 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -470 0 0 {name=MFN L=0.3 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -440 0 1 {name=l177 lab=GN}
C {lab_pin.sym} 1980 -500 0 1 {name=l178 lab=GP}
C {lab_pin.sym} 1940 -470 0 0 {name=l179 lab=VFN}
C {lab_pin.sym} 1980 -470 0 1 {name=l180 lab=VSS}
T {lvt floating bias, 4x MNR2} 1900 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -300 0 0 {name=CCP model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 1 {name=l181 lab=VDUMMY}
C {lab_pin.sym} 1960 -270 0 1 {name=l182 lab=FOLD_P2}
T {4 pF, cascode compensation} 1900 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -130 0 0 {name=CCN model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 -160 0 1 {name=l183 lab=VDUMMY}
C {lab_pin.sym} 1960 -100 0 1 {name=l184 lab=FOLD_N2}
T {4 pF, cascode compensation} 1900 -88 0 0 0.2 0.2 {}
T {output stage bias} 2220 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -980 0 0 {name=MQP L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -950 0 1 {name=l185 lab=VFN}
C {lab_pin.sym} 2300 -1010 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 2260 -980 0 0 {name=l187 lab=VBP}
C {lab_pin.sym} 2300 -980 0 1 {name=l188 lab=VDD}
T {two unit copies} 2220 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -810 0 0 {name=MNR2 L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -780 0 1 {name=l189 lab=NQ1}
C {lab_pin.sym} 2300 -840 0 1 {name=l190 lab=VFN}
C {lab_pin.sym} 2260 -810 0 0 {name=l191 lab=VFN}
C {lab_pin.sym} 2300 -810 0 1 {name=l192 lab=VSS}
T {replica of MFN} 2220 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -640 0 0 {name=MNR1 L=0.3 W=5.333 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -610 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 2300 -670 0 1 {name=l194 lab=NQ1}
C {lab_pin.sym} 2260 -640 0 0 {name=l195 lab=NQ1}
C {lab_pin.sym} 2300 -640 0 1 {name=l196 lab=VSS}
T {replica of MON} 2220 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -470 0 0 {name=MQN L=0.75 W=7.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -440 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 2300 -500 0 1 {name=l198 lab=VFP}
C {lab_pin.sym} 2260 -470 0 0 {name=l199 lab=VBN}
C {lab_pin.sym} 2300 -470 0 1 {name=l200 lab=VSS}
T {two unit copies} 2220 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -300 0 0 {name=MPR2 L=0.5 W=3.333 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -270 0 1 {name=l201 lab=VFP}
C {lab_pin.sym} 2300 -330 0 1 {name=l202 lab=PQ1}
C {lab_pin.sym} 2260 -300 0 0 {name=l203 lab=VFP}
C {lab_pin.sym} 2300 -300 0 1 {name=l204 lab=VDD}
T {replica of MFP} 2220 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -130 0 0 {name=MPR1 L=0.35 W=7.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 -100 0 1 {name=l205 lab=PQ1}
C {lab_pin.sym} 2300 -160 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 2260 -130 0 0 {name=l207 lab=PQ1}
C {lab_pin.sym} 2300 -130 0 1 {name=l208 lab=VDD}
T {replica of MOP} 2220 -88 0 0 0.2 0.2 {}
T {output clamps} 2540 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -980 0 0 {name=MHI7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -950 0 1 {name=l209 lab=GP}
C {lab_pin.sym} 2620 -1010 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 2580 -980 0 0 {name=l211 lab=EN}
C {lab_pin.sym} 2620 -980 0 1 {name=l212 lab=VDD}
T {minimum clamp, off when enabled} 2540 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -810 0 0 {name=MHI8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -780 0 1 {name=l213 lab=VFP}
C {lab_pin.sym} 2620 -840 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2580 -810 0 0 {name=l215 lab=EN}
C {lab_pin.sym} 2620 -810 0 1 {name=l216 lab=VDD}
T {minimum clamp, off when enabled} 2540 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -640 0 0 {name=MLO3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -610 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 2620 -670 0 1 {name=l218 lab=GN}
C {lab_pin.sym} 2580 -640 0 0 {name=l219 lab=ENB}
C {lab_pin.sym} 2620 -640 0 1 {name=l220 lab=VSS}
T {minimum clamp, off when enabled} 2540 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -470 0 0 {name=MLO4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -440 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2620 -500 0 1 {name=l222 lab=VFN}
C {lab_pin.sym} 2580 -470 0 0 {name=l223 lab=ENB}
C {lab_pin.sym} 2620 -470 0 1 {name=l224 lab=VSS}
T {minimum clamp, off when enabled} 2540 -428 0 0 0.2 0.2 {}
C {capa.sym} 2860 -980 0 0 {name=Cw_GP m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -1010 0 1 {name=l225 lab=GP}
C {lab_pin.sym} 2860 -950 0 1 {name=l226 lab=VSS}
C {capa.sym} 2860 -860 0 0 {name=Cw_GN m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -890 0 1 {name=l227 lab=GN}
C {lab_pin.sym} 2860 -830 0 1 {name=l228 lab=VSS}
C {capa.sym} 2860 -740 0 0 {name=Cw_VFP m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -770 0 1 {name=l229 lab=VFP}
C {lab_pin.sym} 2860 -710 0 1 {name=l230 lab=VSS}
C {capa.sym} 2860 -620 0 0 {name=Cw_VFN m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -650 0 1 {name=l231 lab=VFN}
C {lab_pin.sym} 2860 -590 0 1 {name=l232 lab=VSS}
C {capa.sym} 2860 -500 0 0 {name=Cw_NQ1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -530 0 1 {name=l233 lab=NQ1}
C {lab_pin.sym} 2860 -470 0 1 {name=l234 lab=VSS}
C {capa.sym} 2860 -380 0 0 {name=Cw_PQ1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2860 -410 0 1 {name=l235 lab=PQ1}
C {lab_pin.sym} 2860 -350 0 1 {name=l236 lab=VSS}
T {wake-up parking} 3120 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -980 0 0 {name=MSWT L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -1010 0 1 {name=l300 lab=TAIL_PS}
C {lab_pin.sym} 3220 -950 0 1 {name=l301 lab=TAIL_P}
C {lab_pin.sym} 3180 -980 0 0 {name=l302 lab=ENB}
C {lab_pin.sym} 3220 -980 0 1 {name=l303 lab=VDD}
T {tail switch, stops MTP leaking into VCTRL} 3140 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -810 0 0 {name=MPKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -840 0 1 {name=l304 lab=TAIL_P}
C {lab_pin.sym} 3220 -780 0 1 {name=l305 lab=VCTRL}
C {lab_pin.sym} 3180 -810 0 0 {name=l306 lab=ENB}
C {lab_pin.sym} 3220 -810 0 1 {name=l307 lab=VSS}
T {parks TAIL_P at VCTRL, off when enabled} 3140 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -640 0 0 {name=MPKP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -670 0 1 {name=l308 lab=VCTRL}
C {lab_pin.sym} 3220 -610 0 1 {name=l309 lab=TAIL_P}
C {lab_pin.sym} 3180 -640 0 0 {name=l310 lab=EN}
C {lab_pin.sym} 3220 -640 0 1 {name=l311 lab=VDD}
T {parks TAIL_P at VCTRL, off when enabled} 3140 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -470 0 0 {name=MLO5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -500 0 1 {name=l312 lab=FOLD_N1}
C {lab_pin.sym} 3220 -440 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 3180 -470 0 0 {name=l314 lab=ENB}
C {lab_pin.sym} 3220 -470 0 1 {name=l315 lab=VSS}
T {minimum clamp, off when enabled} 3140 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -300 0 0 {name=MLO6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l316 lab=FOLD_N2}
C {lab_pin.sym} 3220 -270 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 3180 -300 0 0 {name=l318 lab=ENB}
C {lab_pin.sym} 3220 -300 0 1 {name=l319 lab=VSS}
T {minimum clamp, off when enabled} 3140 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -130 0 0 {name=CB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -160 0 1 {name=l320 lab=VCTRL}
C {lab_pin.sym} 3200 -100 0 1 {name=l321 lab=TAIL_P}
T {about 50 fF, nulls the wake-up charge of input pair and VCO on the filter} 3140 -88 0 0 0.2 0.2 {}
C {capa.sym} 3500 -980 0 0 {name=Cw_TAIL_PS m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3500 -1010 0 1 {name=l322 lab=TAIL_PS}
C {lab_pin.sym} 3500 -950 0 1 {name=l323 lab=VSS}
