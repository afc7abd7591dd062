v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lock_window.sch  --  phase error window of about 1 ns
------------------------------------------------------------} -600 -500 0 0 0.3 0.3 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=UP}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=DN}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=EN}
C {opin.sym} -500 -210 0 0 {name=p4 lab=IN_WINDOW}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=VSS}
T {error pulse} 0 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -20 0 0 {name=l7 lab=UP}
C {lab_pin.sym} -60 20 0 0 {name=l8 lab=DN}
C {lab_pin.sym} 60 0 0 1 {name=l9 lab=PULSE}
T {min size, light PFD load} 30 35 0 0 0.2 0.2 {}
T {window delay} 200 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 250 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 0 0 0 {name=l10 lab=PULSE}
C {lab_pin.sym} 290 0 0 1 {name=l11 lab=DELAY1}
T {window delay, low spread} 280 35 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 450 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 410 0 0 0 {name=l12 lab=DELAY1}
C {lab_pin.sym} 490 0 0 1 {name=l13 lab=DELAY2}
T {window delay, low spread} 480 35 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 650 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 610 0 0 0 {name=l14 lab=DELAY2}
C {lab_pin.sym} 690 0 0 1 {name=l15 lab=DELAY3}
T {window delay, low spread} 680 35 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 850 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 0 0 0 {name=l16 lab=DELAY3}
C {lab_pin.sym} 890 0 0 1 {name=l17 lab=DELAY4}
T {window trim} 880 35 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1050 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1010 0 0 0 {name=l18 lab=DELAY4}
C {lab_pin.sym} 1090 0 0 1 {name=l19 lab=LATE_B}
T {min size, flop data} 1080 35 0 0 0.2 0.2 {}
T {sample at pulse end} 1250 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtn_1.sym} 1350 20 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=PULSE}
C {lab_pin.sym} 1260 20 0 0 {name=l21 lab=LATE_B}
C {lab_pin.sym} 1260 40 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1440 0 0 1 {name=l23 lab=SAMPLE}
T {samples at pulse end} 1380 55 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1600 0 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 0 0 0 {name=l24 lab=SAMPLE}
C {lab_pin.sym} 1640 0 0 1 {name=l25 lab=IN_WINDOW}
T {drives controller input} 1630 35 0 0 0.2 0.2 {}
C {capa.sym} 0 250 0 0 {name=Cw_UP m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 220 0 0 {name=l26 lab=UP}
C {lab_pin.sym} 0 280 0 0 {name=l27 lab=VSS}
C {capa.sym} 120 250 0 0 {name=Cw_DN m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 220 0 0 {name=l28 lab=DN}
C {lab_pin.sym} 120 280 0 0 {name=l29 lab=VSS}
C {capa.sym} 240 250 0 0 {name=Cw_EN m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 240 280 0 0 {name=l31 lab=VSS}
C {capa.sym} 360 250 0 0 {name=Cw_PULSE m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 220 0 0 {name=l32 lab=PULSE}
C {lab_pin.sym} 360 280 0 0 {name=l33 lab=VSS}
C {capa.sym} 480 250 0 0 {name=Cw_DELAY1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 220 0 0 {name=l34 lab=DELAY1}
C {lab_pin.sym} 480 280 0 0 {name=l35 lab=VSS}
C {capa.sym} 600 250 0 0 {name=Cw_DELAY2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 220 0 0 {name=l36 lab=DELAY2}
C {lab_pin.sym} 600 280 0 0 {name=l37 lab=VSS}
C {capa.sym} 720 250 0 0 {name=Cw_DELAY3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 220 0 0 {name=l38 lab=DELAY3}
C {lab_pin.sym} 720 280 0 0 {name=l39 lab=VSS}
C {capa.sym} 840 250 0 0 {name=Cw_DELAY4 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 220 0 0 {name=l40 lab=DELAY4}
C {lab_pin.sym} 840 280 0 0 {name=l41 lab=VSS}
C {capa.sym} 960 250 0 0 {name=Cw_LATE_B m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 220 0 0 {name=l42 lab=LATE_B}
C {lab_pin.sym} 960 280 0 0 {name=l43 lab=VSS}
C {capa.sym} 1080 250 0 0 {name=Cw_SAMPLE m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 220 0 0 {name=l44 lab=SAMPLE}
C {lab_pin.sym} 1080 280 0 0 {name=l45 lab=VSS}
C {capa.sym} 1200 250 0 0 {name=Cw_IN_WINDOW m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 220 0 0 {name=l46 lab=IN_WINDOW}
C {lab_pin.sym} 1200 280 0 0 {name=l47 lab=VSS}
