v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one unit for the
common-gate bias} 230 -324 0 0 0.2 0.2 {}
T {diode at the current density
of the cascode bias MN4} 230 156 0 0 0.2 0.2 {}
T {2 pF holds the common gate
still while its source falls} 15 25 0 0 0.2 0.2 {}
T {sixty times
the diode} 470 -324 0 1 0.2 0.2 {}
T {mirror diode, the smallest device
for the least charge on KD. It rests
at a few nA, so its matching
does not matter} 630 -324 0 0 0.2 0.2 {}
T {power-down: turns
the kick mirror off} 870 -324 0 0 0.2 0.2 {}
T {20 pF, 2.5 pC
for a 125 mV fall} 985 40 0 0 0.2 0.2 {}
T {24 units against MKJ's 10 on a
half copy: 1.2 times the stage's
rest. The excess leaves KD through
MKU, and a slow fall of VOUT, as
after an overload, stays under it} 1150 -335 0 0 0.2 0.2 {}
T {10 units, turns that
copy toward VBOOST} 1370 -324 0 0 0.2 0.2 {}
T {W/L 60 stays near weak inversion
to about 20 uA, so its current grows
exponentially with the fall of VOUT.
Small for little drain capacitance
on KD} 1110 -64 0 0 0.2 0.2 {}
T {six bias units at twice the
unit's length and width, 7.5 uA:
the stage's rest, the base of
its exponential} 1090 156 0 1 0.2 0.2 {}
T {half of MKS at its finger width,
so the source above the mirror
follows the stage's rest by construction} 1370 156 0 0 0.2 0.2 {}
T {gate kick} 0 -640 0 0 0.3 0.3 {}
T {A common-gate stage from VOUT, mirrored sixty times into GATE beside the slewing source M10. A slow source, a half copy of the stage's rest turned up by 2.1,
feeds the mirror input a little more than the stage takes. The excess leaves KD through the follower MKU, which holds KD just short of the diode's
threshold, so at rest the mirror puts only about 0.1 uA into GATE. A fall of VOUT lifts the stage's current above that source, turns MKU off and the
mirror on within the 10 ns edge, and a rise of VOUT in wake-up turns it further off. MKF puts a floor on KD, and in a short, an overload or wake-up
the park opens the common gate's drain, so the kick then adds only a few pC to GATE and draws no charge for CK from VBOOST.} 0 -605 0 0 0.2 0.2 {}
T {cascode on VCP keeps MKI's
drain capacitance off KD} 1250 400 0 0 0.2 0.2 {}
T {replica of MKD at twice
its width} 250 380 0 0 0.2 0.2 {}
T {replica of MKU at 51 times its density. At a fifth
of a uA the pair sets KB so that MKU holds KD about
0.5 V below VBOOST, short of the mirror's threshold} 430 520 0 0 0.2 0.2 {}
T {long, about 0.2 uA} 840 400 0 0 0.2 0.2 {}
T {takes MKI's excess, and turns
off as soon as KD falls} 960 520 0 0 0.2 0.2 {}
T {tail and input pairs} 1540 -520 0 0 0.3 0.3 {}
T {24 units, 28 uA} 1910 -324 0 0 0.2 0.2 {}
T {matched to M1A} 1590 -184 0 1 0.2 0.2 {}
T {matched to M1A} 1750 -184 0 0 0.2 0.2 {}
T {the same as M1A, one of
four equal input devices} 2050 -184 0 1 0.2 0.2 {}
T {weak inversion for gm/I,
120 um2, a quarter for offset} 2210 -184 0 0 0.2 0.2 {}
T {power-down: turns
the output mirror off} 2440 -204 0 0 0.2 0.2 {}
T {output mirror and cascodes} 2640 -520 0 0 0.3 0.3 {}
T {output mirror diode side,
W/L 24 for a saturation
voltage near 0.2 V} 2610 -324 0 1 0.2 0.2 {}
T {slewing source} 3030 -324 0 0 0.2 0.2 {}
T {PMOS cascode, W/L 48
so that it saturates in
the 0.7 V left above
GATE at ff} 2650 -204 0 0 0.2 0.2 {}
T {matched to M11} 3010 -204 0 1 0.2 0.2 {}
T {folding cascode, W/L 10 keeps
X1 low enough for the K = 3
mirror to saturate} 2610 -64 0 1 0.2 0.2 {}
T {matched to M5, its
drain is the output} 3030 -64 0 0 0.2 0.2 {}
T {recycling mirrors} 2680 30 0 0 0.25 0.25 {}
T {matched to M3A} 2290 156 0 1 0.2 0.2 {}
T {K = 3} 2630 156 0 0 0.2 0.2 {}
T {K = 3} 3010 156 0 1 0.2 0.2 {}
T {diode of the recycling
mirror, strong inversion
and L=4 for matching} 3190 156 0 0 0.2 0.2 {}
T {echora_amp} -200 -720 0 0 0.4 0.4 {}
C {iopin.sym} -200 -460 0 1 {name=p1 lab=VBOOST}
C {iopin.sym} -200 280 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -300 0 1 {name=p3 lab=ON_H}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VBP}
C {iopin.sym} -200 -180 0 1 {name=p5 lab=VBN}
C {iopin.sym} -200 -120 0 1 {name=p6 lab=VCN}
C {iopin.sym} -200 -60 0 1 {name=p7 lab=VCP}
C {iopin.sym} -200 0 0 1 {name=p8 lab=VREF}
C {iopin.sym} -200 60 0 1 {name=p9 lab=FB}
C {iopin.sym} -200 120 0 1 {name=p10 lab=VOUT}
C {iopin.sym} 3360 -170 0 0 {name=p11 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -360 0 0 {name=MKP W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 120 0 0 {name=MKB W=1 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -360 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -10 0 0 {name=CKV model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_wire.sym} 160 -40 0 0 {name=l2 sig_type=std_logic lab=KV}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -360 0 1 {name=MK W=60 L=0.5 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -360 0 0 {name=MKD W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -360 0 0 {name=MD2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 -290 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_wire.sym} 1080 -260 0 0 {name=l4 sig_type=std_logic lab=KD}
C {lab_pin.sym} 820 -360 0 0 {name=l5 sig_type=std_logic lab=ON_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -360 0 1 {name=MKI W=48 L=4 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -100 0 0 {name=MKC W=30 L=0.5 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 120 0 1 {name=MKS W=24 L=8 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -360 0 0 {name=MKJ W=20 L=4 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 120 0 0 {name=MKT W=12 L=8 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 1230 120 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 1250 -360 0 0 {name=l7 sig_type=std_logic lab=KT}
C {lab_pin.sym} 1200 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 970 0 0 0 {name=CK model=cap_mim_m3_1 W=40 L=33 MF=8 spiceprefix=X}
C {lab_wire.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=KS}
C {lab_pin.sym} 970 50 0 0 {name=l10 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -360 0 0 {name=M0 W=48 L=4 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 -360 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -220 0 1 {name=M2B W=120 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -220 0 0 {name=M2A W=120 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -220 0 1 {name=M1B W=120 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -220 0 0 {name=M1A W=120 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 1830 -290 0 0 {name=l12 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1685 -220 0 0 {name=l13 sig_type=std_logic lab=FB}
C {lab_wire.sym} 2145 -220 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1740 -150 0 0 {name=l15 sig_type=std_logic lab=X2}
C {lab_pin.sym} 2060 -150 0 1 {name=l16 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2410 -240 0 0 {name=MD1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2390 -240 0 0 {name=l17 sig_type=std_logic lab=ON_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2640 -360 0 1 {name=M9 W=48 L=2 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -240 0 0 {name=M11 W=48 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 -100 0 1 {name=M5 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 120 0 0 {name=M4B W=24 L=4 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -360 0 0 {name=M10 W=48 L=2 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3040 -240 0 1 {name=M12 W=48 L=1 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -100 0 0 {name=M6 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3040 120 0 1 {name=M3B W=24 L=4 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 2620 -300 0 1 {name=l18 sig_type=std_logic lab=T1}
C {lab_wire.sym} 3020 -300 0 0 {name=l19 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2720 -240 0 1 {name=l20 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 2920 -240 0 0 {name=l21 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 2520 -100 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -240 0 0 {name=l24 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3060 -240 0 1 {name=l25 sig_type=std_logic lab=VCP}
C {lab_wire.sym} 2900 -100 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_wire.sym} 2720 -140 0 0 {name=l27 sig_type=std_logic lab=L}
C {lab_wire.sym} 2420 0 0 0 {name=l28 sig_type=std_logic lab=X1}
C {lab_pin.sym} 3080 0 0 1 {name=l29 sig_type=std_logic lab=X2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2320 120 0 1 {name=M4A W=8 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 120 0 0 {name=M3A W=8 L=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 1900 60 0 0 {name=l30 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3180 30 0 1 {name=l31 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1100 -330 0 1 {name=l32 sig_type=std_logic lab=KE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 450 0 0 {name=MKE W=16 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=l33 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 420 0 1 {name=l34 sig_type=std_logic lab=KE}
C {lab_pin.sym} 1220 450 0 1 {name=l35 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1220 480 0 1 {name=l36 sig_type=std_logic lab=KD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 450 0 0 {name=MKR W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l37 sig_type=std_logic lab=KR}
C {lab_pin.sym} 420 420 0 1 {name=l38 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 420 450 0 1 {name=l39 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 420 480 0 1 {name=l40 sig_type=std_logic lab=KR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 450 0 0 {name=MKQ W=256 L=0.5 nf=32 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l41 sig_type=std_logic lab=KB}
C {lab_pin.sym} 620 420 0 1 {name=l42 sig_type=std_logic lab=KR}
C {lab_pin.sym} 620 450 0 1 {name=l43 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 620 480 0 1 {name=l44 sig_type=std_logic lab=KB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 450 0 0 {name=MKN W=1 L=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 420 0 1 {name=l46 sig_type=std_logic lab=KB}
C {lab_pin.sym} 820 450 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 450 0 0 {name=MKU W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 450 0 0 {name=l49 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1020 420 0 1 {name=l50 sig_type=std_logic lab=KD}
C {lab_pin.sym} 1020 450 0 1 {name=l51 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1020 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
N 220 -360 220 -390 {}
N 220 -390 220 -460 {}
N 220 120 220 150 {}
N 220 150 220 280 {}
N 220 -330 220 90 {}
N 180 120 180 50 {}
N 180 50 220 50 {}
N 220 -40 0 -40 {}
N 0 20 0 280 {}
N 620 -360 620 -390 {}
N 620 -390 620 -460 {}
N 860 -360 860 -390 {}
N 860 -390 860 -460 {}
N 520 -360 580 -360 {}
N 580 -360 580 -300 {}
N 580 -300 620 -300 {}
N 480 -360 480 -390 {}
N 480 -390 480 -460 {}
N 480 -330 480 -290 {}
N 620 -330 620 -260 {}
N 620 -260 1100 -260 {}
N 860 -330 860 -260 {}
N 1100 -360 1100 -390 {}
N 1100 -390 1100 -460 {}
N 1360 -360 1360 -390 {}
N 1360 -390 1360 -460 {}
N 1100 120 1100 150 {}
N 1100 150 1100 280 {}
N 1360 120 1360 150 {}
N 1360 150 1360 280 {}
N 1100 -70 1100 90 {}
N 1140 -360 1320 -360 {}
N 1320 -360 1320 -300 {}
N 1320 -300 1360 -300 {}
N 1360 -330 1360 90 {}
N 1140 120 1320 120 {}
N 220 -100 1060 -100 {}
N 1100 -100 1200 -100 {}
N 1100 -30 970 -30 {}
N 970 30 970 50 {}
N 1900 -360 1900 -390 {}
N 1900 -390 1900 -460 {}
N 1600 -220 1600 -250 {}
N 1600 -250 1600 -290 {}
N 1740 -220 1740 -250 {}
N 1740 -250 1740 -290 {}
N 2060 -220 2060 -250 {}
N 2060 -250 2060 -290 {}
N 2200 -220 2200 -250 {}
N 2200 -250 2200 -290 {}
N 1600 -290 2200 -290 {}
N 1900 -330 1900 -290 {}
N 1640 -220 1700 -220 {}
N 2100 -220 2160 -220 {}
N 1740 -190 1740 -150 {}
N 2060 -190 2060 -150 {}
N 2430 -240 2430 -270 {}
N 2430 -270 2430 -460 {}
N 2620 -360 2620 -390 {}
N 2620 -390 2620 -460 {}
N 3020 -360 3020 -390 {}
N 3020 -390 3020 -460 {}
N 2620 120 2620 150 {}
N 2620 150 2620 280 {}
N 3020 120 3020 150 {}
N 3020 150 3020 280 {}
N 2620 -330 2620 -270 {}
N 3020 -330 3020 -270 {}
N 2620 -210 2620 -130 {}
N 3020 -210 3020 -130 {}
N 2620 -70 2620 90 {}
N 3020 -70 3020 90 {}
N 2620 -240 2720 -240 {}
N 3020 -240 2920 -240 {}
N 2620 -100 2520 -100 {}
N 3020 -100 3120 -100 {}
N 2660 -100 2980 -100 {}
N 2660 -360 2980 -360 {}
N 2820 -360 2820 -140 {}
N 2820 -140 2620 -140 {}
N 2430 -210 2430 -160 {}
N 2430 -160 2620 -160 {}
N 3020 -170 3360 -170 {}
N 2200 -190 2200 0 {}
N 2200 0 2620 0 {}
N 3020 0 3080 0 {}
N 2300 120 2300 150 {}
N 2300 150 2300 280 {}
N 3180 120 3180 150 {}
N 3180 150 3180 280 {}
N 1600 -190 1600 60 {}
N 1600 60 2300 60 {}
N 2300 60 2300 90 {}
N 2340 120 2340 60 {}
N 2340 60 2300 60 {}
N 2340 120 2580 120 {}
N 3060 120 3140 120 {}
N 3140 120 3140 60 {}
N 3140 60 3180 60 {}
N 3180 90 3180 30 {}
N -200 -460 3020 -460 {}
N -200 280 3180 280 {}
T {kick floor and park} 250 580 0 0 0.3 0.3 {}
T {floor on KD a threshold under KT,
so the mirror gives at most about
twice the 1.0 to 1.35 mA peak
that a 1 to 10 mA step draws} 250 760 0 0 0.2 0.2 {}
T {GATE over VOUT by more than
its threshold (a short, an overload,
wake-up) pulls PK down. The body on
VSS lowers that threshold as VOUT falls} 620 760 0 0 0.2 0.2 {}
T {one unit,
PK's pull-up} 860 760 0 0 0.2 0.2 {}
T {PK inverted
onto PKB} 1260 760 0 0 0.2 0.2 {}
T {one unit,
PKB's pull-down} 1460 760 0 0 0.2 0.2 {}
T {opens the common gate's drain, so
that KS falls onto its junctions and
VBOOST does not recharge CK} 1660 760 0 0 0.2 0.2 {}
T {cascode on PK keeps the drain
capacitance of MKC and MKG off KD} 2260 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -130 0 1 {name=l55 sig_type=std_logic lab=KC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=MKF W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l56 sig_type=std_logic lab=KT}
C {lab_pin.sym} 420 670 0 1 {name=l57 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 420 700 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 730 0 1 {name=l59 sig_type=std_logic lab=KD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 700 0 0 {name=MKW W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l60 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 720 670 0 1 {name=l61 sig_type=std_logic lab=PK}
C {lab_pin.sym} 720 700 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 730 0 1 {name=l63 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 700 0 0 {name=MKX W=2 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 700 0 0 {name=l64 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 670 0 1 {name=l65 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 920 700 0 1 {name=l66 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 920 730 0 1 {name=l67 sig_type=std_logic lab=PK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 700 0 0 {name=MKY W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 700 0 0 {name=l72 sig_type=std_logic lab=PK}
C {lab_pin.sym} 1320 670 0 1 {name=l73 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1320 700 0 1 {name=l74 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1320 730 0 1 {name=l75 sig_type=std_logic lab=PKB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 700 0 0 {name=MKZ W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 670 0 1 {name=l77 sig_type=std_logic lab=PKB}
C {lab_pin.sym} 1520 700 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 730 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 700 0 0 {name=MKG W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l80 sig_type=std_logic lab=PKB}
C {lab_pin.sym} 1720 670 0 1 {name=l81 sig_type=std_logic lab=KN}
C {lab_pin.sym} 1720 700 0 1 {name=l82 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1720 730 0 1 {name=l83 sig_type=std_logic lab=KC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 700 0 0 {name=MKO W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 700 0 0 {name=l88 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2020 670 0 1 {name=l89 sig_type=std_logic lab=PK}
C {lab_pin.sym} 2020 700 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 730 0 1 {name=l91 sig_type=std_logic lab=VOUT}
T {VOUT under about VM, as in an
overload or a settled short where the
limit holds GATE near VOUT, also
pulls PK down} 1960 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 700 0 0 {name=MKM W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l92 sig_type=std_logic lab=PK}
C {lab_pin.sym} 2320 670 0 1 {name=l93 sig_type=std_logic lab=KD}
C {lab_pin.sym} 2320 700 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 730 0 1 {name=l95 sig_type=std_logic lab=KN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 920 0 0 {name=MKA W=0.5 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 920 0 0 {name=l96 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1820 890 0 1 {name=l97 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1820 920 0 1 {name=l98 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1820 950 0 1 {name=l99 sig_type=std_logic lab=VR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 920 0 0 {name=MKAU W=1 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1980 920 0 0 {name=l100 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2020 890 0 1 {name=l101 sig_type=std_logic lab=VR}
C {lab_pin.sym} 2020 920 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 950 0 1 {name=l103 sig_type=std_logic lab=VM}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 920 0 0 {name=MKAL W=1 L=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2180 920 0 0 {name=l104 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2220 890 0 1 {name=l105 sig_type=std_logic lab=VM}
C {lab_pin.sym} 2220 920 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 950 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {VOUT threshold: about 0.15 uA through two diodes. MKAU matches MKO, so MKO
trips near VM above VSS, 1.1 V at ss and -40 C, lower where the threshold is lower} 1760 980 0 0 0.2 0.2 {}
