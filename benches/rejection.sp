* Echora supply rejection: 20 mV sine on the input, 10 mA

.param t_en=0.5u t_off=20u
.param tone=1e6
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd} SIN({vdd} 20m {tone})
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xopen.vboost)

tran 1n 10u 0 5n
wrdata rejection_1mhz.txt v(vin) v(vout) v(xdut.xopen.vboost)

alterparam tone=5e6
reset
* reset reloads the kit's models, so the well diodes take their series term again
altermod xdut.xopen.xpass.xdpw:diodeint rs=900
altermod xdut.xopen.xpass.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900
tran 1n 10u 0 5n
wrdata rejection_5mhz.txt v(vin) v(vout) v(xdut.xopen.vboost)
.endc
.end
