v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=RING}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=EN}
C {opin.sym} -300 -360 0 0 {name=p8 lab=OUT}
C {opin.sym} -300 -340 0 0 {name=p9 lab=DIVCLK}
C {iopin.sym} -300 -320 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=VSS}
T {------------------------------------------------------------
vco_buffer.sch  VCO output and divider clock buffers
------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
T {RING only reaches the ring supply (about 1.4 V). Each chain therefore starts with an inverter whose
strong NMOS sets the trip point near VR/2 and overpowers the partly open PMOS. EN is applied in the
second stage, where the swing is full. With EN low RING is held at VDD by the VCO, OUT rests high
and DIVCLK rests low.} 0 0 0 0 0.25 0.25 {}
T {----------------------------------------
enable
----------------------------------------} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 440 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 410 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l4 lab=VDD}
T {minimum inverter} 30 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 440 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 200 440 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 240 470 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 440 0 1 {name=l8 lab=VSS}
T {minimum inverter} 250 480 0 0 0.2 0.2 {}
T {----------------------------------------
OUT chain
----------------------------------------} 0 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPO1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l9 lab=O1}
C {lab_pin.sym} -20 880 0 0 {name=l10 lab=RING}
C {lab_pin.sym} 20 850 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l12 lab=VDD}
T {trip point near VR/2} 30 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 880 0 0 {name=MNO1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 850 0 1 {name=l13 lab=O1}
C {lab_pin.sym} 200 880 0 0 {name=l14 lab=RING}
C {lab_pin.sym} 240 910 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 240 880 0 1 {name=l16 lab=VSS}
T {trip point near VR/2} 250 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 880 0 0 {name=MPO2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 910 0 1 {name=l17 lab=O2}
C {lab_pin.sym} 420 880 0 0 {name=l18 lab=O1}
C {lab_pin.sym} 460 850 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 460 880 0 1 {name=l20 lab=VDD}
T {balances stacked pull-down} 470 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 880 0 0 {name=MPO3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 910 0 1 {name=l21 lab=O2}
C {lab_pin.sym} 640 880 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 680 850 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 680 880 0 1 {name=l24 lab=VDD}
T {static enable pull-up} 690 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 880 0 0 {name=MNO2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 850 0 1 {name=l25 lab=O2}
C {lab_pin.sym} 860 880 0 0 {name=l26 lab=O1}
C {lab_pin.sym} 900 910 0 1 {name=l27 lab=XO}
C {lab_pin.sym} 900 880 0 1 {name=l28 lab=VSS}
T {stacked, doubled} 910 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 880 0 0 {name=MNO3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 850 0 1 {name=l29 lab=XO}
C {lab_pin.sym} 1080 880 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1120 910 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 880 0 1 {name=l32 lab=VSS}
T {stacked, doubled} 1130 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 880 0 0 {name=MNO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 850 0 1 {name=l33 lab=XO}
C {lab_pin.sym} 1300 880 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 1340 910 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1340 880 0 1 {name=l36 lab=VSS}
T {minimum hold} 1350 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 880 0 0 {name=MPO5 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 910 0 1 {name=l37 lab=O3}
C {lab_pin.sym} 1520 880 0 0 {name=l38 lab=O2}
C {lab_pin.sym} 1560 850 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1560 880 0 1 {name=l40 lab=VDD}
T {taper 3} 1570 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNO5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l41 lab=O3}
C {lab_pin.sym} -20 1100 0 0 {name=l42 lab=O2}
C {lab_pin.sym} 20 1130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l44 lab=VSS}
T {taper 3} 30 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1100 0 0 {name=MPO6 L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1130 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 200 1100 0 0 {name=l46 lab=O3}
C {lab_pin.sym} 240 1070 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 240 1100 0 1 {name=l48 lab=VDD}
T {200 fF in 50 ps} 250 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1100 0 0 {name=MNO6 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 420 1100 0 0 {name=l50 lab=O3}
C {lab_pin.sym} 460 1130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 460 1100 0 1 {name=l52 lab=VSS}
T {200 fF in 50 ps} 470 1140 0 0 0.2 0.2 {}
T {----------------------------------------
DIVCLK chain
----------------------------------------} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MPD1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l53 lab=D1}
C {lab_pin.sym} -20 1540 0 0 {name=l54 lab=DIN}
C {lab_pin.sym} 20 1510 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 1540 0 1 {name=l56 lab=VDD}
T {self-biased at its trip point} 30 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 1540 0 0 {name=MND1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1510 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 200 1540 0 0 {name=l58 lab=DIN}
C {lab_pin.sym} 240 1570 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 240 1540 0 1 {name=l60 lab=VSS}
T {self-biased at its trip point} 250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1540 0 0 {name=MPD2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1570 0 1 {name=l61 lab=D2}
C {lab_pin.sym} 420 1540 0 0 {name=l62 lab=D1}
C {lab_pin.sym} 460 1510 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 460 1540 0 1 {name=l64 lab=VDD}
T {balances stacked pull-down} 470 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1540 0 0 {name=MPD3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1570 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 640 1540 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 680 1510 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 680 1540 0 1 {name=l68 lab=VDD}
T {static enable pull-up} 690 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1540 0 0 {name=MND2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1510 0 1 {name=l69 lab=D2}
C {lab_pin.sym} 860 1540 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 900 1570 0 1 {name=l71 lab=XD}
C {lab_pin.sym} 900 1540 0 1 {name=l72 lab=VSS}
T {stack sized for 5 GHz} 910 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1540 0 0 {name=MND3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1510 0 1 {name=l73 lab=XD}
C {lab_pin.sym} 1080 1540 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1120 1570 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1120 1540 0 1 {name=l76 lab=VSS}
T {stack sized for 5 GHz} 1130 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1540 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1510 0 1 {name=l77 lab=XD}
C {lab_pin.sym} 1300 1540 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1340 1570 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1340 1540 0 1 {name=l80 lab=VSS}
T {minimum hold} 1350 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1540 0 0 {name=MPD5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 1 {name=l81 lab=DIVCLK}
C {lab_pin.sym} 1520 1540 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 1560 1510 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1560 1540 0 1 {name=l84 lab=VDD}
T {drives first TSPC stage} 1570 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MND5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l85 lab=DIVCLK}
C {lab_pin.sym} -20 1760 0 0 {name=l86 lab=D2}
C {lab_pin.sym} 20 1790 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1760 0 1 {name=l88 lab=VSS}
T {drives first TSPC stage} 30 1800 0 0 0.2 0.2 {}
T {----------------------------------------
wire loads
----------------------------------------} 0 1960 0 0 0.3 0.3 {}
C {capa.sym} 0 2200 0 0 {name=Cw_ring m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2170 0 1 {name=l89 lab=RING}
C {lab_pin.sym} 0 2230 0 1 {name=l90 lab=VSS}
C {capa.sym} 220 2200 0 0 {name=Cw_en m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 2170 0 1 {name=l91 lab=EN}
C {lab_pin.sym} 220 2230 0 1 {name=l92 lab=VSS}
C {capa.sym} 440 2200 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 2170 0 1 {name=l93 lab=ENB}
C {lab_pin.sym} 440 2230 0 1 {name=l94 lab=VSS}
C {capa.sym} 660 2200 0 0 {name=Cw_o1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 2170 0 1 {name=l95 lab=O1}
C {lab_pin.sym} 660 2230 0 1 {name=l96 lab=VSS}
C {capa.sym} 880 2200 0 0 {name=Cw_o2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 2170 0 1 {name=l97 lab=O2}
C {lab_pin.sym} 880 2230 0 1 {name=l98 lab=VSS}
C {capa.sym} 1100 2200 0 0 {name=Cw_xo m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 2170 0 1 {name=l99 lab=XO}
C {lab_pin.sym} 1100 2230 0 1 {name=l100 lab=VSS}
C {capa.sym} 1320 2200 0 0 {name=Cw_o3 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 2170 0 1 {name=l101 lab=O3}
C {lab_pin.sym} 1320 2230 0 1 {name=l102 lab=VSS}
C {capa.sym} 1540 2200 0 0 {name=Cw_out m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 2170 0 1 {name=l103 lab=OUT}
C {lab_pin.sym} 1540 2230 0 1 {name=l104 lab=VSS}
C {capa.sym} 0 2420 0 0 {name=Cw_d1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 2390 0 1 {name=l105 lab=D1}
C {lab_pin.sym} 0 2450 0 1 {name=l106 lab=VSS}
C {capa.sym} 220 2420 0 0 {name=Cw_d2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 2390 0 1 {name=l107 lab=D2}
C {lab_pin.sym} 220 2450 0 1 {name=l108 lab=VSS}
C {capa.sym} 440 2420 0 0 {name=Cw_xd m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 2390 0 1 {name=l109 lab=XD}
C {lab_pin.sym} 440 2450 0 1 {name=l110 lab=VSS}
C {capa.sym} 660 2420 0 0 {name=Cw_divclk m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 2390 0 1 {name=l111 lab=DIVCLK}
C {lab_pin.sym} 660 2450 0 1 {name=l112 lab=VSS}
T {DIVCLK input coupling} 1740 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1540 0 0 {name=CIN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1510 0 1 {name=l113 lab=RING}
C {lab_pin.sym} 1800 1570 0 1 {name=l114 lab=DIN}
T {72 fF, RING swing at any level} 1740 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 1540 0 0 {name=RFB W=0.35 L=17.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 1510 0 1 {name=l115 lab=D1}
C {lab_pin.sym} 2020 1570 0 1 {name=l116 lab=RFBM}
C {lab_pin.sym} 2000 1540 0 0 {name=l117 lab=VSS}
T {about 100 kOhm, 8 ns with CIN} 1960 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1540 0 0 {name=MSW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1510 0 1 {name=l118 lab=RFBM}
C {lab_pin.sym} 2260 1570 0 1 {name=l119 lab=DIN}
C {lab_pin.sym} 2220 1540 0 0 {name=l120 lab=EN}
C {lab_pin.sym} 2260 1540 0 1 {name=l121 lab=VSS}
T {opens the bias in power-down} 2180 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 1540 0 0 {name=MCL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1510 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2480 1570 0 1 {name=l123 lab=DIN}
C {lab_pin.sym} 2440 1540 0 0 {name=l124 lab=EN}
C {lab_pin.sym} 2480 1540 0 1 {name=l125 lab=VDD}
T {holds DIN high, so D1 is low as RING is} 2400 1582 0 0 0.2 0.2 {}
C {capa.sym} 1800 1740 0 0 {name=Cw_din m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1710 0 1 {name=l126 lab=DIN}
C {lab_pin.sym} 1800 1770 0 1 {name=l127 lab=VSS}
C {capa.sym} 1800 1860 0 0 {name=Cw_rfbm m=1 value=0.5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 1830 0 1 {name=l128 lab=RFBM}
C {lab_pin.sym} 1800 1890 0 1 {name=l129 lab=VSS}
