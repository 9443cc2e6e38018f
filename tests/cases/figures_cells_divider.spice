* The cells of bench divider
* echora_divider
.subckt echora_divider VOUT FB VSS
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_1p41 l=17.78 mult=1 m=1
XRL1 U1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=17.78 mult=1 m=1
.ends echora_divider
