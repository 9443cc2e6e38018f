* Echora output noise, averaged pump with its clock held, 10 mA load

* KLU breaks .noise, so the Sparse solver is chosen here.
.option sparse
.include benches/well_diodes.spice
.include spice/echora.spice

* The bench's own resistors are noiseless, so that only the regulator's devices contribute.
VSUP sup 0 DC {vdd} AC 1
RSUP sup vin 0.5 noisy=0
VCLK clk 0 DC 0
VEN enable_drive 0 DC {vdd}
REN enable_drive en 1k noisy=0
VREFIN reference_drive 0 DC {vref}
RREF reference_drive vref 1k noisy=0

XDUT vin 0 en clk vref vout echora
RLOAD vout 0 140 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

op
let op_vout_v = v(vout)
let op_fb_v = v(xdut.fb)
let upper_arm_ohm = 0
let upper_arm_ohm = upper_arm_ohm + @r.xdut.xopen.xdivider.xru1.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xru1.x0.rhead[resistance]
let upper_arm_ohm = upper_arm_ohm + @r.xdut.xopen.xdivider.xru2.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xru2.x0.rhead[resistance]
let upper_arm_ohm = upper_arm_ohm + @r.xdut.xopen.xdivider.xru3.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xru3.x0.rhead[resistance]
let upper_arm_ohm = upper_arm_ohm + @r.xdut.xopen.xdivider.xru4.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xru4.x0.rhead[resistance]
let lower_arm_ohm = 0
let lower_arm_ohm = lower_arm_ohm + @r.xdut.xopen.xdivider.xrl1.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xrl1.x0.rhead[resistance]
let lower_arm_ohm = lower_arm_ohm + @r.xdut.xopen.xdivider.xrl2.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xrl2.x0.rhead[resistance]
let lower_arm_ohm = lower_arm_ohm + @r.xdut.xopen.xdivider.xrl3.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xrl3.x0.rhead[resistance]
let lower_arm_ohm = lower_arm_ohm + @r.xdut.xopen.xdivider.xrl4.x0.rbody[resistance] + @r.xdut.xopen.xdivider.xrl4.x0.rhead[resistance]
print op_vout_v op_fb_v upper_arm_ohm lower_arm_ohm

noise v(vout) vsup dec 20 10 10meg 1
let ngspice_total_v2 = onoise_total
print ngspice_total_v2
setplot noise1
wrdata noise_density.txt all
.endc
.end
