v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock gate} 120 -520 0 0 0.3 0.3 {}
T {NAND pull-up} 210 -284 0 0 0.2 0.2 {}
T {NAND pull-up} 470 -284 0 0 0.2 0.2 {}
T {clock gate, NAND
of CLK and ON} 470 30 0 0 0.2 0.2 {}
T {only load on CLK} 470 146 0 0 0.2 0.2 {}
T {phase split} 620 -520 0 0 0.3 0.3 {}
T {PMOS twice the NMOS} 710 -284 0 0 0.2 0.2 {}
T {driver chain, each
stage twice the last} 710 146 0 0 0.2 0.2 {}
T {PMOS twice the NMOS} 1010 -284 0 0 0.2 0.2 {}
T {second stage} 1010 146 0 0 0.2 0.2 {}
T {plate drivers} 1220 -520 0 0 0.3 0.3 {}
T {PMOS twice the NMOS} 1310 -284 0 0 0.2 0.2 {}
T {plate driver, 24 um for a
10 pF plate in about 2 ns} 1310 146 0 0 0.2 0.2 {}
T {flying capacitors and cross-coupled switches} 1460 -520 0 0 0.3 0.3 {}
T {10.3 pF} 1515 -100 0 0 0.2 0.2 {}
T {cross-coupled PMOS,
passes the top plate
to VBOOST} 1770 -284 0 0 0.2 0.2 {}
T {cross-coupled NMOS,
charges each flying
capacitor to VIN} 1770 -24 0 0 0.2 0.2 {}
T {matched to MP1} 2010 -284 0 0 0.2 0.2 {}
T {matched to MN1} 2010 -24 0 0 0.2 0.2 {}
T {matched to CF1} 2255 -100 0 0 0.2 0.2 {}
T {second plate driver} 2400 -520 0 0 0.3 0.3 {}
T {matched to MD2} 2470 -284 0 1 0.2 0.2 {}
T {matched to MD1} 2470 146 0 1 0.2 0.2 {}
T {reservoir and precharge} 2700 -520 0 0 0.3 0.3 {}
T {keeps VBOOST near VIN
while the clock is gated} 2770 -240 0 0 0.2 0.2 {}
T {20 pF} 2975 -40 0 0 0.2 0.2 {}
T {echora_pump} -60 -600 0 0 0.4 0.4 {}
C {iopin.sym} -60 -420 0 1 {name=p1 lab=VIN}
C {iopin.sym} -60 240 0 1 {name=p2 lab=VSS}
C {iopin.sym} -60 110 0 1 {name=p3 lab=CLK}
C {iopin.sym} -60 0 0 1 {name=p4 lab=ON}
C {iopin.sym} 3100 -460 0 0 {name=p5 lab=VBOOST}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -320 0 0 {name=MG3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -320 0 0 {name=MG4 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=MG1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 110 0 0 {name=MG2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 160 -320 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -320 0 0 {name=l2 sig_type=std_logic lab=ON}
C {lab_wire.sym} 460 55 0 0 {name=l3 sig_type=std_logic lab=GATEMID}
C {lab_pin.sym} 560 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 -120 0 0 {name=l5 sig_type=std_logic lab=CLKN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -320 0 0 {name=MS2 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 110 0 0 {name=MS1 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 840 -120 0 0 {name=l6 sig_type=std_logic lab=CLKP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -320 0 0 {name=MS4 W=12 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 110 0 0 {name=MS3 W=6 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 1140 -120 0 0 {name=l7 sig_type=std_logic lab=CLKQ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -320 0 0 {name=MD2 W=48 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 110 0 0 {name=MD1 W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -150 0 0 {name=CF1 model=cap_mim_m3_1 W=32 L=32 MF=7 spiceprefix=X}
C {lab_wire.sym} 1420 -120 0 0 {name=l8 sig_type=std_logic lab=PLATE1}
C {lab_wire.sym} 1640 -230 0 0 {name=l9 sig_type=std_logic lab=FLY1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1740 -320 0 0 {name=MP1 W=48 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 -60 0 0 {name=MN1 W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -320 0 0 {name=MP2 W=48 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -60 0 0 {name=MN2 W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 -60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -60 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -320 0 0 {name=l12 sig_type=std_logic lab=FLY2}
C {lab_pin.sym} 1720 -60 0 0 {name=l13 sig_type=std_logic lab=FLY2}
C {lab_pin.sym} 1760 40 0 0 {name=l14 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -150 0 0 {name=CF2 model=cap_mim_m3_1 W=32 L=32 MF=7 spiceprefix=X}
C {lab_wire.sym} 2120 -230 0 0 {name=l15 sig_type=std_logic lab=FLY2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -320 0 1 {name=MD4 W=48 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 110 0 1 {name=MD3 W=24 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2480 -390 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2520 -120 0 1 {name=l17 sig_type=std_logic lab=CLKP}
C {lab_wire.sym} 2400 -60 0 0 {name=l18 sig_type=std_logic lab=PLATE2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 -320 0 0 {name=MP3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 -250 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 -100 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
N -60 -420 1300 -420 {}
N 1760 -460 3100 -460 {}
N -60 240 2960 240 {}
N 200 -320 200 -350 {}
N 200 -350 200 -420 {}
N 460 -320 460 -350 {}
N 460 -350 460 -420 {}
N 200 -290 200 -220 {}
N 200 -220 460 -220 {}
N 460 -290 460 -30 {}
N 460 30 460 80 {}
N 460 0 560 0 {}
N 460 110 460 140 {}
N 460 140 460 240 {}
N -60 0 420 0 {}
N -60 110 420 110 {}
N 460 -120 660 -120 {}
N 660 -320 660 110 {}
N 700 -290 700 80 {}
N 700 -320 700 -350 {}
N 700 110 700 140 {}
N 700 140 700 240 {}
N 700 -350 700 -420 {}
N 700 -120 960 -120 {}
N 960 -320 960 110 {}
N 1000 -290 1000 80 {}
N 1000 -320 1000 -350 {}
N 1000 110 1000 140 {}
N 1000 140 1000 240 {}
N 1000 -350 1000 -420 {}
N 1000 -120 1260 -120 {}
N 1260 -320 1260 110 {}
N 1300 -290 1300 80 {}
N 1300 -320 1300 -350 {}
N 1300 110 1300 140 {}
N 1300 140 1300 240 {}
N 1300 -350 1300 -420 {}
N 1300 -120 1500 -120 {}
N 1500 -180 1500 -230 {}
N 1500 -230 1760 -230 {}
N 1760 -320 1760 -350 {}
N 1760 -350 1760 -460 {}
N 2000 -320 2000 -350 {}
N 2000 -350 2000 -460 {}
N 1760 -60 1860 -60 {}
N 2000 -60 2100 -60 {}
N 1760 -290 1760 -90 {}
N 2000 -290 2000 -90 {}
N 1960 -320 1960 -60 {}
N 1960 -200 1760 -200 {}
N 1760 -30 1760 40 {}
N 1760 40 2000 40 {}
N 2000 40 2000 -30 {}
N 2240 -180 2240 -230 {}
N 2240 -230 2000 -230 {}
N 2520 -320 2520 110 {}
N 2480 -290 2480 80 {}
N 2480 -320 2480 -350 {}
N 2480 110 2480 140 {}
N 2480 140 2480 240 {}
N 2480 -350 2480 -390 {}
N 2240 -120 2240 -60 {}
N 2240 -60 2480 -60 {}
N 2760 -320 2760 -350 {}
N 2760 -350 2760 -460 {}
N 2720 -320 2720 -460 {}
N 2760 -290 2760 -250 {}
N 2960 -130 2960 -460 {}
N 2960 -70 2960 240 {}
