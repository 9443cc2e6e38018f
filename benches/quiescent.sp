* Echora quiescent current at no load, pump running

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora

.control
set num_threads=1
save i(vsup) v(vout)
tran 1n 10u 0 5n

* whole clock periods
meas tran supply_current avg i(vsup) from=8u to=10u
let iq_ua = -1e6 * supply_current
print iq_ua
.endc
.end
