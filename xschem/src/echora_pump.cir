.subckt echora_pump VIN VSS CLK ON VBOOST
* clock gate
XMG1 CLKN ON GATEMID VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ; clock gate, NAND of CLK and ON
XMG2 GATEMID CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ; only load on CLK
XMG3 CLKN CLK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ; NAND pull-up
XMG4 CLKN ON VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ; NAND pull-up

* phase split
XMS1 CLKP CLKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5 nf=1 ; driver chain, each stage twice the last
XMS2 CLKP CLKN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ; PMOS twice the NMOS
XMS3 CLKQ CLKP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ; second stage
XMS4 CLKQ CLKP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 nf=2 ; PMOS twice the NMOS

* plate drivers
XMD1 PLATE1 CLKQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 nf=4 ; plate driver, 24 um for a 10 pF plate in about 2 ns
XMD2 PLATE1 CLKQ VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=8 ; PMOS twice the NMOS
XMD3 PLATE2 CLKP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 nf=4 ; matched to XMD1
XMD4 PLATE2 CLKP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=8 ; matched to XMD2

* flying capacitors
XCF1 FLY1 PLATE1 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=5 ; 10.3 pF
XCF2 FLY2 PLATE2 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=5 ; matched to XCF1

* cross-coupled switches
XMN1 FLY1 FLY2 VIN VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 nf=4 ; cross-coupled NMOS, charges each flying capacitor to VIN
XMN2 FLY2 FLY1 VIN VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 nf=4 ; matched to XMN1
XMP1 FLY1 FLY2 VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=8 ; cross-coupled PMOS, passes the top plate to VBOOST
XMP2 FLY2 FLY1 VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=8 ; matched to XMP1

* reservoir and precharge
XCR VBOOST VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 ; 20 pF
XMP3 VIN VBOOST VBOOST VBOOST sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ; keeps VBOOST near VIN while the clock is gated
.ends
