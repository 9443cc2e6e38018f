* Echora supply rejection at one tone, 20 mV sine on the input, 10 mA load

* circuit.spice also sets the tone, when it starts, and the run's length, saved part and largest step
.param t_en=0.5u t_off=1
.include benches/sources.spice
.include spice/echora.spice
.csparam run_stop={run_stop}
.csparam run_save={run_save}
.csparam run_step={run_step}

VSUP sup 0 DC {vdd} SIN({vdd} 20m {tone} {tone_start})
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

tran $&run_step $&run_stop $&run_save $&run_step
wrdata sweep.txt v(vin) v(vout)
.endc
.end
