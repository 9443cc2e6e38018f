* Echora current limit: threshold on a load rising 15 mA per microsecond from 10 mA, so the static threshold is lower

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

* conductance ramp from 5 to 11 us, 90 mA more at 1.40 V by its end
VRAMP ramp 0 PWL(0 0 5u 0 11u 1)
BRAMP vout 0 I=v(vout)*v(ramp)/15.56

.control
set num_threads=1
save v(vout) v(ramp)
tran 2n 11u 0 5n

let load_current = v(vout) / 140 + v(vout) * v(ramp) / 15.56
meas tran v_10ma avg v(vout) from=4u to=5u
let v_knee = 0.98 * v_10ma
* the load current where VOUT first falls 2 % under its 10 mA level
meas tran t_knee when v(vout)=v_knee fall=1 from=5u
meas tran threshold_a find load_current at=t_knee
let threshold_ma = 1000 * threshold_a
print v_10ma threshold_ma
.endc
.end
