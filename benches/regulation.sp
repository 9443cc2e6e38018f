* Echora regulation: output at 1 and 10 mA after wake-up

.param t_en=0.5u t_off=20u
.include benches/sources.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 1.4k
ISTEP vout 0 PWL(0 0 7.5u 0 7.51u 9m)

.control
set num_threads=1
save v(vout) v(vref) v(xdut.fb) @m.xdut.xopen.xenable.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xopen.xenable.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 1n 10.5u 0 5n

meas tran v_1ma avg v(vout) from=6.5u to=7.5u
meas tran v_10ma avg v(vout) from=9.5u to=10.5u
meas tran fb_1ma avg v(xdut.fb) from=6.5u to=7.5u
meas tran ref_1ma avg v(vref) from=6.5u to=7.5u
* what the clamp takes from GATE to VOUT at 1 and 10 mA; the kick's own device has no name in the
* extracted core, and its mirror rests off, so its share shows only in the input error
let clamp_current = @m.xdut.xopen.xenable.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xopen.xenable.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran clamp_a avg clamp_current from=6.5u to=7.5u
meas tran clamp_10ma_a avg clamp_current from=9.5u to=10.5u
let clamp_rest_ua = 1e6 * clamp_a
let clamp_10ma_ua = 1e6 * clamp_10ma_a
let vout_error_pct = 100 * max(abs(v_1ma - 1.4), abs(v_10ma - 1.4)) / 1.4
let load_regulation_mv = 1000 * (v_1ma - v_10ma)
let input_error_mv = 1000 * (fb_1ma - ref_1ma)
print vout_error_pct load_regulation_mv input_error_mv v_1ma v_10ma
print clamp_rest_ua clamp_10ma_ua
* signed errors for the error budget, the input's referred to the output
let vout_error_1ma_pct = 100 * (v_1ma - 1.4) / 1.4
let vout_error_10ma_pct = 100 * (v_10ma - 1.4) / 1.4
let input_error_pct = 100 * (fb_1ma - ref_1ma) / ref_1ma
print vout_error_1ma_pct vout_error_10ma_pct input_error_pct
.endc
.end
