* Series term of the pass device's well diodes, for every bench

* The kit's combined p-well and deep n-well diode models carry a series term of
* 900e-12, scaled for area in square metres. ngspice reads their area in square
* microns and gets 3.5e-13 Ohm, whose rounding puts up to 0.5 mA of current that
* no source supplies into VOUT. 900 is the value of the kit's discrete model, about
* 0.35 Ohm here. A run whose models did not take it stops, printing no figure.
.control
altermod xdut.xopen.xpass.xdpw:diodeint rs=900
altermod xdut.xopen.xpass.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900
let well_rs = 0
let well_rs = @xdut.xopen.xpass.xdpw:diodeint[rs] + @xdut.xopen.xpass.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode[rs]
if well_rs <> 1800
  echo "the pass device's well diodes kept the kit's series term"
  quit 1
end
.endc
