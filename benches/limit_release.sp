* Echora current limit: output after a 5 Ohm overload is released

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 1.4k

* 5 Ohm to ground from 4 to 6 us
VOVERLOAD overload 0 PWL(0 0 4u 0 4.01u 1 6u 1 6.01u 0)
BOVERLOAD vout 0 I=v(vout)*v(overload)/5

.control
set num_threads=1
save v(vout) v(overload) v(xdut.xopen.gate)
tran 1n 12u 0 5n

meas tran overload_a avg v(vout) from=5.5u to=6u
let overload_current_ma = 1000 * overload_a / 5
meas tran release_vout_max_v max v(vout) from=6u to=12u

* last time VOUT leaves the 2 % band after the release; stays at 1000 us if it ends outside
let band_error = abs(v(vout) - 1.4)
meas tran t_back when band_error=0.028 cross=last from=6.01u
meas tran end_error avg band_error from=11.5u to=12u
let release_settle_us = 1000
if end_error < 0.028
  let release_settle_us = 1e6 * (t_back - 6.01u)
end
print overload_current_ma release_vout_max_v release_settle_us
.endc
.end
