* Echora hard short: 0.1 Ohm with 1 ns edges after wake-up at 10 mA, then released

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140

* 0.1 Ohm from VOUT to ground from 4 to 6 us
VSHORT short 0 PWL(0 0 4u 0 4.001u 1 6u 1 6.001u 0)
BSHORT vout 0 I=v(vout)*v(short)/0.1

.control
set num_threads=1
save v(vin) v(vout) v(short) v(xdut.xopen.gate) v(xdut.xopen.xlimit.rd) v(xdut.xopen.vboost)
tran 0.5n 11u 0 5n

* a failed meas keeps the value it had, so every one starts from a failing value
let short_a = 1
let gate_over_output_max_v = 10
let pass_gate_drain_max = 10
let gate_source_max = 10
let replica_gate_drain_max = 10
let replica_drain_source_max = 10
let vboost_min_v = 0
let end_error = 1
let t_back = 1

* settled current through the 0.1 Ohm, the static load left out
let short_current = v(vout) * v(short) / 0.1
meas tran short_a avg short_current from=5.5u to=6u
let short_current_ma = 1000 * short_a

* gate clamp and thin oxide from the short on, release included
let gate = v(xdut.xopen.gate)
let replica_drain = v(xdut.xopen.xlimit.rd)
let gate_over_output = gate - v(vout)
let pass_gate_drain = abs(v(vin) - gate)
let gate_source = abs(gate_over_output)
let replica_gate_drain = abs(gate - replica_drain)
let replica_drain_source = abs(replica_drain - v(vout))
meas tran gate_over_output_max_v max gate_over_output from=4u to=11u
meas tran pass_gate_drain_max max pass_gate_drain from=4u to=11u
meas tran gate_source_max max gate_source from=4u to=11u
meas tran replica_gate_drain_max max replica_gate_drain from=4u to=11u
meas tran replica_drain_source_max max replica_drain_source from=4u to=11u
let oxide_stress_v = max(max(pass_gate_drain_max, gate_source_max), max(replica_gate_drain_max, replica_drain_source_max))
meas tran vboost_min_v min v(xdut.xopen.vboost) from=4u to=11u

* last time VOUT leaves the 2 % band after the release; stays at 1000 us if it ends outside
let band_error = abs(v(vout) - 1.4)
meas tran end_error avg band_error from=10.5u to=11u
meas tran t_back when band_error=0.028 cross=last from=6.001u
let recover_us = 1000
if end_error < 0.028
  let recover_us = 1e6 * (t_back - 6.001u)
end

print short_current_ma gate_over_output_max_v oxide_stress_v recover_us vboost_min_v
print pass_gate_drain_max gate_source_max replica_gate_drain_max replica_drain_source_max
.endc
.end
