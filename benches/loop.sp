* Echora loop gain by Tian's two injections, in transient with the pump running

.param t_en=0.2u t_off=30u
.param injected_voltage=2m injected_current=0
.param cext=0
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

* loop broken between the divider tap fbd and the amplifier input x
.subckt echora_broken VIN VSS EN CLK VREF VOUT FBD FBA
XOPEN VIN VSS EN CLK VREF VOUT FBD FBA echora_open
.ends echora_broken
XDUT vin 0 en clk vref vout fbd x echora_broken
RLOAD vout 0 {1.4/max(iload, 1e-9)}

* the integrator's own capacitance on VOUT, beside the block's 100 pF
CEXT vout 0 {max(cext, 1e-18)}

* seven tones in series, all whole periods of the last 8 us
* echora.loop reads the frequencies from these lines, so keep their SIN(0 {injected_...} F) form
VTIAN x tone1 DC 0 SIN(0 {injected_voltage} 0.125e6)
VTONE2 tone1 tone2 DC 0 SIN(0 {injected_voltage} 0.25e6)
VTONE3 tone2 tone3 DC 0 SIN(0 {injected_voltage} 0.5e6)
VTONE4 tone3 tone4 DC 0 SIN(0 {injected_voltage} 1e6)
VTONE5 tone4 tone5 DC 0 SIN(0 {injected_voltage} 1.5e6)
VTONE6 tone5 tone6 DC 0 SIN(0 {injected_voltage} 2e6)
VTONE7 tone6 fbd DC 0 SIN(0 {injected_voltage} 4e6)

* and the same tones as currents into x
ITONE1 0 x DC 0 SIN(0 {injected_current} 0.125e6)
ITONE2 0 x DC 0 SIN(0 {injected_current} 0.25e6)
ITONE3 0 x DC 0 SIN(0 {injected_current} 0.5e6)
ITONE4 0 x DC 0 SIN(0 {injected_current} 1e6)
ITONE5 0 x DC 0 SIN(0 {injected_current} 1.5e6)
ITONE6 0 x DC 0 SIN(0 {injected_current} 2e6)
ITONE7 0 x DC 0 SIN(0 {injected_current} 4e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(fbd) i(vtian)

* 12 us before the window, so that waking into the largest capacitance at no load has settled
tran 1n 20u 0 5n
wrdata loop_v.txt v(x) v(fbd) i(vtian)

alterparam injected_voltage=0
alterparam injected_current=0.2u
reset
* reset reloads the kit's models, so the well diodes take their series term again
altermod xdut.xopen.xpass.xdpw:diodeint rs=900
altermod xdut.xopen.xpass.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900
tran 1n 20u 0 5n
wrdata loop_i.txt v(x) v(fbd) i(vtian)
.endc
.end
