* echora_enable as typed out by xschem/generate.py before it was drawn, the reference of make compare-netlists
.subckt echora_enable VIN VBOOST VSS EN GATE VOUT ON ON_H
*.PININFO VIN:B VBOOST:B VSS:B EN:B GATE:B VOUT:B ON:B ON_H:B
XMB1 OFF EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB2 OFF EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB3 ON OFF VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB4 ON OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML1 OFF_H ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML2 ON_H OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML3 OFF_H ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XML4 ON_H OFF_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRH1 VIN H1 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH2 H1 H2 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH3 H2 H3 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH4 H3 H4 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH5 H4 H5 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH6 H5 H6 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH7 H6 H7 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH8 H7 H8 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH9 H8 H9 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH10 H9 H10 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH11 H10 H11 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH12 H11 H12 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH13 H12 H13 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH14 H13 H14 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH15 H14 HOLD VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH16 HOLD H16 VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XRH17 H16 HOLD_LOW VSS sky130_fd_pr__res_high_po_0p35 L=27 mult=1 m=1
XMH1 HOLD_LOW OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMH2 GATE OFF HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ1 GATE GATE Q VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMQ2 Q OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRD VOUT DISCHARGE VSS sky130_fd_pr__res_high_po_0p35 L=50 mult=1 m=1
XMD DISCHARGE OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRT1 ON_H ON_TAP VSS sky130_fd_pr__res_high_po_0p35 L=900 mult=1 m=1
XRT2 ON_TAP ON_DELAYED VSS sky130_fd_pr__res_high_po_0p35 L=300 mult=1 m=1
XCT ON_DELAYED VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XRF1 VIN FAST_HOLD VSS sky130_fd_pr__res_high_po_0p35 L=34 mult=1 m=1
XRF2 FAST_HOLD FAST_LOW VSS sky130_fd_pr__res_high_po_0p35 L=4 mult=1 m=1
XMF1 FAST_LOW ON_DELAYED FAST_MID VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMF3 FAST_MID OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMF2 FAST_HOLD ON_TAP HOLD VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC1 GATE GATE VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1000 nf=50 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMC2 GATE GATE VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1000 nf=50 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
C_wire_GATE GATE VSS 40f m=1
C_wire_VOUT VOUT VSS 30f m=1
C_wire_ON ON VSS 20f m=1
C_wire_ON_H ON_H VSS 20f m=1
.ends
