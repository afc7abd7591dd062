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
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MRN L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l31 lab=N_REF_MID}
C {lab_pin.sym} 20 410 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -20 380 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 20 380 0 1 {name=l34 lab=VSS}
T {unit, 10 uA} -60 422 0 0 0.2 0.2 {}
T {input pairs} 260 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -980 0 0 {name=MTP L=0.5 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -950 0 1 {name=l35 lab=TAIL_P}
C {lab_pin.sym} 340 -1010 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 300 -980 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 340 -980 0 1 {name=l38 lab=VDD}
T {115 uA tail} 260 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -810 0 0 {name=MP1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -780 0 1 {name=l39 lab=FOLD_N1}
C {lab_pin.sym} 340 -840 0 1 {name=l40 lab=TAIL_P}
C {lab_pin.sym} 300 -810 0 0 {name=l41 lab=VCTRL}
C {lab_pin.sym} 340 -810 0 1 {name=l42 lab=VDD}
T {lvt, lower input range} 260 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -640 0 0 {name=MP2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -610 0 1 {name=l43 lab=FOLD_N2}
C {lab_pin.sym} 340 -670 0 1 {name=l44 lab=TAIL_P}
C {lab_pin.sym} 300 -640 0 0 {name=l45 lab=VDUMMY}
C {lab_pin.sym} 340 -640 0 1 {name=l46 lab=VDD}
T {lvt, lower input range} 260 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -470 0 0 {name=MTN L=0.5 W=27.5 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -500 0 1 {name=l47 lab=TAIL_N}
C {lab_pin.sym} 340 -440 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 300 -470 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 340 -470 0 1 {name=l50 lab=VSS}
T {115 uA tail} 260 -428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -300 0 0 {name=MN1 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l51 lab=FOLD_P1}
C {lab_pin.sym} 340 -270 0 1 {name=l52 lab=TAIL_N}
C {lab_pin.sym} 300 -300 0 0 {name=l53 lab=VCTRL}
C {lab_pin.sym} 340 -300 0 1 {name=l54 lab=VSS}
T {lvt, upper input range} 260 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -130 0 0 {name=MN2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -160 0 1 {name=l55 lab=FOLD_P2}
C {lab_pin.sym} 340 -100 0 1 {name=l56 lab=TAIL_N}
C {lab_pin.sym} 300 -130 0 0 {name=l57 lab=VDUMMY}
C {lab_pin.sym} 340 -130 0 1 {name=l58 lab=VSS}
T {lvt, upper input range} 260 -88 0 0 0.2 0.2 {}
T {folded cascode} 580 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -980 0 0 {name=MT1 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -950 0 1 {name=l59 lab=FOLD_P1}
C {lab_pin.sym} 660 -1010 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 620 -980 0 0 {name=l61 lab=MIRROR}
C {lab_pin.sym} 660 -980 0 1 {name=l62 lab=VDD}
T {short, keeps mirror pole high} 580 -938 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -810 0 0 {name=MT2 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -780 0 1 {name=l63 lab=FOLD_P2}
C {lab_pin.sym} 660 -840 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 620 -810 0 0 {name=l65 lab=MIRROR}
C {lab_pin.sym} 660 -810 0 1 {name=l66 lab=VDD}
T {short, keeps mirror pole high} 580 -768 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -640 0 0 {name=MTC1 L=1 W=75 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -610 0 1 {name=l67 lab=MIRROR}
C {lab_pin.sym} 660 -670 0 1 {name=l68 lab=FOLD_P1}
C {lab_pin.sym} 620 -640 0 0 {name=l69 lab=VBPC}
C {lab_pin.sym} 660 -640 0 1 {name=l70 lab=VDD}
T {density as MRPC} 580 -598 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -470 0 0 {name=MTC2 L=1 W=75 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -440 0 1 {name=l71 lab=VDUMMY}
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
C {lab_pin.sym} 660 -160 0 1 {name=l79 lab=VDUMMY}
C {lab_pin.sym} 660 -100 0 1 {name=l80 lab=FOLD_N2}
C {lab_pin.sym} 620 -130 0 0 {name=l81 lab=VBNC}
C {lab_pin.sym} 660 -130 0 1 {name=l82 lab=VSS}
T {density as MRNC} 580 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=MB1 L=0.5 W=55 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 10 0 1 {name=l83 lab=FOLD_N1}
C {lab_pin.sym} 660 70 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 620 40 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 660 40 0 1 {name=l86 lab=VSS}
T {225 uA, both tails fold here} 580 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 210 0 0 {name=MB2 L=0.5 W=55 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 180 0 1 {name=l87 lab=FOLD_N2}
C {lab_pin.sym} 660 240 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 620 210 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 660 210 0 1 {name=l90 lab=VSS}
T {225 uA, both tails fold here} 580 252 0 0 0.2 0.2 {}
T {compensation} 900 -1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -980 0 0 {name=CC model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -1010 0 1 {name=l91 lab=VDUMMY}
C {lab_pin.sym} 960 -950 0 1 {name=l92 lab=VSS}
T {3 pF, dominant pole} 900 -938 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1300 -440 0 1 {name=l103 lab=TAIL_P}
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
