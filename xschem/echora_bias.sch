v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} 0 -500 0 0 0.3 0.3 {}
T {inverter on VBOOST for
the power-down switches} 110 -294 0 0 0.2 0.2 {}
T {inverter on VBOOST} 110 106 0 0 0.2 0.2 {}
T {start-up} 300 -500 0 0 0.3 0.3 {}
T {three long devices keep
the pull-up near 0.5 uA} 470 -294 0 0 0.2 0.2 {}
T {in series with MS2} 470 -174 0 0 0.2 0.2 {}
T {in series with MS2} 470 -54 0 0 0.2 0.2 {}
T {overpowers the pull-up
once the loop runs} 470 106 0 0 0.2 0.2 {}
T {power-down: start-up
node to ground} 350 186 0 0 0.2 0.2 {}
T {start-up injector, pulls
VBP down while NG is low} 710 36 0 0 0.2 0.2 {}
T {beta multiplier} 900 -500 0 0 0.3 0.3 {}
T {power-down:
VBP to VBOOST} 830 -294 0 0 0.2 0.2 {}
T {unit source, 1 uA} 1130 -300 0 0 0.2 0.2 {}
T {matched to MP1} 1510 -294 0 0 0.2 0.2 {}
T {four times MN1} 1130 10 0 0 0.2 0.2 {}
T {weak inversion, so the
current is nVt ln4 / R} 1510 16 0 0 0.2 0.2 {}
T {44 kOhm for about 1 uA,
at a width the kit's
generator draws} 1230 100 0 0 0.2 0.2 {}
T {power-down:
NG to ground} 1670 136 0 0 0.2 0.2 {}
T {rail bypass, 2 pF, so
the PMOS sources on
VBOOST see its pump
and input ripple on
gate and source alike} 1365 -428 0 0 0.2 0.2 {}
T {NMOS reference} 1860 -500 0 0 0.3 0.3 {}
T {one unit into the
NMOS reference} 2010 -294 0 0 0.2 0.2 {}
T {unit sink, strong
inversion for matching} 1990 16 0 1 0.2 0.2 {}
T {power-down:
VBN to ground} 1870 136 0 0 0.2 0.2 {}
T {cascode gates} 2220 -500 0 0 0.3 0.3 {}
T {W/L 1/4 sets VCP so that the
output mirror and its cascode
both saturate in the 0.7 V
above GATE at ff} 2290 -294 0 0 0.2 0.2 {}
T {one unit out of the
PMOS cascode bias} 2290 16 0 0 0.2 0.2 {}
T {power-down:
VCP to VBOOST} 2530 -294 0 0 0.2 0.2 {}
T {one unit into the
cascode bias} 2770 -294 0 0 0.2 0.2 {}
T {W/L 1/12 sets VCN so that
the K = 3 mirrors sit
0.1 V into saturation} 2770 16 0 0 0.2 0.2 {}
T {power-down:
VCN to ground} 3030 136 0 0 0.2 0.2 {}
T {echora_bias} -60 -580 0 0 0.4 0.4 {}
C {iopin.sym} -60 -440 0 1 {name=p1 lab=VBOOST}
C {iopin.sym} -60 260 0 1 {name=p2 lab=VSS}
C {iopin.sym} -60 -150 0 1 {name=p3 lab=ON_H}
C {iopin.sym} 3140 -300 0 0 {name=p4 lab=VBP}
C {iopin.sym} 3140 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} 3140 -140 0 0 {name=p6 lab=VCN}
C {iopin.sym} 3140 -60 0 0 {name=p7 lab=VCP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -330 0 0 {name=MI1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 70 0 0 {name=MI2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 200 -150 0 0 {name=l1 sig_type=std_logic lab=OFF_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -330 0 0 {name=MS2 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -210 0 0 {name=MS3 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -90 0 0 {name=MS4 W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 70 0 0 {name=MS5 W=40 L=1 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -210 0 1 {name=l2 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 560 -90 0 1 {name=l3 sig_type=std_logic lab=VBOOST}
C {lab_wire.sym} 460 -270 0 0 {name=l4 sig_type=std_logic lab=SU1}
C {lab_wire.sym} 460 -160 0 0 {name=l5 sig_type=std_logic lab=SU2}
C {lab_wire.sym} 460 -10 0 0 {name=l6 sig_type=std_logic lab=SU}
C {lab_pin.sym} 420 70 0 0 {name=l7 sig_type=std_logic lab=NG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 150 0 0 {name=MD3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 0 0 0 {name=MS1 W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -330 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l8 sig_type=std_logic lab=ON_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -330 0 1 {name=MP1 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -20 0 1 {name=MN2 W=80 L=1 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -330 0 0 {name=MP2 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 -20 0 0 {name=MN1 W=20 L=1 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 120 2 1 {name=R1 L=190.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 980 -20 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1200 -330 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 1300 -20 0 0 {name=l11 sig_type=std_logic lab=NG}
C {lab_wire.sym} 1080 50 0 1 {name=l12 sig_type=std_logic lab=NS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 100 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 100 0 0 {name=l13 sig_type=std_logic lab=OFF_H}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -385 2 1 {name=CBP model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -330 0 0 {name=MP3 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -20 0 1 {name=MN3 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1960 -330 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 100 0 0 {name=MD4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 100 0 0 {name=l15 sig_type=std_logic lab=OFF_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2260 -330 0 0 {name=MP5 W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2260 -20 0 0 {name=MN5 W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 2140 -20 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -330 0 0 {name=MD6 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2480 -330 0 0 {name=l17 sig_type=std_logic lab=ON_H}
C {lab_wire.sym} 2400 -200 0 0 {name=l18 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 -330 0 0 {name=MP4 W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 -20 0 0 {name=MN4 W=1 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 100 0 0 {name=MD5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2980 100 0 0 {name=l20 sig_type=std_logic lab=OFF_H}
C {lab_wire.sym} 2890 -120 0 0 {name=l21 sig_type=std_logic lab=VCN}
N 100 -330 100 -360 {}
N 100 -360 100 -440 {}
N 100 70 100 100 {}
N 100 100 100 260 {}
N 60 -330 60 70 {}
N 100 -300 100 40 {}
N -60 -150 60 -150 {}
N 100 -150 420 -150 {}
N 460 -330 460 -360 {}
N 460 -360 460 -440 {}
N 460 -210 560 -210 {}
N 460 -90 560 -90 {}
N 460 70 460 100 {}
N 460 100 460 260 {}
N 420 -330 420 -90 {}
N 460 -300 460 -240 {}
N 460 -180 460 -120 {}
N 460 -60 460 40 {}
N 340 150 340 180 {}
N 340 180 340 260 {}
N 340 120 340 20 {}
N 340 20 460 20 {}
N 300 -150 300 150 {}
N 700 0 700 30 {}
N 700 30 700 260 {}
N 460 0 660 0 {}
N 700 -30 700 -200 {}
N 700 -200 1080 -200 {}
N 820 -330 820 -360 {}
N 820 -360 820 -440 {}
N 820 -300 820 -240 {}
N 820 -240 1080 -240 {}
N 1080 -330 1080 -360 {}
N 1080 -360 1080 -440 {}
N 1500 -330 1500 -360 {}
N 1500 -360 1500 -440 {}
N 1500 -20 1500 10 {}
N 1500 10 1500 260 {}
N 1080 -20 980 -20 {}
N 1080 -300 1080 -50 {}
N 1500 -300 1500 -50 {}
N 1120 -330 1460 -330 {}
N 1120 -330 1120 -270 {}
N 1120 -270 1080 -270 {}
N 1120 -20 1460 -20 {}
N 1460 -20 1460 -80 {}
N 1460 -80 1500 -80 {}
N 1080 10 1080 90 {}
N 1080 150 1080 260 {}
N 1060 120 1040 120 {}
N 1040 120 1040 260 {}
N 1660 100 1660 130 {}
N 1660 130 1660 260 {}
N 1660 70 1660 -120 {}
N 1660 -120 1500 -120 {}
N 1240 -415 1240 -440 {}
N 1240 -355 1240 -330 {}
N 2000 -330 2000 -360 {}
N 2000 -360 2000 -440 {}
N 2000 -20 2000 10 {}
N 2000 10 2000 260 {}
N 2000 -300 2000 -50 {}
N 2040 -20 2040 -80 {}
N 2040 -80 2000 -80 {}
N 1860 100 1860 130 {}
N 1860 130 1860 260 {}
N 1860 70 1860 -120 {}
N 1860 -120 2000 -120 {}
N 2280 -330 2280 -360 {}
N 2280 -360 2280 -440 {}
N 2280 -20 2280 10 {}
N 2280 10 2280 260 {}
N 2280 -300 2280 -50 {}
N 2040 -20 2240 -20 {}
N 2240 -330 2240 -270 {}
N 2240 -270 2280 -270 {}
N 2520 -330 2520 -360 {}
N 2520 -360 2520 -440 {}
N 2520 -300 2520 -200 {}
N 2520 -200 2280 -200 {}
N 2760 -330 2760 -360 {}
N 2760 -360 2760 -440 {}
N 2760 -20 2760 10 {}
N 2760 10 2760 260 {}
N 2760 -300 2760 -50 {}
N 2720 -20 2720 -80 {}
N 2720 -80 2760 -80 {}
N 3020 100 3020 130 {}
N 3020 130 3020 260 {}
N 3020 70 3020 -120 {}
N 3020 -120 2760 -120 {}
N -60 -440 3020 -440 {}
N -60 260 3020 260 {}
