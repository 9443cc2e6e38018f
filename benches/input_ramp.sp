* Echora input ramp in power-down: VIN rises from 0 V in t_rise with EN held low
* The run lasts 80 us, so t_rise is at most 60 us and GATE has settled at its end.

.param t_rise=50u
.include spice/echora.spice
.include benches/well_diodes.spice

VSUP sup 0 PWL(0 0 {t_rise} {vdd})
RSUP sup vin 0.5

* the clock follows the rising input, as in the start-up bench; EN stays low
VCLK clock_phase 0 PULSE(0 1 {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
BCLK clock_drive 0 V=v(sup)*v(clock_phase)
RCLK clock_drive clk 50
REN 0 en 1k
VLEVEL supply_level 0 DC {vdd}

VREFIN reference_drive 0 DC {vref}
RREF reference_drive vref 1k

* no load on VOUT
XDUT vin 0 en clk vref vout echora

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xopen.gate) v(supply_level)
tran 1n 80u 0 5n

* a failed meas keeps the value it had, so every one starts from a failing value
let drain_over_gate_max = 10
let gate_over_output_max = 10
let vin_end = 0

* the pass device's thin oxide, gate to drain and gate to source and p-well, either way round
let drain_over_gate = abs(v(vin) - v(xdut.xopen.gate))
let gate_over_output = abs(v(xdut.xopen.gate) - v(vout))
meas tran drain_over_gate_max max drain_over_gate from=0 to=80u
meas tran gate_over_output_max max gate_over_output from=0 to=80u
let oxide_stress_v = max(drain_over_gate_max, gate_over_output_max)

* the input must have reached the corner's supply, or the run read nothing
meas tran vin_end avg v(vin) from=79u to=80u
if abs(vin_end - v(supply_level)[0]) > 0.01
  let oxide_stress_v = 10
end
print oxide_stress_v drain_over_gate_max gate_over_output_max vin_end
.endc
.end
