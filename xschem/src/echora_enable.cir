.subckt echora_enable VIN VBOOST VSS EN GATE VOUT ON ON_H
* input buffer
XMB1 OFF EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ; input inverter on VIN, no thin oxide
XMB2 OFF EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; half the PMOS width
XMB3 ON OFF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ; drives the pump's clock gate
XMB4 ON OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ; half the PMOS width

* level shift to VBOOST
XML1 OFF_H ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ; four times the pull-ups, so it flips with VBOOST at 3.9 V
XML2 ON_H OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ; matched to XML1
XML3 OFF_H ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ; weak cross-coupled pull-up, L=1
XML4 ON_H OFF_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ; matched to XML3

* gate hold, one ninth of VIN
XRH1 VIN H1 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; 33 kOhm units, 6.7 uA at 1.98 V
XRH2 H1 H2 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; the same unit as XRH1
XRH3 H2 H3 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit
XRH4 H3 H4 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit
XRH5 H4 H5 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit
XRH6 H5 H6 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit
XRH7 H6 H7 VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit
XRH8 H7 HOLD VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; unit
XRH9 HOLD HOLD_LOW VSS sky130_fd_pr__res_high_po_1p41 L=141.5 ; GATE sits at 0.22 V for a 1.98 V input, so the pass device's gate-drain oxide sees under 1.8 V
XMH1 HOLD_LOW OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; opens the divider while enabled, so it costs nothing then
XMH2 GATE OFF HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ; connects GATE to the hold tap in power-down

* fast gate pull-down in power-down, down to about one threshold, where the hold divider takes over
XMQ1 GATE GATE Q VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ; diode-connected, stops near 0.6 V, above the hold
XMQ2 Q OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ; on in power-down only

* output discharge
XRD VOUT DISCHARGE VSS sky130_fd_pr__res_high_po_1p41 L=20.19 ; 5 kOhm, 0.5 us against the 100 pF output
XMD DISCHARGE OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ; W/L 20 keeps its drop small against the 5 kOhm

* gate clamp
XDC1 GATE CLAMP sky130_fd_pr__diode_pd2nw_05v5 area=2500 perim=200 rs_int=600 ; 50 by 50 um each, 1.6 V at 25 uA at ss and -40 C
XDC2 CLAMP VOUT sky130_fd_pr__diode_pd2nw_05v5 area=2500 perim=200 rs_int=600 ; the kit's discrete-model series term, 0.24 Ohm here; its combined value of 600e-12 reaches ngspice as 2.4e-13 Ohm, whose current moves in 0.5 mA steps

* wire loads
C_wire_GATE GATE VSS 40f
C_wire_VOUT VOUT VSS 30f
C_wire_ON ON VSS 20f
C_wire_ON_H ON_H VSS 20f
C_wire_CLAMP CLAMP VSS 30f
.ends
