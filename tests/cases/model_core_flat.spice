* A small core in the form Magic extracts it, for the pump's cut
.subckt echora_pass VIN GATE VOUT VSS
XM1 VIN GATE VOUT VOUT sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=1
.ends
.subckt echora_core VIN VSS CLK ON ON_H VREF FB GATE VOUT VBOOST
X0 xpump_clkn CLK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 xpump_fly1 xpump_plate1 sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X2 VBOOST xpump_fly2 xpump_fly1 VBOOST sky130_fd_pr__pfet_g5v0d10v5 ad=0.87 pd=6.29
+ as=0.87 ps=6.29 w=6 l=0.5
X3 VBOOST VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 VBOOST VBOOST VIN VBOOST sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 GATE vcp xamp_t2 VBOOST sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X6 vbp VBOOST sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X7 VBOOST VBOOST VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
Cw0 CLK ON 9.45e-15
Cw1 VBOOST VSS 2.5e-14
Cw2 xpump_fly1 VOUT 1.5e-16
Cw3 GATE xpump_plate1 2.5e-16
Cw4 VIN vbp 6.7e-16
.ends
