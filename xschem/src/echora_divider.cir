.subckt echora_divider VOUT FB VSS
* upper arm, four units of 5.83 kOhm
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_1p41 L=23.71 ; 23.3 kOhm arms pass 30 uA, the follower's whole current at no load, so its output pole sits near 1 MHz with the block's 100 pF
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

* lead across the upper arm
XCF VOUT FB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=9 ; 15 pF puts a zero near 0.45 MHz and its pole an octave up, for 10 to 14 deg more margin at no load; 22 pF gave 1 deg more at 470 pF but slowed wake-up at ss to 4.1 us, because VOUT then creeps in with 23.3 kOhm times this capacitance

* wire loads
C_wire_FB FB VSS 15f ; short run to the amplifier input
C_wire_VOUT VOUT VSS 20f
.ends
