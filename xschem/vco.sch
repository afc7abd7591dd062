v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=VTUNE}
C {ipin.sym} -300 -380 0 0 {name=p7 lab=EN}
C {iopin.sym} -300 -360 0 0 {name=p8 lab=IVCO}
C {opin.sym} -300 -340 0 0 {name=p9 lab=RING}
C {iopin.sym} -300 -320 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p11 lab=VSS}
T {------------------------------------------------------------
vco.sch  current-starved ring VCO
------------------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
T {----------------------------------------
enable
----------------------------------------} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 220 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 190 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l4 lab=VDD}
T {minimum inverter} 30 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 220 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 200 220 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 240 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 240 220 0 1 {name=l8 lab=VSS}
T {minimum inverter} 250 260 0 0 0.2 0.2 {}
T {----------------------------------------
reference and ceiling current
----------------------------------------} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPB L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l9 lab=IVCO}
C {lab_pin.sym} -20 660 0 0 {name=l10 lab=IVCO}
C {lab_pin.sym} 20 630 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l12 lab=VDD}
T {IVCO diode, long L} 30 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 660 0 0 {name=MPT L=0.35 W=29 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l13 lab=NA}
C {lab_pin.sym} 200 660 0 0 {name=l14 lab=IVCO}
C {lab_pin.sym} 240 630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 240 660 0 1 {name=l16 lab=VDD}
T {3.6x IVCO, frequency ceiling} 250 700 0 0 0.2 0.2 {}
T {----------------------------------------
tuning current, subtracted from ceiling
----------------------------------------} 0 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l17 lab=VRT}
C {lab_pin.sym} -20 1100 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 1070 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l20 lab=VDD}
T {wide, negligible drop} 30 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 1100 0 0 {name=RDEG W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1070 0 1 {name=l21 lab=VRT}
C {lab_pin.sym} 220 1130 0 1 {name=l22 lab=VRP}
C {lab_pin.sym} 200 1100 0 0 {name=l23 lab=VSS}
T {8.9 kOhm, sets Kvco} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1100 0 0 {name=MPV L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1130 0 1 {name=l24 lab=NP}
C {lab_pin.sym} 420 1100 0 0 {name=l25 lab=VTUNE}
C {lab_pin.sym} 460 1070 0 1 {name=l26 lab=VRP}
C {lab_pin.sym} 460 1100 0 1 {name=l27 lab=VRP}
T {low VT, tracks ring speed} 470 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=MNP L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1070 0 1 {name=l28 lab=NP}
C {lab_pin.sym} 640 1100 0 0 {name=l29 lab=NP}
C {lab_pin.sym} 680 1130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 680 1100 0 1 {name=l31 lab=VSS}
T {low VGS, MPV headroom} 690 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1100 0 0 {name=MNQ L=0.3 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 1 {name=l32 lab=NA}
C {lab_pin.sym} 860 1100 0 0 {name=l33 lab=NP}
C {lab_pin.sym} 900 1130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 900 1100 0 1 {name=l35 lab=VSS}
T {copies MNP} 910 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MNA L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l36 lab=NA}
C {lab_pin.sym} 1080 1100 0 0 {name=l37 lab=NA}
C {lab_pin.sym} 1120 1130 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1120 1100 0 1 {name=l39 lab=VSS}
T {long L, unity mirror} 1130 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1100 0 0 {name=MNB L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1070 0 1 {name=l40 lab=VPC}
C {lab_pin.sym} 1300 1100 0 0 {name=l41 lab=NA}
C {lab_pin.sym} 1340 1130 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1340 1100 0 1 {name=l43 lab=VSS}
T {long L, unity mirror} 1350 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1100 0 0 {name=MPC L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1130 0 1 {name=l44 lab=VPC}
C {lab_pin.sym} 1520 1100 0 0 {name=l45 lab=VPC}
C {lab_pin.sym} 1560 1070 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1560 1100 0 1 {name=l47 lab=VDD}
T {starve reference, 1:6} 1570 1140 0 0 0.2 0.2 {}
T {The ring current is the ceiling current less the tuning current. It rises with VTUNE and stops
at the ceiling once MPV turns off. At the fast corner MPV's lower VT lowers the ring current,
which partly offsets the faster ring.} 0 1320 0 0 0.25 0.25 {}
T {----------------------------------------
ring
----------------------------------------} 0 1520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPS1 L=0.15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l48 lab=VR}
C {lab_pin.sym} -20 1760 0 0 {name=l49 lab=VPC}
C {lab_pin.sym} 20 1730 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l51 lab=VDD}
T {starve, 6x MPC} 30 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1760 0 0 {name=MPK1 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=l52 lab=VR}
C {lab_pin.sym} 200 1760 0 0 {name=l53 lab=IVCO}
C {lab_pin.sym} 240 1730 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 240 1760 0 1 {name=l55 lab=VDD}
T {keep-alive, 17 uA} 250 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1760 0 0 {name=CV1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l56 lab=VR}
C {lab_pin.sym} 440 1790 0 1 {name=l57 lab=VSS}
T {200 fF, ring supply} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 1760 0 0 {name=MPI1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1790 0 1 {name=l58 lab=N1}
C {lab_pin.sym} 640 1760 0 0 {name=l59 lab=RING}
C {lab_pin.sym} 680 1730 0 1 {name=l60 lab=VR}
C {lab_pin.sym} 680 1760 0 1 {name=l61 lab=VDD}
T {2x NMOS, balanced edges} 690 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1760 0 0 {name=MNE1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1730 0 1 {name=l62 lab=N1}
C {lab_pin.sym} 860 1760 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 900 1790 0 1 {name=l64 lab=X1}
C {lab_pin.sym} 900 1760 0 1 {name=l65 lab=VSS}
T {enable gate, stacked 2x} 910 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1760 0 0 {name=MNI1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1730 0 1 {name=l66 lab=X1}
C {lab_pin.sym} 1080 1760 0 0 {name=l67 lab=RING}
C {lab_pin.sym} 1120 1790 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1120 1760 0 1 {name=l69 lab=VSS}
T {stacked, doubled} 1130 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1760 0 0 {name=MPS2 L=0.15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1790 0 1 {name=l70 lab=VR}
C {lab_pin.sym} 1300 1760 0 0 {name=l71 lab=VPC}
C {lab_pin.sym} 1340 1730 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1340 1760 0 1 {name=l73 lab=VDD}
T {starve, 6x MPC} 1350 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1760 0 0 {name=MPK2 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 1 {name=l74 lab=VR}
C {lab_pin.sym} 1520 1760 0 0 {name=l75 lab=IVCO}
C {lab_pin.sym} 1560 1730 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1560 1760 0 1 {name=l77 lab=VDD}
T {keep-alive, 17 uA} 1570 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 1760 0 0 {name=CV2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 1730 0 1 {name=l78 lab=VR}
C {lab_pin.sym} 1760 1790 0 1 {name=l79 lab=VSS}
T {200 fF, ring supply} 1780 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1760 0 0 {name=MPI2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1790 0 1 {name=l80 lab=N2}
C {lab_pin.sym} 1960 1760 0 0 {name=l81 lab=N1}
C {lab_pin.sym} 2000 1730 0 1 {name=l82 lab=VR}
C {lab_pin.sym} 2000 1760 0 1 {name=l83 lab=VDD}
T {2x NMOS, balanced edges} 2010 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNI2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l84 lab=N2}
C {lab_pin.sym} -20 1980 0 0 {name=l85 lab=N1}
C {lab_pin.sym} 20 2010 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 20 1980 0 1 {name=l87 lab=VSS}
T {ring inverter} 30 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 1980 0 0 {name=MPS3 L=0.15 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2010 0 1 {name=l88 lab=VR}
C {lab_pin.sym} 200 1980 0 0 {name=l89 lab=VPC}
C {lab_pin.sym} 240 1950 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 240 1980 0 1 {name=l91 lab=VDD}
T {starve, 6x MPC} 250 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 1980 0 0 {name=MPK3 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2010 0 1 {name=l92 lab=VR}
C {lab_pin.sym} 420 1980 0 0 {name=l93 lab=IVCO}
C {lab_pin.sym} 460 1950 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 460 1980 0 1 {name=l95 lab=VDD}
T {keep-alive, 17 uA} 470 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1980 0 0 {name=CV3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1950 0 1 {name=l96 lab=VR}
C {lab_pin.sym} 660 2010 0 1 {name=l97 lab=VSS}
T {200 fF, ring supply} 680 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1980 0 0 {name=MPI3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2010 0 1 {name=l98 lab=RING}
C {lab_pin.sym} 860 1980 0 0 {name=l99 lab=N2}
C {lab_pin.sym} 900 1950 0 1 {name=l100 lab=VR}
C {lab_pin.sym} 900 1980 0 1 {name=l101 lab=VDD}
T {2x NMOS, balanced edges} 910 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1980 0 0 {name=MNI3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1950 0 1 {name=l102 lab=RING}
C {lab_pin.sym} 1080 1980 0 0 {name=l103 lab=N2}
C {lab_pin.sym} 1120 2010 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1120 1980 0 1 {name=l105 lab=VSS}
T {ring inverter} 1130 2020 0 0 0.2 0.2 {}
T {The stages share the starved supply VR, so RING swings from VSS to VR (1.3 to 1.5 V), not to VDD.} 0 2200 0 0 0.25 0.25 {}
T {----------------------------------------
power-down holds
----------------------------------------} 0 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MPH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l106 lab=IVCO}
C {lab_pin.sym} -20 2640 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 20 2610 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 20 2640 0 1 {name=l109 lab=VDD}
T {minimum hold} 30 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 2640 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 2610 0 1 {name=l110 lab=NA}
C {lab_pin.sym} 200 2640 0 0 {name=l111 lab=ENB}
C {lab_pin.sym} 240 2670 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 240 2640 0 1 {name=l113 lab=VSS}
T {minimum hold} 250 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2640 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2610 0 1 {name=l114 lab=NP}
C {lab_pin.sym} 420 2640 0 0 {name=l115 lab=ENB}
C {lab_pin.sym} 460 2670 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 460 2640 0 1 {name=l117 lab=VSS}
T {minimum hold} 470 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2640 0 0 {name=MNH3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2610 0 1 {name=l118 lab=VRP}
C {lab_pin.sym} 640 2640 0 0 {name=l119 lab=ENB}
C {lab_pin.sym} 680 2670 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 680 2640 0 1 {name=l121 lab=VSS}
T {minimum hold} 690 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2640 0 0 {name=MPH2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2670 0 1 {name=l122 lab=VPC}
C {lab_pin.sym} 860 2640 0 0 {name=l123 lab=EN}
C {lab_pin.sym} 900 2610 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 900 2640 0 1 {name=l125 lab=VDD}
T {minimum hold} 910 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2640 0 0 {name=MPH3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 2670 0 1 {name=l126 lab=VR}
C {lab_pin.sym} 1080 2640 0 0 {name=l127 lab=EN}
C {lab_pin.sym} 1120 2610 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1120 2640 0 1 {name=l129 lab=VDD}
T {precharges ring supply} 1130 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2640 0 0 {name=MPH4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2670 0 1 {name=l130 lab=N1}
C {lab_pin.sym} 1300 2640 0 0 {name=l131 lab=EN}
C {lab_pin.sym} 1340 2610 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1340 2640 0 1 {name=l133 lab=VDD}
T {minimum hold} 1350 2680 0 0 0.2 0.2 {}
T {While EN is low MNE1 opens stage 1 and N1 and VR are held at VDD, so every node rests at a rail
without current. The ring starts at once from the charged decoupling capacitors. Its frequency
settles within about 15 ns, while VPC slews down from VDD.} 0 2860 0 0 0.25 0.25 {}
T {----------------------------------------
wire loads
----------------------------------------} 0 3060 0 0 0.3 0.3 {}
C {capa.sym} 0 3300 0 0 {name=Cw_vtune m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3270 0 1 {name=l134 lab=VTUNE}
C {lab_pin.sym} 0 3330 0 1 {name=l135 lab=VSS}
C {capa.sym} 220 3300 0 0 {name=Cw_en m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 3270 0 1 {name=l136 lab=EN}
C {lab_pin.sym} 220 3330 0 1 {name=l137 lab=VSS}
C {capa.sym} 440 3300 0 0 {name=Cw_enb m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 3270 0 1 {name=l138 lab=ENB}
C {lab_pin.sym} 440 3330 0 1 {name=l139 lab=VSS}
C {capa.sym} 660 3300 0 0 {name=Cw_ivco m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 3270 0 1 {name=l140 lab=IVCO}
C {lab_pin.sym} 660 3330 0 1 {name=l141 lab=VSS}
C {capa.sym} 880 3300 0 0 {name=Cw_na m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 880 3270 0 1 {name=l142 lab=NA}
C {lab_pin.sym} 880 3330 0 1 {name=l143 lab=VSS}
C {capa.sym} 1100 3300 0 0 {name=Cw_np m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 3270 0 1 {name=l144 lab=NP}
C {lab_pin.sym} 1100 3330 0 1 {name=l145 lab=VSS}
C {capa.sym} 1320 3300 0 0 {name=Cw_vrt m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 3270 0 1 {name=l146 lab=VRT}
C {lab_pin.sym} 1320 3330 0 1 {name=l147 lab=VSS}
C {capa.sym} 1540 3300 0 0 {name=Cw_vrp m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1540 3270 0 1 {name=l148 lab=VRP}
C {lab_pin.sym} 1540 3330 0 1 {name=l149 lab=VSS}
C {capa.sym} 1760 3300 0 0 {name=Cw_vpc m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1760 3270 0 1 {name=l150 lab=VPC}
C {lab_pin.sym} 1760 3330 0 1 {name=l151 lab=VSS}
C {capa.sym} 1980 3300 0 0 {name=Cw_vr m=1 value=4f footprint=1206 device="wire load"}
C {lab_pin.sym} 1980 3270 0 1 {name=l152 lab=VR}
C {lab_pin.sym} 1980 3330 0 1 {name=l153 lab=VSS}
C {capa.sym} 0 3520 0 0 {name=Cw_n1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 3490 0 1 {name=l154 lab=N1}
C {lab_pin.sym} 0 3550 0 1 {name=l155 lab=VSS}
C {capa.sym} 220 3520 0 0 {name=Cw_n2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 220 3490 0 1 {name=l156 lab=N2}
C {lab_pin.sym} 220 3550 0 1 {name=l157 lab=VSS}
C {capa.sym} 440 3520 0 0 {name=Cw_ring m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 440 3490 0 1 {name=l158 lab=RING}
C {lab_pin.sym} 440 3550 0 1 {name=l159 lab=VSS}
C {capa.sym} 660 3520 0 0 {name=Cw_x1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 660 3490 0 1 {name=l160 lab=X1}
C {lab_pin.sym} 660 3550 0 1 {name=l161 lab=VSS}
