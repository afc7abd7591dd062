v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ref_gate.sch  --  reference gate, PFD enable and latency replica
------------------------------------------------------------} -600 -600 0 0 0.3 0.3 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=REF}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=ENABLE}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=START}
C {opin.sym} -500 -310 0 0 {name=p4 lab=REF_G}
C {opin.sym} -500 -280 0 0 {name=p5 lab=REF_PFD}
C {opin.sym} -500 -250 0 0 {name=p6 lab=PFD_EN}
C {iopin.sym} -500 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -190 0 0 {name=p8 lab=VSS}
T {reference gate} 0 -220 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 0 -100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 -120 0 0 {name=l9 lab=REF}
C {lab_pin.sym} -60 -80 0 0 {name=l10 lab=ENABLE}
C {lab_pin.sym} 60 -100 0 1 {name=l11 lab=REF_GATED}
T {REF idle while disabled} 30 -65 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 250 -100 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -100 0 0 {name=l12 lab=REF_GATED}
C {lab_pin.sym} 290 -100 0 1 {name=l13 lab=REF_G}
T {drives controller and divider} 280 -65 0 0 0.2 0.2 {}
T {PFD enable} 500 -220 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtn_1.sym} 600 -80 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -100 0 0 {name=l14 lab=REF_G}
C {lab_pin.sym} 510 -80 0 0 {name=l15 lab=START}
C {lab_pin.sym} 510 -60 0 0 {name=l16 lab=ENABLE}
C {lab_pin.sym} 690 -100 0 1 {name=l17 lab=PFD_EN_Q}
T {falling edge after START} 630 -45 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 850 -100 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 810 -100 0 0 {name=l18 lab=PFD_EN_Q}
C {lab_pin.sym} 890 -100 0 1 {name=l19 lab=PFD_EN}
T {drives PFD and window} 880 -65 0 0 0.2 0.2 {}
T {start-to-FB latency replica} 0 80 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 100 220 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 10 200 0 0 {name=l20 lab=REF_G}
C {lab_pin.sym} 10 220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 10 240 0 0 {name=l22 lab=CLEAR_B}
C {lab_pin.sym} 190 200 0 1 {name=l23 lab=RETIME}
T {as the divider re-timing flop} 130 255 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 350 200 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 200 0 0 {name=l24 lab=RETIME}
C {lab_pin.sym} 390 200 0 1 {name=l25 lab=STAGE1}
T {one per TSPC stage} 380 235 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 550 200 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 200 0 0 {name=l26 lab=STAGE1}
C {lab_pin.sym} 590 200 0 1 {name=l27 lab=STAGE2}
T {one per TSPC stage} 580 235 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 750 200 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 200 0 0 {name=l28 lab=STAGE2}
C {lab_pin.sym} 790 200 0 1 {name=l29 lab=STAGE3}
T {one per TSPC stage} 780 235 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 220 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 200 0 0 {name=l30 lab=TRIM3}
C {lab_pin.sym} 910 220 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 910 240 0 0 {name=l32 lab=CLEAR_B}
C {lab_pin.sym} 1090 200 0 1 {name=l33 lab=COUNT}
T {as the counter output flop} 1030 255 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1250 200 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1210 200 0 0 {name=l34 lab=COUNT}
C {lab_pin.sym} 1290 200 0 1 {name=l35 lab=REF_PFD}
T {as the FB output drive} 1280 235 0 0 0.2 0.2 {}
T {self clear} 0 380 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 500 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 500 0 0 {name=l36 lab=COUNT}
C {lab_pin.sym} 40 500 0 1 {name=l37 lab=COUNT_D1}
T {holds REF_PFD about 1 ns} 30 535 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 200 500 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 500 0 0 {name=l38 lab=COUNT_D1}
C {lab_pin.sym} 240 500 0 1 {name=l39 lab=COUNT_D2}
T {holds REF_PFD about 1 ns} 230 535 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 420 500 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 480 0 0 {name=l40 lab=COUNT_D2}
C {lab_pin.sym} 360 520 0 0 {name=l41 lab=ENABLE}
C {lab_pin.sym} 480 500 0 1 {name=l42 lab=CLEAR_B}
T {clears both flops, or disabled} 450 535 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cw_REF m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 0 {name=l43 lab=REF}
C {lab_pin.sym} 0 730 0 0 {name=l44 lab=VSS}
C {capa.sym} 120 700 0 0 {name=Cw_ENABLE m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 120 670 0 0 {name=l45 lab=ENABLE}
C {lab_pin.sym} 120 730 0 0 {name=l46 lab=VSS}
C {capa.sym} 240 700 0 0 {name=Cw_START m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 670 0 0 {name=l47 lab=START}
C {lab_pin.sym} 240 730 0 0 {name=l48 lab=VSS}
C {capa.sym} 360 700 0 0 {name=Cw_REF_GATED m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 670 0 0 {name=l49 lab=REF_GATED}
C {lab_pin.sym} 360 730 0 0 {name=l50 lab=VSS}
C {capa.sym} 480 700 0 0 {name=Cw_REF_G m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 670 0 0 {name=l51 lab=REF_G}
C {lab_pin.sym} 480 730 0 0 {name=l52 lab=VSS}
C {capa.sym} 600 700 0 0 {name=Cw_PFD_EN_Q m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 0 {name=l53 lab=PFD_EN_Q}
C {lab_pin.sym} 600 730 0 0 {name=l54 lab=VSS}
C {capa.sym} 720 700 0 0 {name=Cw_PFD_EN m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 670 0 0 {name=l55 lab=PFD_EN}
C {lab_pin.sym} 720 730 0 0 {name=l56 lab=VSS}
C {capa.sym} 840 700 0 0 {name=Cw_RETIME m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 670 0 0 {name=l57 lab=RETIME}
C {lab_pin.sym} 840 730 0 0 {name=l58 lab=VSS}
C {capa.sym} 960 700 0 0 {name=Cw_STAGE1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 670 0 0 {name=l59 lab=STAGE1}
C {lab_pin.sym} 960 730 0 0 {name=l60 lab=VSS}
C {capa.sym} 1080 700 0 0 {name=Cw_STAGE2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 670 0 0 {name=l61 lab=STAGE2}
C {lab_pin.sym} 1080 730 0 0 {name=l62 lab=VSS}
C {capa.sym} 1200 700 0 0 {name=Cw_STAGE3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 670 0 0 {name=l63 lab=STAGE3}
C {lab_pin.sym} 1200 730 0 0 {name=l64 lab=VSS}
C {capa.sym} 1320 700 0 0 {name=Cw_COUNT m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1320 670 0 0 {name=l65 lab=COUNT}
C {lab_pin.sym} 1320 730 0 0 {name=l66 lab=VSS}
C {capa.sym} 1440 700 0 0 {name=Cw_REF_PFD m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 670 0 0 {name=l67 lab=REF_PFD}
C {lab_pin.sym} 1440 730 0 0 {name=l68 lab=VSS}
C {capa.sym} 1560 700 0 0 {name=Cw_COUNT_D1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1560 670 0 0 {name=l69 lab=COUNT_D1}
C {lab_pin.sym} 1560 730 0 0 {name=l70 lab=VSS}
C {capa.sym} 1680 700 0 0 {name=Cw_COUNT_D2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1680 670 0 0 {name=l71 lab=COUNT_D2}
C {lab_pin.sym} 1680 730 0 0 {name=l72 lab=VSS}
C {capa.sym} 1800 700 0 0 {name=Cw_CLEAR_B m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 670 0 0 {name=l73 lab=CLEAR_B}
C {lab_pin.sym} 1800 730 0 0 {name=l74 lab=VSS}
C {sky130_stdcells/dlygate4sd1_1.sym} 550 360 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 360 0 0 {name=l90 lab=STAGE3}
C {lab_pin.sym} 590 360 0 1 {name=l91 lab=TRIM1}
T {trim, first pair at tt} 580 395 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 750 360 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 360 0 0 {name=l92 lab=TRIM1}
C {lab_pin.sym} 790 360 0 1 {name=l93 lab=TRIM2}
T {trim, first pair at tt} 780 395 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 950 360 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 910 360 0 0 {name=l300 lab=TRIM2}
C {lab_pin.sym} 990 360 0 1 {name=l301 lab=TRIM3}
T {centres the first DIVCLK wait} 980 395 0 0 0.2 0.2 {}
C {capa.sym} 2840 700 0 0 {name=Cw_TRIM3 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2840 670 0 0 {name=l302 lab=TRIM3}
C {lab_pin.sym} 2840 730 0 0 {name=l303 lab=VSS}
C {capa.sym} 2600 700 0 0 {name=Cw_TRIM1 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 670 0 0 {name=l94 lab=TRIM1}
C {lab_pin.sym} 2600 730 0 0 {name=l95 lab=VSS}
C {capa.sym} 2720 700 0 0 {name=Cw_TRIM2 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2720 670 0 0 {name=l96 lab=TRIM2}
C {lab_pin.sym} 2720 730 0 0 {name=l97 lab=VSS}
