* Echora core pump output under the amplifier's load, 10 mA

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice
.include spice/echora_enable.spice
.include spice/echora_pass.spice
.include spice/echora_divider.spice
.include spice/echora_output_cap.spice
.include spice/echora_limit.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

.control
set num_threads=1
save v(xdut.xopen.vboost) v(xdut.xopen.gate) v(vout)
tran 0.5n 10u 0 2n

* twenty clock periods once the output has settled
meas tran vboost_avg avg v(xdut.xopen.vboost) from=8u to=10u
meas tran vboost_low min v(xdut.xopen.vboost) from=8u to=10u
let vboost_v = vboost_avg
let vboost_min_v = vboost_low
print vboost_v vboost_min_v
* room left to the output mirror and its cascode above the pass gate at 10 mA
let room = v(xdut.xopen.vboost) - v(xdut.xopen.gate)
meas tran room_low min room from=8u to=10u
let headroom_min_v = room_low
print headroom_min_v
.endc
.end
