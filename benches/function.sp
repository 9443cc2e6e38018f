* Echora function: wake, regulate 1 to 10 mA, overload, power down

.param t_en=1u t_off=19u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 1.4k

* 9 mA step from 8 to 11 us, inside the enabled interval
ISTEP vout 0 PWL(0 0 8u 0 8.01u 9m 11u 9m 11.01u 0)

* overload from 14 to 15 us, 5 Ohm to ground
VOVERLOAD overload 0 PWL(0 0 14u 0 14.01u 1 15u 1 15.01u 0)
BOVERLOAD vout 0 I=v(vout)*v(overload)/5

.control
set num_threads=1
save v(en) v(vin) v(vout) v(xdut.xopen.gate) v(xdut.xopen.vboost) @m.xdut.xopen.xenable.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xopen.xenable.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n 24u 0 5n

let gate = v(xdut.xopen.gate)
let vboost = v(xdut.xopen.vboost)
let gate_over_output = gate - v(vout)
let drain_over_gate = v(vin) - gate
let gate_over_drain = gate - v(vin)
let output_over_gate = v(vout) - gate

* regulation at 1, 10, 1 mA and after the overload
meas tran v_1ma avg v(vout) from=7u to=8u
meas tran v_10ma avg v(vout) from=10u to=11u
meas tran v_back avg v(vout) from=13u to=14u
meas tran v_recovered avg v(vout) from=18u to=19u
let error_max = max(abs(v_1ma - 1.4), abs(v_10ma - 1.4))
let error_max = max(error_max, max(abs(v_back - 1.4), abs(v_recovered - 1.4)))
let vout_error_pct = 100 * error_max / 1.4

* overshoot once the overload lets go, up to power-down
meas tran vout_max_after_overload_v max v(vout) from=15u to=19u

* clamp and thin-oxide stress over the whole run
meas tran gate_over_output_max_v max gate_over_output from=0 to=24u
meas tran drain_over_gate_max max drain_over_gate from=0 to=24u
meas tran gate_over_drain_max max gate_over_drain from=0 to=24u
meas tran output_over_gate_max max output_over_gate from=0 to=24u
let oxide_stress_v = max(max(drain_over_gate_max, gate_over_drain_max), max(gate_over_output_max_v, output_over_gate_max))

* gate clamp during the wake-up, where GATE stands highest over VOUT
let clamp_current = @m.xdut.xopen.xenable.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xopen.xenable.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran wake_gate_over_output_v max gate_over_output from=1u to=7u
meas tran clamp_wake_a max clamp_current from=1u to=7u
let clamp_wake_ua = 1e6 * clamp_wake_a

* power-down
meas tran vout_min_v min v(vout) from=0 to=24u
meas tran vout_off_v avg v(vout) from=23u to=24u

print vout_error_pct gate_over_output_max_v oxide_stress_v vout_min_v vout_off_v
print v_1ma v_10ma v_back v_recovered vout_max_after_overload_v
print wake_gate_over_output_v clamp_wake_ua

set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(vout) gate vboost
.endc
.end
