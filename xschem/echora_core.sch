v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge-pump doubler} 320 110 0 0 0.2 0.2 {}
T {folded-cascode error
amplifier and gate kick} 1260 205 0 0 0.2 0.2 {}
T {echora_core} 0 -340 0 0 0.4 0.4 {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=VIN}
C {iopin.sym} 0 260 0 1 {name=p2 lab=VSS}
C {iopin.sym} 0 -20 0 1 {name=p3 lab=CLK}
C {iopin.sym} 0 20 0 1 {name=p4 lab=ON}
C {iopin.sym} 600 0 0 1 {name=p5 lab=ON_H}
C {iopin.sym} 1020 70 0 1 {name=p6 lab=VREF}
C {iopin.sym} 1020 100 0 1 {name=p7 lab=FB}
C {iopin.sym} 1440 0 0 0 {name=p8 lab=GATE}
C {iopin.sym} 1020 130 0 1 {name=p9 lab=VOUT}
C {iopin.sym} 1500 -220 0 0 {name=p10 lab=VBOOST}
C {echora_pump.sym} 300 0 0 0 {name=XPUMP}
C {echora_bias.sym} 800 0 0 0 {name=XBIAS}
C {echora_amp.sym} 1240 0 0 0 {name=XAMP}
C {lab_pin.sym} 1120 -90 0 0 {name=l1 sig_type=std_logic lab=ON_H}
C {lab_wire.sym} 990 -30 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 1040 -10 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 990 10 0 0 {name=l4 sig_type=std_logic lab=VCN}
C {lab_wire.sym} 1040 30 0 0 {name=l5 sig_type=std_logic lab=VCP}
N 0 -260 300 -260 {}
N 300 -260 300 -80 {}
N 420 0 480 0 {}
N 480 0 480 -220 {}
N 480 -220 1500 -220 {}
N 800 -100 800 -220 {}
N 1240 -140 1240 -220 {}
N 0 260 1240 260 {}
N 300 80 300 260 {}
N 800 100 800 260 {}
N 1240 180 1240 260 {}
N 0 -20 180 -20 {}
N 0 20 180 20 {}
N 600 0 680 0 {}
N 920 -30 1120 -30 {}
N 920 -10 1120 -10 {}
N 920 10 1120 10 {}
N 920 30 1120 30 {}
N 1020 70 1120 70 {}
N 1020 100 1120 100 {}
N 1020 130 1120 130 {}
N 1360 0 1440 0 {}
