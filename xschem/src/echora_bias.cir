.subckt echora_bias VBOOST VSS ON_H VBP VBN VCN VCP
* enable inverter
XMI1 OFF_H ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ; inverter on VBOOST for the power-down switches
XMI2 OFF_H ON_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; inverter on VBOOST

* beta multiplier
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ; weak inversion, so the current is nVt ln4 / R
XMN2 VBP NG NS VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=8 ; four times XMN1
XR1 NS VSS VSS sky130_fd_pr__res_high_po_1p41 L=190.8 ; 44 kOhm for about 1 uA, at a width the kit's generator draws
XMP1 VBP VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ; unit source, 1 uA
XMP2 NG VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ; matched to XMP1

* start-up
XMS1 VBP SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ; start-up injector, pulls VBP down while NG is low
XMS2 SU1 OFF_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 nf=1 ; three long devices keep the pull-up near 0.5 uA
XMS3 SU2 OFF_H SU1 VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 nf=1 ; in series with XMS2
XMS4 SU OFF_H SU2 VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=20 nf=1 ; in series with XMS2
XMS5 SU NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=1 nf=4 ; overpowers the pull-up once the loop runs

* NMOS reference
XMP3 VBN VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ; one unit into the NMOS reference
XMN3 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ; unit sink, strong inversion for matching

* cascode gates
XMP4 VCN VBP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 nf=1 ; one unit into the cascode bias
XMN4 VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=12 nf=1 ; W/L 1/12 sets VCN so that the K = 3 mirrors sit 0.1 V into saturation
XMN5 VCP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ; one unit out of the PMOS cascode bias
XMP5 VCP VCP VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1 ; W/L 1/4 sets VCP so that the output mirror and its cascode both saturate in the 0.7 V above GATE at ff

* power-down
XMD1 VBP ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: VBP to VBOOST
XMD2 NG OFF_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: NG to ground
XMD3 SU OFF_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: start-up node to ground
XMD4 VBN OFF_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: VBN to ground
XMD5 VCN OFF_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: VCN to ground
XMD6 VCP ON_H VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ; power-down: VCP to VBOOST

* rail bypass, so the PMOS sources on VBOOST see its pump and input ripple on gate and source alike
XCBP VBP VBOOST sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 ; 2 pF
.ends
