.subckt echora_amp VBOOST VSS ON_H VBP VBN VCN VCP VREF FB VOUT GATE
* tail and input pairs
XM0 TAIL VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=56 L=4 nf=28 ; 28 units, 36 uA
XM1A X1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=120 L=1 nf=12 ; weak inversion for gm/I, 120 um2 a quarter for offset
XM1B D1 VREF TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=120 L=1 nf=12 ; the same as XM1A, one of four equal input devices
XM2A X2 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=120 L=1 nf=12 ; matched to XM1A
XM2B D2 FB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=120 L=1 nf=12 ; matched to XM1A

* recycling mirrors
XM3A D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 nf=2 ; diode of the recycling mirror, strong inversion and L=4 for matching
XM3B X2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=4 nf=6 ; K = 3
XM4A D2 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 nf=2 ; matched to XM3A
XM4B X1 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=4 nf=6 ; K = 3

* cascodes
XM5 L VCN X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ; folding cascode, W/L 10 keeps X1 low enough for the K = 3 mirror to saturate
XM6 GATE VCN X2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ; matched to XM5, its drain is the output
XM11 L VCP T1 VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=48 L=1 nf=12 ; PMOS cascode, W/L 48 so that it saturates in the 0.7 V left above GATE at ff
XM12 GATE VCP T2 VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=48 L=1 nf=12 ; matched to XM11

* output mirror
XM9 T1 L VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=48 L=2 nf=12 ; output mirror diode side, W/L 24 for a saturation voltage near 0.2 V
XM10 T2 L VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=48 L=2 nf=12 ; slewing source

* gate kick: a common-gate stage from VOUT, mirrored ten times into GATE beside the slewing source XM10.
* A slow source, a copy of the stage's rest turned up by 1.05, feeds the mirror input more than the
* stage takes, so at rest the mirror diode is off and the kick puts no current, and no spread, into
* GATE; a fall of VOUT lifts the stage's current above that source within a few mV and turns the mirror
* on, and a rise of VOUT in wake-up turns it further off.
XMKP KV VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=2 ; two units for the common-gate bias
XMKB KV KV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ; diode at the current density of the cascode bias XMN4
XCKV KV VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 ; 2 pF holds the common gate still while its source falls
XMKC KD KV KS VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 nf=3 ; W/L 60 stays near weak inversion to about 20 uA, so its current grows exponentially with the fall of VOUT; small for little drain capacitance on KD
XMKS KS VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 nf=6 ; six bias units at twice the unit's length and width, 7.5 uA: the stage's rest, the base of its exponential
XCK KS VOUT sky130_fd_pr__cap_mim_m3_1 W=30 L=33 MF=2 ; 4 pF, 0.56 pC for a 140 mV fall
XMKT KT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=8 nf=6 ; a copy of XMKS, so the source above the mirror follows the stage's rest by construction
XMKJ KT KT VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=20 ; 20 units, turns that copy toward VBOOST
XMKI KD KT VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=42 L=4 nf=21 ; 21 units against XMKJ's 20: 1.05 times the stage's rest, so the diode stays off over skew and mismatch yet KD moves little before it conducts
XMKD KD KD VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ; mirror diode, shortest length for the least charge on KD: it carries no rest, so its matching does not matter
XMK GATE KD VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=5 ; ten times the diode

* power-down
XMD1 L ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: turns the output mirror off
XMD2 KD ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: turns the kick mirror off
.ends
