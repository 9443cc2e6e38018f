v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {echora_limit} -160 -560 0 0 0.3 0.3 {}
T {replica and sense} -160 -500 0 0 0.3 0.3 {}
T {about 1 kOhm: 0.1 V at the threshold leaves the\nreplica saturated at 1.70 V input} 30 -340 0 0 0.2 0.2 {}
T {thick cascode: in a short RD sits about 1 V\nabove VOUT, so the replica sees under 1.8 V} 80 -225 0 0 0.2 0.2 {}
T {one 10 um finger of the pass array, 1/300\nof its 3000 um, same length and wells} 80 -125 0 0 0.2 0.2 {}
T {cascode gate} 340 -500 0 0 0.3 0.3 {}
T {L=20: tens of nA once VBOOST is a\nthreshold above VIN, off in power-down} 420 -345 0 0 0.2 0.2 {}
T {two thick PMOS on their own wells\nhold CASC about 2 V above VOUT} 480 -125 0 0 0.2 0.2 {}
T {reference} 700 -600 0 0 0.3 0.3 {}
T {four 33 kOhm units of the cell of RS,\nso the drop that sets the threshold\ntracks RS over process and temperature} 790 -500 0 0 0.2 0.2 {}
T {I0, a copy of FOLD} 790 -20 0 0 0.2 0.2 {}
T {comparator} 1000 -600 0 0 0.3 0.3 {}
T {matched to MPB: carries less than I1\nonce SENSE falls below REF} 1080 -480 0 0 0.2 0.2 {}
T {twenty units of MD, at the shortest\nlength so that COMP stays fast} 1300 -345 0 0 0.2 0.2 {}
T {I1, the largest deficit} 1040 -120 0 0 0.2 0.2 {}
T {gate pull-down} 1360 -600 0 0 0.3 0.3 {}
T {fifty units of MX, up to about 300 uA\nfrom GATE. Thick oxide, because GATE\nreaches VBOOST} 1460 -200 0 0 0.2 0.2 {}
T {open in power-down, so\nthe gate hold is left alone} 1460 -30 0 0 0.2 0.2 {}
T {bleeds X. Without it, pump ripple on GATE\ncoupled through MS and rectified by MX\ndrew about 1 uA from GATE at 10 mA} 1180 20 0 0 0.2 0.2 {}
T {bias} 1780 -600 0 0 0.3 0.3 {}
T {about 1 MOhm each, 0.3 uA from ON,\nso nothing flows in power-down} 1870 -500 0 0 0.2 0.2 {}
T {VOUT adds about a quarter to FOLD at 1.40 V\nand takes some back in a short, so the\nshort current stays under the threshold} 2330 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=RS L=4.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 -200 0 0 {name=MC W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 0 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -250 0 1 {name=l5 sig_type=std_logic lab=SENSE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 -100 0 0 {name=MR W=10 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -40 -100 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 0 -100 0 1 {name=l7 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 -70 0 1 {name=l8 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 60 -150 0 1 {name=l9 sig_type=std_logic lab=RD}
C {capa.sym} -120 -280 0 0 {name=C_wire_SENSE value=10f m=1}
C {lab_pin.sym} -120 -310 0 1 {name=l10 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -120 -250 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {capa.sym} -120 -140 0 0 {name=C_wire_RD value=5f m=1}
C {lab_pin.sym} -120 -170 0 1 {name=l12 sig_type=std_logic lab=RD}
C {lab_pin.sym} -120 -110 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -300 0 0 {name=MPC W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -300 0 0 {name=l14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 400 -330 0 1 {name=l15 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 400 -300 0 1 {name=l16 sig_type=std_logic lab=VBOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -200 0 0 {name=MF2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 -200 0 1 {name=l17 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 460 -250 0 1 {name=l18 sig_type=std_logic lab=CASC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -100 0 0 {name=MF1 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 360 -100 0 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 400 -70 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -100 0 1 {name=l21 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 460 -150 0 1 {name=l22 sig_type=std_logic lab=STACK}
C {capa.sym} 280 -20 0 0 {name=C_wire_CASC value=5f m=1}
C {lab_pin.sym} 280 -50 0 1 {name=l23 sig_type=std_logic lab=CASC}
C {lab_pin.sym} 280 10 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -500 0 0 {name=RR1 L=141.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -500 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -420 0 0 {name=RR2 L=141.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -420 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -340 0 0 {name=RR3 L=141.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -340 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 760 -260 0 0 {name=RR4 L=141.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -260 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -530 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -140 0 0 {name=MPB W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 -140 0 1 {name=l30 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 -200 0 1 {name=l31 sig_type=std_logic lab=REF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -40 0 0 {name=MN0 W=2 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -40 0 0 {name=l32 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 760 -10 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -40 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -90 0 1 {name=l35 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -420 0 0 {name=MPA W=2 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -450 0 1 {name=l36 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1060 -420 0 1 {name=l37 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 -420 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1060 -390 0 1 {name=l39 sig_type=std_logic lab=COMP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 1 {name=MD W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l40 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 -300 0 0 {name=l41 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -300 0 0 {name=MDO W=40 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1280 -300 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -170 0 1 {name=MN1 W=2 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l44 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1180 -140 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -170 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -200 0 0 {name=l47 sig_type=std_logic lab=COMP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -150 0 1 {name=MX W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -120 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -150 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 -150 0 0 {name=MS W=100 L=1 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 -180 0 1 {name=l50 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1440 -150 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 -50 0 0 {name=MSW W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1400 -50 0 0 {name=l52 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1440 -20 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -50 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -100 0 1 {name=l55 sig_type=std_logic lab=SINK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -30 0 0 {name=MXB W=1 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l56 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1320 -60 0 1 {name=l57 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -30 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 -220 0 1 {name=l60 sig_type=std_logic lab=X}
C {capa.sym} 1120 -40 0 0 {name=C_wire_COMP value=10f m=1}
C {lab_pin.sym} 1120 -70 0 1 {name=l61 sig_type=std_logic lab=COMP}
C {lab_pin.sym} 1120 -10 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 1560 -40 0 0 {name=C_wire_X value=10f m=1}
C {lab_pin.sym} 1560 -70 0 1 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 1560 -10 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 1640 -40 0 0 {name=C_wire_GATE value=20f m=1}
C {lab_pin.sym} 1640 -70 0 1 {name=l65 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1640 -10 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 -500 0 0 {name=RB1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -500 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 -420 0 0 {name=RB2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -420 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 -340 0 0 {name=RB3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -340 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1840 -260 0 0 {name=RB4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -260 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -530 0 1 {name=l71 sig_type=std_logic lab=ON}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -90 0 0 {name=MB W=2 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 -60 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -90 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -140 0 1 {name=l74 sig_type=std_logic lab=BIAS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -500 0 0 {name=RF1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -500 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -420 0 0 {name=RF2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -420 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 -340 0 0 {name=RF3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -340 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -530 0 1 {name=l78 sig_type=std_logic lab=ON}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -500 0 0 {name=RV1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -500 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -420 0 0 {name=RV2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -420 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -340 0 0 {name=RV3 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -340 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -260 0 0 {name=RV4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -260 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -180 0 0 {name=RV5 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -180 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -100 0 0 {name=RV6 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2280 -100 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -530 0 1 {name=l85 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 60 0 0 {name=MBF W=2 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 90 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 60 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 10 0 0 {name=l88 sig_type=std_logic lab=FOLD}
C {iopin.sym} -260 -600 0 1 {name=p1 lab=VIN}
C {iopin.sym} -260 -570 0 1 {name=p2 lab=VBOOST}
C {iopin.sym} -260 -540 0 1 {name=p3 lab=VSS}
C {iopin.sym} -260 -510 0 1 {name=p4 lab=ON}
C {iopin.sym} -260 -480 0 1 {name=p5 lab=GATE}
C {iopin.sym} -260 -450 0 1 {name=p6 lab=VOUT}
N 0 -270 0 -250 {}
N 0 -250 0 -230 {}
N 0 -250 60 -250 {}
N 0 -170 0 -150 {}
N 0 -150 0 -130 {}
N 0 -150 60 -150 {}
N 400 -270 400 -250 {}
N 400 -250 400 -230 {}
N 400 -250 460 -250 {}
N 360 -200 360 -170 {}
N 360 -170 400 -170 {}
N 400 -170 400 -150 {}
N 400 -150 400 -130 {}
N 400 -150 460 -150 {}
N 760 -470 760 -450 {}
N 760 -390 760 -370 {}
N 760 -310 760 -290 {}
N 760 -230 760 -200 {}
N 760 -200 760 -170 {}
N 760 -200 820 -200 {}
N 720 -140 720 -110 {}
N 720 -110 760 -110 {}
N 760 -110 760 -90 {}
N 760 -90 760 -70 {}
N 760 -90 820 -90 {}
N 1220 -300 1240 -300 {}
N 1220 -300 1220 -270 {}
N 1220 -270 1180 -270 {}
N 1180 -270 1180 -200 {}
N 1380 -150 1400 -150 {}
N 1380 -150 1380 -180 {}
N 1380 -180 1340 -180 {}
N 1280 -270 1280 -220 {}
N 1280 -220 1340 -220 {}
N 1340 -220 1340 -180 {}
N 1440 -120 1440 -100 {}
N 1440 -100 1440 -80 {}
N 1440 -100 1500 -100 {}
N 1840 -470 1840 -450 {}
N 1840 -390 1840 -370 {}
N 1840 -310 1840 -290 {}
N 1840 -230 1840 -140 {}
N 1840 -140 1840 -120 {}
N 1840 -140 1900 -140 {}
N 1800 -90 1800 -120 {}
N 1800 -120 1840 -120 {}
N 2100 -470 2100 -450 {}
N 2100 -390 2100 -370 {}
N 2300 -470 2300 -450 {}
N 2300 -390 2300 -370 {}
N 2300 -310 2300 -290 {}
N 2300 -230 2300 -210 {}
N 2300 -150 2300 -130 {}
N 2100 -310 2100 10 {}
N 2100 10 2100 30 {}
N 2300 -70 2300 10 {}
N 2300 10 2100 10 {}
N 2060 60 2060 30 {}
N 2060 30 2100 30 {}
