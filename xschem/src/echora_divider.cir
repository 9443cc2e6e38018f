.subckt echora_divider VOUT FB VSS
* upper arm, four units of 5.83 kOhm
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; 23.3 kOhm arms pass 30 uA, which keeps the no-load output pole near 1.4 MHz for 53 deg of margin at ff and leaves 10 uA for the quiescent current
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; unit
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; unit
XRU4 U3 FB VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; unit

* lower arm
XRL1 FB L1 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; same unit, so the ratio is set by count alone
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; unit
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; unit
XRL4 L3 VSS VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; unit

* end dummies
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; keeps the outer units' etch like the inner ones
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; dummy at the other end

* wire loads
C_wire_FB FB VSS 15f ; short run to the amplifier input
C_wire_VOUT VOUT VSS 20f
.ends
