* Clock, enable and reference of every bench
* The deck sets t_en (enable rise) and t_off (enable fall).

VCLK clock_drive 0 PULSE(0 {vdd} {0.25/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
RCLK clock_drive clk 50

VEN enable_drive 0 PULSE(0 {vdd} {t_en} 1n 1n {t_off-t_en} 1)
REN enable_drive en 1k

VREFIN reference_drive 0 DC {vref}
RREF reference_drive vref 1k

.include benches/well_diodes.spice
