v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=CLK}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=RSTB}
C {opin.sym} -300 -360 0 0 {name=p8 lab=Q}
C {opin.sym} -300 -340 0 0 {name=p9 lab=QB}
C {iopin.sym} -300 -320 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=VSS}
T {------------------------------------------------------------
tspc_div2.sch  TSPC divide-by-2 with reset
------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
T {While RSTB is low X and QBI are pulled high and the input pull-down is open, so Q stays low with the clock
running and draws no DC current. Y evaluates low during reset, so release in either clock phase gives
the first Q rising edge on the next CLK rising edge. With CLK low every node rests at a rail.} 0 0 0 0 0.25 0.25 {}
T {----------------------------------------
input stage, X = not QBI while CLK low
----------------------------------------} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 440 0 0 {name=l2 lab=QBI}
C {lab_pin.sym} 20 410 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l4 lab=VDD}
T {stacked pull-up, 2x} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 440 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 470 0 1 {name=l5 lab=X}
C {lab_pin.sym} 200 440 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 240 410 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 240 440 0 1 {name=l8 lab=VDD}
T {stacked pull-up, 2x} 250 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 440 0 0 {name=MNR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l9 lab=X}
C {lab_pin.sym} 420 440 0 0 {name=l10 lab=RSTB}
C {lab_pin.sym} 460 470 0 1 {name=l11 lab=N4}
C {lab_pin.sym} 460 440 0 1 {name=l12 lab=VSS}
T {reset opens pull-down} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 410 0 1 {name=l13 lab=N4}
C {lab_pin.sym} 640 440 0 0 {name=l14 lab=QBI}
C {lab_pin.sym} 680 470 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 680 440 0 1 {name=l16 lab=VSS}
T {stacked with MNR} 690 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 440 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l17 lab=X}
C {lab_pin.sym} 860 440 0 0 {name=l18 lab=RSTB}
C {lab_pin.sym} 900 410 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 900 440 0 1 {name=l20 lab=VDD}
T {minimum reset pull-up} 910 480 0 0 0.2 0.2 {}
T {----------------------------------------
precharge and evaluate
----------------------------------------} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MP4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l21 lab=Y}
C {lab_pin.sym} -20 880 0 0 {name=l22 lab=CLK}
C {lab_pin.sym} 20 850 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l24 lab=VDD}
T {precharge in half period} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 880 0 0 {name=MN6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 850 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 200 880 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 240 910 0 1 {name=l27 lab=N2}
C {lab_pin.sym} 240 880 0 1 {name=l28 lab=VSS}
T {stacked evaluate} 250 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 880 0 0 {name=MN5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 850 0 1 {name=l29 lab=N2}
C {lab_pin.sym} 420 880 0 0 {name=l30 lab=X}
C {lab_pin.sym} 460 910 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 460 880 0 1 {name=l32 lab=VSS}
T {stacked evaluate} 470 920 0 0 0.2 0.2 {}
T {----------------------------------------
output latch
----------------------------------------} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l33 lab=QBI}
C {lab_pin.sym} -20 1320 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 20 1290 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1320 0 1 {name=l36 lab=VDD}
T {2x NMOS} 30 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1320 0 0 {name=MN8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1290 0 1 {name=l37 lab=QBI}
C {lab_pin.sym} 200 1320 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 240 1350 0 1 {name=l39 lab=N3}
C {lab_pin.sym} 240 1320 0 1 {name=l40 lab=VSS}
T {stacked pull-down} 250 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1320 0 0 {name=MN9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1290 0 1 {name=l41 lab=N3}
C {lab_pin.sym} 420 1320 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 460 1350 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 460 1320 0 1 {name=l44 lab=VSS}
T {stacked pull-down} 470 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1320 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1350 0 1 {name=l45 lab=QBI}
C {lab_pin.sym} 640 1320 0 0 {name=l46 lab=RSTB}
C {lab_pin.sym} 680 1290 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 680 1320 0 1 {name=l48 lab=VDD}
T {minimum reset pull-up} 690 1360 0 0 0.2 0.2 {}
T {----------------------------------------
outputs
----------------------------------------} 0 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPQ L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l49 lab=Q}
C {lab_pin.sym} -20 1760 0 0 {name=l50 lab=QBI}
C {lab_pin.sym} 20 1730 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l52 lab=VDD}
T {drives next stage clock} 30 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1760 0 0 {name=MNQ L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1730 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 200 1760 0 0 {name=l54 lab=QBI}
C {lab_pin.sym} 240 1790 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 240 1760 0 1 {name=l56 lab=VSS}
T {drives next stage clock} 250 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1760 0 0 {name=MPQB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1790 0 1 {name=l57 lab=QB}
C {lab_pin.sym} 420 1760 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 460 1730 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 460 1760 0 1 {name=l60 lab=VDD}
T {light load only} 470 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1760 0 0 {name=MNQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1730 0 1 {name=l61 lab=QB}
C {lab_pin.sym} 640 1760 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 680 1790 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 680 1760 0 1 {name=l64 lab=VSS}
T {light load only} 690 1800 0 0 0.2 0.2 {}
T {----------------------------------------
wire loads
----------------------------------------} 0 1960 0 0 0.3 0.3 {}
C {capa.sym} 0 2200 0 0 {name=Cw_clk m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 1 {name=l65 lab=CLK}
C {lab_pin.sym} 0 2230 0 1 {name=l66 lab=VSS}
C {capa.sym} 220 2200 0 0 {name=Cw_rstb m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 2170 0 1 {name=l67 lab=RSTB}
C {lab_pin.sym} 220 2230 0 1 {name=l68 lab=VSS}
C {capa.sym} 440 2200 0 0 {name=Cw_q m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 2170 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 440 2230 0 1 {name=l70 lab=VSS}
C {capa.sym} 660 2200 0 0 {name=Cw_qb m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 2170 0 1 {name=l71 lab=QB}
C {lab_pin.sym} 660 2230 0 1 {name=l72 lab=VSS}
C {capa.sym} 880 2200 0 0 {name=Cw_qbi m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 2170 0 1 {name=l73 lab=QBI}
C {lab_pin.sym} 880 2230 0 1 {name=l74 lab=VSS}
C {capa.sym} 1100 2200 0 0 {name=Cw_x m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 2170 0 1 {name=l75 lab=X}
C {lab_pin.sym} 1100 2230 0 1 {name=l76 lab=VSS}
C {capa.sym} 1320 2200 0 0 {name=Cw_y m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2170 0 1 {name=l77 lab=Y}
C {lab_pin.sym} 1320 2230 0 1 {name=l78 lab=VSS}
C {capa.sym} 1540 2200 0 0 {name=Cw_n1 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 2170 0 1 {name=l79 lab=N1}
C {lab_pin.sym} 1540 2230 0 1 {name=l80 lab=VSS}
C {capa.sym} 0 2420 0 0 {name=Cw_n2 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2390 0 1 {name=l81 lab=N2}
C {lab_pin.sym} 0 2450 0 1 {name=l82 lab=VSS}
C {capa.sym} 220 2420 0 0 {name=Cw_n3 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 2390 0 1 {name=l83 lab=N3}
C {lab_pin.sym} 220 2450 0 1 {name=l84 lab=VSS}
C {capa.sym} 440 2420 0 0 {name=Cw_n4 m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 2390 0 1 {name=l85 lab=N4}
C {lab_pin.sym} 440 2450 0 1 {name=l86 lab=VSS}
