* Echora load step: 1 to 10 mA and back with 10 ns edges

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 1.4k
ISTEP vout 0 PWL(0 0 7u 0 7.01u 9m 11u 9m 11.01u 0)

.control
set num_threads=1
save v(vout) v(xdut.xopen.gate)
tran 0.2n 13u 0 2n
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) v(xdut.xopen.gate)

meas tran v_before avg v(vout) from=6u to=7u
meas tran v_lowest min v(vout) from=7u to=8u
meas tran gate_before avg v(xdut.xopen.gate) from=6u to=7u
meas tran gate_at_edge find v(xdut.xopen.gate) at=7.01u
let undershoot_mv = 1000 * (v_before - v_lowest)
let gate_lift_mv = 1000 * (gate_at_edge - gate_before)
print undershoot_mv gate_lift_mv

* release at 11 us, once the 10 mA level has settled
meas tran v_highest max v(vout) from=11u to=13u
let release_overshoot_mv = 1000 * (v_highest - v_before)
print release_overshoot_mv
.endc
.end
