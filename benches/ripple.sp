* Echora pump ripple at the output, 10 mA

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

.control
set num_threads=1
save v(vout)
tran 0.5n 10u 0 2n

* twenty clock periods
meas tran v_high max v(vout) from=8u to=10u
meas tran v_low min v(vout) from=8u to=10u
let ripple_mvpp = 1000 * (v_high - v_low)
print ripple_mvpp
.endc
.end
