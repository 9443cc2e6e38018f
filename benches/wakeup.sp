* Echora wake-up at 5 mA

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 280

.control
set num_threads=1
save v(en) v(vout)
tran 1n 9u 0 5n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(en) v(vout)
.endc
.end
