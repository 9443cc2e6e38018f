* Echora pump alone: two loads, a VIN tone and a wake-up, for the averaged model

* circuit.spice holds the corner's models and the core's pump, cut from the core netlist
.include circuit.spice

.param rload=80k
.param tone=0 tone_low=0.5e6 tone_high=2e6 t_on=0.2u

* input with two tones in series, 10 mV each once tone=1
VSUP sup tone_mid DC {vdd} SIN({vdd} {10m * tone} {tone_low})
VTONE tone_mid 0 DC 0 SIN(0 {10m * tone} {tone_high})
RSUP sup vin 0.5

VCLK clock_drive 0 PULSE(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clock_drive clk 50
VON on_drive 0 PULSE(0 {vdd} {t_on} 1n 1n 1 2)
RON on_drive on 1k

XPUMP vin 0 clk on vboost echora_core_pump
RLOAD vboost 0 {rload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vboost)

* light load, with the wake-up from ON
tran 1n 12u 0 1n
wrdata pump_light.txt v(vin) v(vboost)
let rload_light = @rload[resistance]
print rload_light

alterparam rload=27k
reset
tran 1n 12u 0 1n
wrdata pump_heavy.txt v(vin) v(vboost)
let rload_heavy = @rload[resistance]
print rload_heavy

alterparam rload=80k
alterparam tone=1
reset
tran 1n 12u 0 1n
wrdata pump_tone.txt v(vin) v(vboost)
.endc
.end
