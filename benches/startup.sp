* Echora start-up: slow input ramp with enable tied to the input

.include spice/echora.spice
.include benches/well_diodes.spice

VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup vin 0.5

* clock and enable follow the rising input
VCLK clock_phase 0 PULSE(0 1 {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
BCLK clock_drive 0 V=v(sup)*v(clock_phase)
RCLK clock_drive clk 50
REN sup en 1k

VREFIN reference_drive 0 DC {vref}
RREF reference_drive vref 1k

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 1.4k

.control
set num_threads=1
save v(vout)
tran 1n 25u 0 5n
meas tran v_final avg v(vout) from=23u to=25u
let vout_error_pct = 100 * abs(v_final - 1.4) / 1.4
print vout_error_pct v_final
.endc
.end
