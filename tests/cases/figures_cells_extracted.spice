* The cells of bench wakeup
* echora_core, extracted by Magic
.subckt echora_core VIN VSS CLK ON ON_H VREF FB GATE VOUT VBOOST
X0 VBOOST vbp xamp_tail VBOOST sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
Cw313 xpump_fly2 xpump_plate2 4.6085e-13
.ends echora_core

* echora_enable
.subckt echora_enable VIN VBOOST VSS EN GATE VOUT ON ON_H
XRD VOUT DISCHARGE VSS sky130_fd_pr__res_high_po_1p41 l=20.19 mult=1 m=1
.ends echora_enable

* echora_pass
.subckt echora_pass VIN GATE VOUT VSS
XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=35 m=35
.ends echora_pass

* echora_divider
.subckt echora_divider VOUT FB VSS
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_1p41 l=17.78 mult=1 m=1
.ends echora_divider

* echora_output_cap
.subckt echora_output_cap VOUT VSS
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=55 m=55
.ends echora_output_cap
