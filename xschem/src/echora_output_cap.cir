.subckt echora_output_cap VOUT VSS
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 ; 55 units of 1.82 pF give 100 pF
C_wire_VOUT VOUT VSS 150f ; top plate mesh over the array
.ends
