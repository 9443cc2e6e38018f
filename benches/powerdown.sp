* Echora power-down current, clock running

.param t_en=1 t_off=2
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 1.4k

.control
set num_threads=1
save i(vsup) v(vin) v(vout) v(xdut.xopen.gate)
tran 1n 6u 0 5n

* whole clock periods
meas tran supply_current avg i(vsup) from=4u to=6u
let ipd_ua = -1e6 * supply_current
* the pass device's thin oxide, gate to drain and gate to source and p-well, either way round
let drain_over_gate = abs(v(vin) - v(xdut.xopen.gate))
let gate_over_output = abs(v(xdut.xopen.gate) - v(vout))
meas tran drain_over_gate_max max drain_over_gate from=0 to=6u
meas tran gate_over_output_max max gate_over_output from=0 to=6u
let oxide_stress_v = max(drain_over_gate_max, gate_over_output_max)
meas tran vout_pd_v avg v(vout) from=4u to=6u
print ipd_ua oxide_stress_v vout_pd_v
.endc
.end
