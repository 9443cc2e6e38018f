.subckt echora_pass VIN GATE VOUT VSS
* follower
XM1 VIN GATE VOUT VOUT sky130_fd_pr__nfet_01v8_lvt W=1000 L=0.5 nf=100 ; three thirds of W/L 3000/0.5, 10 um fingers: the lower density brings dVgs for 1 to 10 mA nearer n*Ut*ln 10
XM2 VIN GATE VOUT VOUT sky130_fd_pr__nfet_01v8_lvt W=1000 L=0.5 nf=100 ; the kit's widest bin stops at 1 mm, so the device is split
XM3 VIN GATE VOUT VOUT sky130_fd_pr__nfet_01v8_lvt W=1000 L=0.5 nf=100 ; the third part

* gate pole and rejection divider
XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=35 ; 60 pF, set by rejection at ff (Cgd/C_G) against wake-up slew at ss

* p-well in deep n-well
XDPW VOUT VIN sky130_fd_pr__model__parasitic__diode_pw2dn area=3900 perim=650 ; p-well of 300 fingers, 323 by 12 um
XDNW VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=5200 perim=700 ; deep n-well 1.5 um outside the p-well

* wire loads
C_wire_GATE GATE VSS 90f ; gate bus along 323 um
C_wire_VOUT VOUT VSS 120f ; output bus to the cap array
C_wire_VIN VIN VSS 120f ; input bus
.ends
