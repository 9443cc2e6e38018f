v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer} 0 -330 0 0 0.3 0.3 {}
T {input inverter on VIN,
no thin oxide} 110 -134 0 0 0.2 0.2 {}
T {half the PMOS width} 110 206 0 0 0.2 0.2 {}
T {drives the pump's
clock gate} 410 -134 0 0 0.2 0.2 {}
T {half the PMOS width} 410 206 0 0 0.2 0.2 {}
T {wire load} 595 96 0 0 0.2 0.2 {}
T {level shift to VBOOST} 700 -330 0 0 0.3 0.3 {}
T {four times the pull-ups, so it
flips with VBOOST at 3.9 V} 750 206 0 0 0.2 0.2 {}
T {matched to ML1} 1050 206 0 0 0.2 0.2 {}
T {weak cross-coupled
pull-up, L=1} 750 -134 0 0 0.2 0.2 {}
T {matched to ML3} 1050 -134 0 0 0.2 0.2 {}
T {wire load} 1115 96 0 0 0.2 0.2 {}
T {opens the divider while
enabled, so it costs
nothing then} 1850 296 0 0 0.2 0.2 {}
T {GATE sits at 2/17 of VIN, 0.23 V
for a 1.98 V input, so the pass
device's gate-drain oxide sees
1.75 V} 1945 20 0 0 0.2 0.2 {}
T {connects GATE to the hold tap in
power-down, W/L 20 so that GATE
follows the fast hold} 1940 -64 0 0 0.2 0.2 {}
T {gate hold, two seventeenths of VIN} 1200 -330 0 0 0.3 0.3 {}
T {30 kOhm units, 3.8 uA at 1.98 V, RH2 to
RH17 the same unit as RH1. The gate clamp
draws about 0.5 uA from the held gate at
100 C, so the tap is kept near 54 kOhm} 1560 -375 0 0 0.2 0.2 {}
T {fast gate pull-down in power-down, to about
one threshold, then the hold takes over} 2160 -330 0 0 0.3 0.3 {}
T {diode-connected, stops near
0.6 V, above the hold} 2230 -24 0 0 0.2 0.2 {}
T {on in power-down only} 2230 96 0 0 0.2 0.2 {}
T {wire load} 2435 -84 0 0 0.2 0.2 {}
T {gate clamp} 2660 -330 0 0 0.3 0.3 {}
T {output discharge} 2860 84 0 0 0.3 0.3 {}
T {50 kOhm, so the pass device's
leak lifts VOUT a little and cuts
its own Vgs} 2985 146 0 0 0.2 0.2 {}
T {W/L 4, its drop is small
against the 50 kOhm} 2990 296 0 0 0.2 0.2 {}
T {wire load} 3195 216 0 0 0.2 0.2 {}
T {2 mm at L=0.6 in two devices of 50
fingers, since the kit's model bins end
at 1 mm. With the body on VSS the knee
sits above the follower's gate drive at
VOUT = 1.40 V and falls as a short pulls
VOUT down, so it carries C_G's charge in a
1 ns short below 1.6 V at ss and -40 C.
L=0.6 keeps its leak under 1 uA at 10 mA
at ff and 100 C} 2930 -165 0 0 0.2 0.2 {}
T {echora_enable} 0 -400 0 0 0.4 0.4 {}
T {fast hold at power-down entry} 1200 420 0 0 0.3 0.3 {}
T {ON_H delayed by 1.2 MOhm into 3.3 pF.
MF2 takes the delay at three quarters,
so it lets go before MF1 and the open
fast divider never lifts HOLD} 1200 800 0 0 0.2 0.2 {}
T {tap a few mV above 2/17 of VIN,
50 uA for the 4 us of the pulse} 1720 760 0 0 0.2 0.2 {}
T {on while OFF and
ON_DELAYED are high} 1680 705 0 0 0.2 0.2 {}
T {joins the fast tap to HOLD,
so GATE reaches the hold
in 2 us instead of 20 us} 1930 620 0 0 0.2 0.2 {}
C {iopin.sym} -60 -280 0 1 {name=p1 lab=VIN}
C {iopin.sym} 660 -240 0 1 {name=p2 lab=VBOOST}
C {iopin.sym} -60 360 0 1 {name=p3 lab=VSS}
C {iopin.sym} -60 0 0 1 {name=p4 lab=EN}
C {iopin.sym} 3280 -180 0 0 {name=p5 lab=GATE}
C {iopin.sym} 3280 120 0 0 {name=p6 lab=VOUT}
C {iopin.sym} 640 0 0 0 {name=p7 lab=ON}
C {iopin.sym} 1140 0 0 0 {name=p8 lab=ON_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -170 0 0 {name=MB1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 170 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -170 0 0 {name=MB3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 170 0 0 {name=MB4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=OFF}
C {capa.sym} 580 60 0 0 {name=C_wire_ON value=20f m=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -170 0 0 {name=ML3 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 170 0 0 {name=ML1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1020 -170 0 0 {name=ML4 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1020 170 0 0 {name=ML2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 800 -80 0 0 {name=l2 sig_type=std_logic lab=OFF_H}
C {lab_pin.sym} 700 -170 0 0 {name=l3 sig_type=std_logic lab=ON_H}
C {lab_pin.sym} 1000 170 0 0 {name=l4 sig_type=std_logic lab=OFF}
C {capa.sym} 1100 60 0 0 {name=C_wire_ON_H value=20f m=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -190 2 1 {name=RH1 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -100 2 1 {name=RH2 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1300 -145 0 1 {name=l5 sig_type=std_logic lab=H1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -10 2 1 {name=RH3 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1300 -55 0 1 {name=l6 sig_type=std_logic lab=H2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 80 2 1 {name=RH4 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1300 35 0 1 {name=l7 sig_type=std_logic lab=H3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 170 2 1 {name=RH5 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1300 125 0 1 {name=l8 sig_type=std_logic lab=H4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 260 2 1 {name=RH6 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1300 215 0 1 {name=l9 sig_type=std_logic lab=H5}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -190 2 1 {name=RH7 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -100 2 1 {name=RH8 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1520 -145 0 1 {name=l10 sig_type=std_logic lab=H7}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -10 2 1 {name=RH9 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1520 -55 0 1 {name=l11 sig_type=std_logic lab=H8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 80 2 1 {name=RH10 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1520 35 0 1 {name=l12 sig_type=std_logic lab=H9}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 170 2 1 {name=RH11 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1520 125 0 1 {name=l13 sig_type=std_logic lab=H10}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 260 2 1 {name=RH12 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1520 215 0 1 {name=l14 sig_type=std_logic lab=H11}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 -190 2 1 {name=RH13 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 -100 2 1 {name=RH14 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1740 -145 0 1 {name=l15 sig_type=std_logic lab=H13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 -10 2 1 {name=RH15 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1740 -55 0 1 {name=l16 sig_type=std_logic lab=H14}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 80 2 1 {name=RH16 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 170 2 1 {name=RH17 L=27 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_wire.sym} 1740 125 0 1 {name=l17 sig_type=std_logic lab=H16}
C {lab_wire.sym} 1340 320 0 0 {name=l18 sig_type=std_logic lab=H6}
C {lab_wire.sym} 1560 320 0 0 {name=l19 sig_type=std_logic lab=H12}
C {lab_wire.sym} 1835 215 0 0 {name=l20 sig_type=std_logic lab=HOLD_LOW}
C {lab_wire.sym} 1790 35 0 0 {name=l21 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 260 0 0 {name=MH1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 260 0 0 {name=l22 sig_type=std_logic lab=OFF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1910 -100 0 0 {name=MH2 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1890 -100 0 0 {name=l23 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 2050 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 -60 0 0 {name=MQ1 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 60 0 0 {name=MQ2 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2330 -60 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2220 0 0 0 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2180 60 0 0 {name=l27 sig_type=std_logic lab=OFF}
C {capa.sym} 2420 -120 0 0 {name=C_wire_GATE value=40f m=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 -30 0 0 {name=MC1 W=1000 L=0.6 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2670 -30 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2760 -30 0 0 {name=MC2 W=1000 L=0.6 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2890 -30 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2860 170 2 1 {name=RD L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2960 260 0 0 {name=MD W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_wire.sym} 2975 215 0 0 {name=l29 sig_type=std_logic lab=DISCHARGE}
C {lab_pin.sym} 2940 260 0 0 {name=l30 sig_type=std_logic lab=OFF}
C {capa.sym} 3180 180 0 0 {name=C_wire_VOUT value=30f m=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 520 2 1 {name=RT1 L=900 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 610 2 1 {name=RT2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=CT model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 470 0 0 {name=l31 sig_type=std_logic lab=ON_H}
C {lab_pin.sym} 1280 520 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 610 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1300 565 0 1 {name=l34 sig_type=std_logic lab=ON_TAP}
C {lab_wire.sym} 1380 670 0 0 {name=l35 sig_type=std_logic lab=ON_DELAYED}
C {lab_pin.sym} 1400 730 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 520 2 1 {name=RF1 L=34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 610 2 1 {name=RF2 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1540 470 0 0 {name=l37 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1580 520 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 610 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1600 575 0 1 {name=l40 sig_type=std_logic lab=FAST_HOLD}
C {lab_wire.sym} 1600 648 0 1 {name=l41 sig_type=std_logic lab=FAST_LOW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 680 0 0 {name=MF1 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 680 0 0 {name=l42 sig_type=std_logic lab=ON_DELAYED}
C {lab_pin.sym} 1660 680 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1600 725 0 1 {name=l44 sig_type=std_logic lab=FAST_MID}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 770 0 0 {name=MF3 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l45 sig_type=std_logic lab=OFF}
C {lab_pin.sym} 1660 800 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 520 0 0 {name=MF2 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 520 0 0 {name=l47 sig_type=std_logic lab=ON_TAP}
C {lab_pin.sym} 1960 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 590 0 1 {name=l49 sig_type=std_logic lab=HOLD}
N -60 -280 1300 -280 {}
N -60 360 3180 360 {}
N 60 -170 60 170 {}
N 100 -140 100 140 {}
N 100 -170 100 -200 {}
N 100 -200 100 -280 {}
N 100 170 100 200 {}
N 100 200 100 360 {}
N -60 0 60 0 {}
N 360 -170 360 170 {}
N 400 -140 400 140 {}
N 400 -170 400 -200 {}
N 400 -200 400 -280 {}
N 400 170 400 200 {}
N 400 200 400 360 {}
N 100 0 360 0 {}
N 400 0 640 0 {}
N 640 0 640 170 {}
N 640 170 700 170 {}
N 580 0 580 30 {}
N 580 90 580 360 {}
N 660 -240 1040 -240 {}
N 740 -170 740 -200 {}
N 740 -200 740 -240 {}
N 1040 -170 1040 -200 {}
N 1040 -200 1040 -240 {}
N 740 170 740 200 {}
N 740 200 740 360 {}
N 1040 170 1040 200 {}
N 1040 200 1040 360 {}
N 740 -140 740 140 {}
N 1040 -140 1040 140 {}
N 1000 -170 1000 -80 {}
N 1000 -80 740 -80 {}
N 1040 0 1140 0 {}
N 1100 0 1100 30 {}
N 1100 90 1100 360 {}
N 1280 -190 1260 -190 {}
N 1280 -100 1260 -100 {}
N 1300 -160 1300 -130 {}
N 1280 -10 1260 -10 {}
N 1300 -70 1300 -40 {}
N 1280 80 1260 80 {}
N 1300 20 1300 50 {}
N 1280 170 1260 170 {}
N 1300 110 1300 140 {}
N 1280 260 1260 260 {}
N 1300 200 1300 230 {}
N 1260 -190 1260 360 {}
N 1500 -190 1480 -190 {}
N 1500 -100 1480 -100 {}
N 1520 -160 1520 -130 {}
N 1500 -10 1480 -10 {}
N 1520 -70 1520 -40 {}
N 1500 80 1480 80 {}
N 1520 20 1520 50 {}
N 1500 170 1480 170 {}
N 1520 110 1520 140 {}
N 1500 260 1480 260 {}
N 1520 200 1520 230 {}
N 1480 -190 1480 360 {}
N 1720 -190 1700 -190 {}
N 1720 -100 1700 -100 {}
N 1740 -160 1740 -130 {}
N 1720 -10 1700 -10 {}
N 1740 -70 1740 -40 {}
N 1720 80 1700 80 {}
N 1740 20 1740 50 {}
N 1720 170 1700 170 {}
N 1740 110 1740 140 {}
N 1700 -190 1700 360 {}
N 1300 -280 1300 -220 {}
N 1300 290 1300 320 {}
N 1300 320 1420 320 {}
N 1420 320 1420 -250 {}
N 1420 -250 1520 -250 {}
N 1520 -250 1520 -220 {}
N 1520 290 1520 320 {}
N 1520 320 1640 320 {}
N 1640 320 1640 -250 {}
N 1640 -250 1740 -250 {}
N 1740 -250 1740 -220 {}
N 1740 200 1740 215 {}
N 1740 215 1840 215 {}
N 1840 215 1840 230 {}
N 1840 260 1840 290 {}
N 1840 290 1840 360 {}
N 1740 35 1930 35 {}
N 1930 35 1930 -70 {}
N 1930 -100 2050 -100 {}
N 1930 -130 1930 -180 {}
N 1930 -180 3280 -180 {}
N 2220 -90 2220 -180 {}
N 2180 -60 2180 -120 {}
N 2180 -120 2220 -120 {}
N 2220 -60 2330 -60 {}
N 2220 -30 2220 30 {}
N 2220 60 2220 90 {}
N 2220 90 2220 360 {}
N 2420 -150 2420 -180 {}
N 2420 -90 2420 360 {}
N 2560 -60 2560 -180 {}
N 2520 -30 2520 -100 {}
N 2520 -100 2560 -100 {}
N 2560 -30 2670 -30 {}
N 2560 0 2560 120 {}
N 2780 -60 2780 -180 {}
N 2740 -30 2740 -100 {}
N 2740 -100 2780 -100 {}
N 2780 -30 2890 -30 {}
N 2780 0 2780 120 {}
N 2560 120 3280 120 {}
N 2860 140 2860 120 {}
N 2860 200 2860 215 {}
N 2860 215 2980 215 {}
N 2980 215 2980 230 {}
N 2840 170 2820 170 {}
N 2820 170 2820 360 {}
N 2980 260 2980 290 {}
N 2980 290 2980 360 {}
N 3180 150 3180 120 {}
N 3180 210 3180 360 {}
N 1300 470 1300 490 {}
N 1240 470 1300 470 {}
N 1300 550 1300 580 {}
N 1300 640 1300 670 {}
N 1300 670 1400 670 {}
N 1600 470 1600 490 {}
N 1540 470 1600 470 {}
N 1600 550 1600 580 {}
N 1600 640 1600 650 {}
N 1600 680 1660 680 {}
N 1600 710 1600 740 {}
N 1600 770 1600 800 {}
N 1600 800 1660 800 {}
N 1600 565 1690 565 {}
N 1690 565 1690 460 {}
N 1690 460 1900 460 {}
N 1900 460 1900 490 {}
N 1900 520 1960 520 {}
N 1900 550 1900 590 {}
N 1900 590 1960 590 {}
