.subckt echora_amp VBOOST VSS ON_H VBP VBN VCN VCP VREF FB VOUT GATE
* tail and input pairs
XM0 TAIL VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=28 L=4 nf=14 ; 14 uA
XM1A X1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=4 ; weak inversion for gm/I
XM1B D1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=4
XM2A X2 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=4
XM2B D2 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=40 L=1 nf=4

* recycling mirrors
XM3A D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XM3B X2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=2 nf=3 ; K = 3
XM4A D2 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1
XM4B X1 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=2 nf=3 ; K = 3

* cascodes
XM5 L VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1
XM6 GATE VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1
XM11 L VCP T1 VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2
XM12 GATE VCP T2 VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2

* output mirror
XM9 T1 L VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=2
XM10 T2 L VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=8 L=2 nf=2 ; slewing source

* gate kick, a source of its own beside the slewing source XM10, whose gate stays uncoupled
XMKR KB KB VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=10 ; the same device as XMK, so the kick rests at one bias unit
XMNR KB VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ; one unit, 1.3 uA
XRK KG KB VSS sky130_fd_pr__res_high_po W=0.35 L=250 ; keeps the kick bias corner well below the loop crossover
XCK KG VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=1 ; 2 pF from VOUT
XCKB KG VBOOST sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=1 ; 2 pF to VBOOST halves the pump ripple across the kick's gate, which its exponential law would rectify
XMK GATE KG VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=10 ; weak inversion at rest, so a 100 mV drop of VOUT gives about ten times its rest current
XMNC GATE VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ; one unit, cancels the kick rest current
* power-down
XMD1 L ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1
XMD2 KB ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1

* wire loads
C_wire_GATE GATE VSS 30f
C_wire_FB FB VSS 30f
C_wire_VREF VREF VSS 30f
C_wire_VOUT VOUT VSS 30f
.ends
