* Echora current limit: output shorted after wake-up at 10 mA

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

* 0.5 Ohm from VOUT to ground from 4 us
VSHORT short 0 PWL(0 0 4u 0 4.01u 1)
BSHORT vout 0 I=v(vout)*v(short)/0.5

.control
set num_threads=1
save v(vin) v(vout) v(short) v(xdut.xopen.gate) v(xdut.xopen.xlimit.rd) v(xdut.xopen.vboost)
tran 1n 7u 0 5n

* settled current through the 0.5 Ohm, the static load left out
let short_current = v(vout) * v(short) / 0.5
meas tran short_a avg short_current from=6.5u to=7u
let short_current_ma = 1000 * short_a
meas tran vout_short_v avg v(vout) from=6.5u to=7u

* thin oxide from the short on: the pass device's gate to drain and to source and p-well,
* and every terminal pair of the limit's replica (drain RD, gate GATE, source and p-well VOUT)
let gate = v(xdut.xopen.gate)
let replica_drain = v(xdut.xopen.xlimit.rd)
let pass_gate_drain = abs(v(vin) - gate)
let gate_source = abs(gate - v(vout))
let replica_gate_drain = abs(gate - replica_drain)
let replica_drain_source = abs(replica_drain - v(vout))
meas tran pass_gate_drain_max max pass_gate_drain from=4u to=7u
meas tran gate_source_max max gate_source from=4u to=7u
meas tran replica_gate_drain_max max replica_gate_drain from=4u to=7u
meas tran replica_drain_source_max max replica_drain_source from=4u to=7u
let oxide_stress_v = max(max(pass_gate_drain_max, gate_source_max), max(replica_gate_drain_max, replica_drain_source_max))

* what the gate clamp must hold, and what the short takes from the pump
let gate_over_output = gate - v(vout)
meas tran gate_over_output_max_v max gate_over_output from=4u to=7u
meas tran vboost_min_v min v(xdut.xopen.vboost) from=4u to=7u

print short_current_ma vout_short_v oxide_stress_v gate_over_output_max_v vboost_min_v
print pass_gate_drain_max gate_source_max replica_gate_drain_max replica_drain_source_max
.endc
.end
