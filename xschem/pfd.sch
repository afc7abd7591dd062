v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch  --  phase-frequency detector with NAND reset
------------------------------------------------------------} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=REF}
C {ipin.sym} -500 -670 0 0 {name=p2 lab=FB}
C {ipin.sym} -500 -640 0 0 {name=p3 lab=EN}
C {opin.sym} -500 -610 0 0 {name=p4 lab=UP}
C {opin.sym} -500 -580 0 0 {name=p5 lab=UPB}
C {opin.sym} -500 -550 0 0 {name=p6 lab=DN}
C {opin.sym} -500 -520 0 0 {name=p7 lab=DNB}
C {iopin.sym} -500 -490 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -460 0 0 {name=p9 lab=VSS}
T {REF flop} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1U L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 -570 0 1 {name=l10 lab=CKU}
C {lab_pin.sym} -20 -600 0 0 {name=l11 lab=REF}
C {lab_pin.sym} 20 -630 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l13 lab=VDD}
T {input inverter, light load} 30 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN1U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -530 0 1 {name=l14 lab=CKU}
C {lab_pin.sym} -20 -500 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 20 -470 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l17 lab=VSS}
T {input inverter, light load} 30 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MP2U L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 270 -570 0 1 {name=l18 lab=XU}
C {lab_pin.sym} 230 -600 0 0 {name=l19 lab=RSTB}
C {lab_pin.sym} 270 -630 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 270 -600 0 1 {name=l21 lab=VDD}
T {short L, flat over PVT} 280 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -500 0 0 {name=MN2U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 270 -530 0 1 {name=l22 lab=XU}
C {lab_pin.sym} 230 -500 0 0 {name=l23 lab=RSTB}
C {lab_pin.sym} 270 -470 0 1 {name=l24 lab=SU}
C {lab_pin.sym} 270 -500 0 1 {name=l25 lab=VSS}
T {precharge, not critical} 280 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=MN3U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 270 -430 0 1 {name=l26 lab=SU}
C {lab_pin.sym} 230 -400 0 0 {name=l27 lab=CKU}
C {lab_pin.sym} 270 -370 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 270 -400 0 1 {name=l29 lab=VSS}
T {precharge, not critical} 280 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MP3U L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 -570 0 1 {name=l30 lab=HU}
C {lab_pin.sym} 480 -600 0 0 {name=l31 lab=XU}
C {lab_pin.sym} 520 -630 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 520 -600 0 1 {name=l33 lab=VDD}
T {stacked, fast set edge} 530 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MP4U L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 -470 0 1 {name=l34 lab=YU}
C {lab_pin.sym} 480 -500 0 0 {name=l35 lab=CKU}
C {lab_pin.sym} 520 -530 0 1 {name=l36 lab=HU}
C {lab_pin.sym} 520 -500 0 1 {name=l37 lab=VDD}
T {stacked, fast set edge} 530 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MN4U L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 -430 0 1 {name=l38 lab=YU}
C {lab_pin.sym} 480 -400 0 0 {name=l39 lab=XU}
C {lab_pin.sym} 520 -370 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 520 -400 0 1 {name=l41 lab=VSS}
T {ends pulse, sets width} 530 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -600 0 0 {name=MP5U L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 770 -570 0 1 {name=l42 lab=QBU}
C {lab_pin.sym} 730 -600 0 0 {name=l43 lab=YU}
C {lab_pin.sym} 770 -630 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 770 -600 0 1 {name=l45 lab=VDD}
T {UP edges track UPB} 780 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -500 0 0 {name=MN5U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 770 -530 0 1 {name=l46 lab=QBU}
C {lab_pin.sym} 730 -500 0 0 {name=l47 lab=YU}
C {lab_pin.sym} 770 -470 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 770 -500 0 1 {name=l49 lab=VSS}
T {UP edges track UPB} 780 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MP6U L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 -570 0 1 {name=l50 lab=UP}
C {lab_pin.sym} 980 -600 0 0 {name=l51 lab=QBU}
C {lab_pin.sym} 1020 -630 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1020 -600 0 1 {name=l53 lab=VDD}
T {switch drivers plus window} 1030 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MN6U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 -530 0 1 {name=l54 lab=UP}
C {lab_pin.sym} 980 -500 0 0 {name=l55 lab=QBU}
C {lab_pin.sym} 1020 -470 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1020 -500 0 1 {name=l57 lab=VSS}
T {switch drivers plus window} 1030 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -350 0 0 {name=MN7U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 770 -380 0 1 {name=l58 lab=TU}
C {lab_pin.sym} 730 -350 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 770 -320 0 1 {name=l60 lab=YU}
C {lab_pin.sym} 770 -350 0 1 {name=l61 lab=VSS}
T {always-on pass gate, delay match} 780 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -250 0 0 {name=MP7U L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 770 -220 0 1 {name=l62 lab=TU}
C {lab_pin.sym} 730 -250 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 770 -280 0 1 {name=l64 lab=YU}
C {lab_pin.sym} 770 -250 0 1 {name=l65 lab=VDD}
T {always-on pass gate, delay match} 780 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=MP8U L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 -320 0 1 {name=l66 lab=UPB}
C {lab_pin.sym} 980 -350 0 0 {name=l67 lab=TU}
C {lab_pin.sym} 1020 -380 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1020 -350 0 1 {name=l69 lab=VDD}
T {switch drivers} 1030 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MN8U L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 -280 0 1 {name=l70 lab=UPB}
C {lab_pin.sym} 980 -250 0 0 {name=l71 lab=TU}
C {lab_pin.sym} 1020 -220 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1020 -250 0 1 {name=l73 lab=VSS}
T {fast fall, full UPB pulse} 1030 -305 0 0 0.2 0.2 {}
C {capa.sym} 1300 -500 0 0 {name=Cw_REF m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 -530 0 0 {name=l74 lab=REF}
C {lab_pin.sym} 1300 -470 0 0 {name=l75 lab=VSS}
C {capa.sym} 1420 -500 0 0 {name=Cw_CKU m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 -530 0 0 {name=l76 lab=CKU}
C {lab_pin.sym} 1420 -470 0 0 {name=l77 lab=VSS}
C {capa.sym} 1540 -500 0 0 {name=Cw_XU m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 -530 0 0 {name=l78 lab=XU}
C {lab_pin.sym} 1540 -470 0 0 {name=l79 lab=VSS}
C {capa.sym} 1660 -500 0 0 {name=Cw_SU m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1660 -530 0 0 {name=l80 lab=SU}
C {lab_pin.sym} 1660 -470 0 0 {name=l81 lab=VSS}
C {capa.sym} 1780 -500 0 0 {name=Cw_HU m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1780 -530 0 0 {name=l82 lab=HU}
C {lab_pin.sym} 1780 -470 0 0 {name=l83 lab=VSS}
C {capa.sym} 1900 -500 0 0 {name=Cw_YU m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 -530 0 0 {name=l84 lab=YU}
C {lab_pin.sym} 1900 -470 0 0 {name=l85 lab=VSS}
C {capa.sym} 2020 -500 0 0 {name=Cw_QBU m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 -530 0 0 {name=l86 lab=QBU}
C {lab_pin.sym} 2020 -470 0 0 {name=l87 lab=VSS}
C {capa.sym} 2140 -500 0 0 {name=Cw_TU m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2140 -530 0 0 {name=l88 lab=TU}
C {lab_pin.sym} 2140 -470 0 0 {name=l89 lab=VSS}
C {capa.sym} 2260 -500 0 0 {name=Cw_UP m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2260 -530 0 0 {name=l90 lab=UP}
C {lab_pin.sym} 2260 -470 0 0 {name=l91 lab=VSS}
C {capa.sym} 2380 -500 0 0 {name=Cw_UPB m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 -530 0 0 {name=l92 lab=UPB}
C {lab_pin.sym} 2380 -470 0 0 {name=l93 lab=VSS}
T {FB flop} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1D L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 30 0 1 {name=l94 lab=CKD}
C {lab_pin.sym} -20 0 0 0 {name=l95 lab=FB}
C {lab_pin.sym} 20 -30 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l97 lab=VDD}
T {input inverter, light load} 30 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 70 0 1 {name=l98 lab=CKD}
C {lab_pin.sym} -20 100 0 0 {name=l99 lab=FB}
C {lab_pin.sym} 20 130 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l101 lab=VSS}
T {input inverter, light load} 30 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP2D L=0.15 W=0.96 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 270 30 0 1 {name=l102 lab=XD}
C {lab_pin.sym} 230 0 0 0 {name=l103 lab=RSTB}
C {lab_pin.sym} 270 -30 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l105 lab=VDD}
T {short L, flat over PVT} 280 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=MN2D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 270 70 0 1 {name=l106 lab=XD}
C {lab_pin.sym} 230 100 0 0 {name=l107 lab=RSTB}
C {lab_pin.sym} 270 130 0 1 {name=l108 lab=SD}
C {lab_pin.sym} 270 100 0 1 {name=l109 lab=VSS}
T {precharge, not critical} 280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MN3D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 270 170 0 1 {name=l110 lab=SD}
C {lab_pin.sym} 230 200 0 0 {name=l111 lab=CKD}
C {lab_pin.sym} 270 230 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 270 200 0 1 {name=l113 lab=VSS}
T {precharge, not critical} 280 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP3D L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 30 0 1 {name=l114 lab=HD}
C {lab_pin.sym} 480 0 0 0 {name=l115 lab=XD}
C {lab_pin.sym} 520 -30 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l117 lab=VDD}
T {stacked, fast set edge} 530 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP4D L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 130 0 1 {name=l118 lab=YD}
C {lab_pin.sym} 480 100 0 0 {name=l119 lab=CKD}
C {lab_pin.sym} 520 70 0 1 {name=l120 lab=HD}
C {lab_pin.sym} 520 100 0 1 {name=l121 lab=VDD}
T {stacked, fast set edge} 530 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN4D L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 170 0 1 {name=l122 lab=YD}
C {lab_pin.sym} 480 200 0 0 {name=l123 lab=XD}
C {lab_pin.sym} 520 230 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l125 lab=VSS}
T {ends pulse, sets width} 530 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MP5D L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 770 30 0 1 {name=l126 lab=QBD}
C {lab_pin.sym} 730 0 0 0 {name=l127 lab=YD}
C {lab_pin.sym} 770 -30 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 770 0 0 1 {name=l129 lab=VDD}
T {DN edges track DNB} 780 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MN5D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 770 70 0 1 {name=l130 lab=QBD}
C {lab_pin.sym} 730 100 0 0 {name=l131 lab=YD}
C {lab_pin.sym} 770 130 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 770 100 0 1 {name=l133 lab=VSS}
T {DN edges track DNB} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP6D L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 30 0 1 {name=l134 lab=DN}
C {lab_pin.sym} 980 0 0 0 {name=l135 lab=QBD}
C {lab_pin.sym} 1020 -30 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l137 lab=VDD}
T {switch drivers plus window} 1030 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN6D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 70 0 1 {name=l138 lab=DN}
C {lab_pin.sym} 980 100 0 0 {name=l139 lab=QBD}
C {lab_pin.sym} 1020 130 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l141 lab=VSS}
T {switch drivers plus window} 1030 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 250 0 0 {name=MN7D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 770 220 0 1 {name=l142 lab=TD}
C {lab_pin.sym} 730 250 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 770 280 0 1 {name=l144 lab=YD}
C {lab_pin.sym} 770 250 0 1 {name=l145 lab=VSS}
T {always-on pass gate, delay match} 780 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 350 0 0 {name=MP7D L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 770 380 0 1 {name=l146 lab=TD}
C {lab_pin.sym} 730 350 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 770 320 0 1 {name=l148 lab=YD}
C {lab_pin.sym} 770 350 0 1 {name=l149 lab=VDD}
T {always-on pass gate, delay match} 780 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MP8D L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1020 280 0 1 {name=l150 lab=DNB}
C {lab_pin.sym} 980 250 0 0 {name=l151 lab=TD}
C {lab_pin.sym} 1020 220 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l153 lab=VDD}
T {switch drivers} 1030 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MN8D L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1020 320 0 1 {name=l154 lab=DNB}
C {lab_pin.sym} 980 350 0 0 {name=l155 lab=TD}
C {lab_pin.sym} 1020 380 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1020 350 0 1 {name=l157 lab=VSS}
T {fast fall, full DNB pulse} 1030 295 0 0 0.2 0.2 {}
C {capa.sym} 1300 100 0 0 {name=Cw_FB m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 70 0 0 {name=l158 lab=FB}
C {lab_pin.sym} 1300 130 0 0 {name=l159 lab=VSS}
C {capa.sym} 1420 100 0 0 {name=Cw_CKD m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1420 70 0 0 {name=l160 lab=CKD}
C {lab_pin.sym} 1420 130 0 0 {name=l161 lab=VSS}
C {capa.sym} 1540 100 0 0 {name=Cw_XD m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 70 0 0 {name=l162 lab=XD}
C {lab_pin.sym} 1540 130 0 0 {name=l163 lab=VSS}
C {capa.sym} 1660 100 0 0 {name=Cw_SD m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1660 70 0 0 {name=l164 lab=SD}
C {lab_pin.sym} 1660 130 0 0 {name=l165 lab=VSS}
C {capa.sym} 1780 100 0 0 {name=Cw_HD m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1780 70 0 0 {name=l166 lab=HD}
C {lab_pin.sym} 1780 130 0 0 {name=l167 lab=VSS}
C {capa.sym} 1900 100 0 0 {name=Cw_YD m=1 value=1.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 70 0 0 {name=l168 lab=YD}
C {lab_pin.sym} 1900 130 0 0 {name=l169 lab=VSS}
C {capa.sym} 2020 100 0 0 {name=Cw_QBD m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2020 70 0 0 {name=l170 lab=QBD}
C {lab_pin.sym} 2020 130 0 0 {name=l171 lab=VSS}
C {capa.sym} 2140 100 0 0 {name=Cw_TD m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2140 70 0 0 {name=l172 lab=TD}
C {lab_pin.sym} 2140 130 0 0 {name=l173 lab=VSS}
C {capa.sym} 2260 100 0 0 {name=Cw_DN m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2260 70 0 0 {name=l174 lab=DN}
C {lab_pin.sym} 2260 130 0 0 {name=l175 lab=VSS}
C {capa.sym} 2380 100 0 0 {name=Cw_DNB m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2380 70 0 0 {name=l176 lab=DNB}
C {lab_pin.sym} 2380 130 0 0 {name=l177 lab=VSS}
T {reset gate} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP21 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 20 630 0 1 {name=l178 lab=ENB}
C {lab_pin.sym} -20 600 0 0 {name=l179 lab=EN}
C {lab_pin.sym} 20 570 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l181 lab=VDD}
T {static, not critical} 30 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 670 0 1 {name=l182 lab=ENB}
C {lab_pin.sym} -20 700 0 0 {name=l183 lab=EN}
C {lab_pin.sym} 20 730 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l185 lab=VSS}
T {static, not critical} 30 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MP22 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 270 630 0 1 {name=l186 lab=SE}
C {lab_pin.sym} 230 600 0 0 {name=l187 lab=ENB}
C {lab_pin.sym} 270 570 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 270 600 0 1 {name=l189 lab=VDD}
T {recovery only} 280 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MP23 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 520 630 0 1 {name=l190 lab=RSTB}
C {lab_pin.sym} 480 600 0 0 {name=l191 lab=YU}
C {lab_pin.sym} 520 570 0 1 {name=l192 lab=SE}
C {lab_pin.sym} 520 600 0 1 {name=l193 lab=VDD}
T {recovery only} 530 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=MP24 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 770 630 0 1 {name=l194 lab=RSTB}
C {lab_pin.sym} 730 600 0 0 {name=l195 lab=YD}
C {lab_pin.sym} 770 570 0 1 {name=l196 lab=SE}
C {lab_pin.sym} 770 600 0 1 {name=l197 lab=VDD}
T {recovery only} 780 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 750 0 0 {name=MN22 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 270 720 0 1 {name=l198 lab=RSTB}
C {lab_pin.sym} 230 750 0 0 {name=l199 lab=YU}
C {lab_pin.sym} 270 780 0 1 {name=l200 lab=SM}
C {lab_pin.sym} 270 750 0 1 {name=l201 lab=VSS}
T {wide NAND, short reset fall} 280 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 850 0 0 {name=MN23 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 270 820 0 1 {name=l202 lab=SM}
C {lab_pin.sym} 230 850 0 0 {name=l203 lab=YD}
C {lab_pin.sym} 270 880 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 270 850 0 1 {name=l205 lab=VSS}
T {wide NAND, short reset fall} 280 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MN24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 520 770 0 1 {name=l206 lab=RSTB}
C {lab_pin.sym} 480 800 0 0 {name=l207 lab=ENB}
C {lab_pin.sym} 520 830 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l209 lab=VSS}
T {holds reset, static} 530 745 0 0 0.2 0.2 {}
C {capa.sym} 1000 950 0 0 {name=Cw_EN m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 920 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 1000 980 0 0 {name=l211 lab=VSS}
C {capa.sym} 1120 950 0 0 {name=Cw_ENB m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 920 0 0 {name=l212 lab=ENB}
C {lab_pin.sym} 1120 980 0 0 {name=l213 lab=VSS}
C {capa.sym} 1240 950 0 0 {name=Cw_SE m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1240 920 0 0 {name=l214 lab=SE}
C {lab_pin.sym} 1240 980 0 0 {name=l215 lab=VSS}
C {capa.sym} 1360 950 0 0 {name=Cw_SM m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 920 0 0 {name=l216 lab=SM}
C {lab_pin.sym} 1360 980 0 0 {name=l217 lab=VSS}
C {capa.sym} 1480 950 0 0 {name=Cw_RSTB m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1480 920 0 0 {name=l218 lab=RSTB}
C {lab_pin.sym} 1480 980 0 0 {name=l219 lab=VSS}
