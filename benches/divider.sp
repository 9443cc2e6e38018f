* Echora divider: ratio error of the divider alone, driven from a stiff 1.40 V

VOUT vout 0 DC 1.4
XDIVIDER vout fb 0 echora_divider

.control
set num_threads=1
op
let ratio_error_pct = 100 * (v(fb) / v(vout) - 0.5) / 0.5
print ratio_error_pct
.endc
.end
