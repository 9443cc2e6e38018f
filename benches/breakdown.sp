* Echora supply current by block, at no load and in power-down

.param t_en=0.5u t_off=12u
.include benches/sources.spice
.include spice/echora_core.spice

* the regulator split at its supply pins, one ammeter a block
.subckt breakdown VIN VSS EN CLK VREF VOUT
XOPEN VIN VSS EN CLK VREF VOUT FB FB breakdown_open
.ends breakdown

.subckt breakdown_open VIN VSS EN CLK VREF VOUT FBD FBA
VPUMP VIN VIN_PUMP 0
VBOOST_PUMP VBOOST_OUT VBOOST 0
VBIAS VBOOST VBOOST_BIAS 0
VAMP VBOOST VBOOST_AMP 0
VSHIFT VBOOST VBOOST_ENABLE 0
VENABLE VIN VIN_ENABLE 0
VPASS VIN VIN_PASS 0
VDIVIDER VOUT VOUT_DIVIDER 0
VLIMIT VIN VIN_LIMIT 0
VLIMIT_BOOST VBOOST VBOOST_LIMIT 0
XPUMP VIN_PUMP VSS CLK ON VBOOST_OUT echora_pump
XBIAS VBOOST_BIAS VSS ON_H VBP VBN VCN VCP echora_bias
XAMP VBOOST_AMP VSS ON_H VBP VBN VCN VCP VREF FBA VOUT GATE echora_amp
XENABLE VIN_ENABLE VBOOST_ENABLE VSS EN GATE VOUT ON ON_H echora_enable
XPASS VIN_PASS GATE VOUT VSS echora_pass
XDIVIDER VOUT_DIVIDER FBD VSS echora_divider
XCOUT VOUT VSS echora_output_cap
XLIMIT VIN_LIMIT VBOOST_LIMIT VSS ON GATE VOUT echora_limit
.ends breakdown_open

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

XDUT vin 0 en clk vref vout breakdown
* no load while awake, as the quiescent bench; 1 mA worth of resistor in power-down, as the power-down bench
SLOAD vout 0 0 en load_in_powerdown
.model load_in_powerdown sw(vt=-0.9 vh=0.05 ron=1.4k roff=1e12)

.control
set num_threads=1
save i(vsup) v(vout) v(xdut.xopen.gate) v(xdut.xopen.vboost) v(xdut.xopen.xenable.hold)
+ i(v.xdut.xopen.vpump) i(v.xdut.xopen.vboost_pump) i(v.xdut.xopen.vbias) i(v.xdut.xopen.vamp)
+ i(v.xdut.xopen.vshift) i(v.xdut.xopen.venable) i(v.xdut.xopen.vpass) i(v.xdut.xopen.vdivider)
+ i(v.xdut.xopen.vlimit) i(v.xdut.xopen.vlimit_boost)
+ @m.xdut.xopen.xpass.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xopen.xpass.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xopen.xpass.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 12u 0 5n

* awake at no load, whole clock periods
meas tran on_total avg i(vsup) from=10u to=12u
meas tran on_pump avg i(v.xdut.xopen.vpump) from=10u to=12u
meas tran on_boost avg i(v.xdut.xopen.vboost_pump) from=10u to=12u
meas tran on_bias avg i(v.xdut.xopen.vbias) from=10u to=12u
meas tran on_amp avg i(v.xdut.xopen.vamp) from=10u to=12u
meas tran on_shift avg i(v.xdut.xopen.vshift) from=10u to=12u
meas tran on_enable avg i(v.xdut.xopen.venable) from=10u to=12u
meas tran on_pass avg i(v.xdut.xopen.vpass) from=10u to=12u
meas tran on_divider avg i(v.xdut.xopen.vdivider) from=10u to=12u
meas tran on_limit avg i(v.xdut.xopen.vlimit) from=10u to=12u
meas tran on_limit_boost avg i(v.xdut.xopen.vlimit_boost) from=10u to=12u
let on_total_ua = -1e6 * on_total
let on_pump_ua = 1e6 * on_pump
let on_boost_load_ua = 1e6 * on_boost
let on_pump_loss_ua = on_pump_ua - 2 * on_boost_load_ua
let on_bias_ua = 1e6 * on_bias
let on_amp_ua = 1e6 * on_amp
let on_shift_ua = 1e6 * on_shift
let on_enable_ua = 1e6 * on_enable
let on_pass_ua = 1e6 * on_pass
let on_divider_ua = 1e6 * on_divider
let on_limit_ua = 1e6 * on_limit
let on_limit_boost_ua = 1e6 * on_limit_boost
print on_total_ua on_pump_ua on_boost_load_ua on_pump_loss_ua on_bias_ua on_amp_ua on_shift_ua on_enable_ua on_pass_ua on_divider_ua on_limit_ua on_limit_boost_ua

* power-down from the start, as the power-down bench, with the load resistor on the output
alterparam t_en=1
alterparam t_off=2
reset
altermod xdut.xopen.xpass.xdpw:diodeint rs=900
altermod xdut.xopen.xpass.xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900
save i(vsup) v(vout) v(xdut.xopen.gate) v(xdut.xopen.vboost) v(xdut.xopen.xenable.hold)
+ i(v.xdut.xopen.vpump) i(v.xdut.xopen.vboost_pump) i(v.xdut.xopen.vbias) i(v.xdut.xopen.vamp)
+ i(v.xdut.xopen.vshift) i(v.xdut.xopen.venable) i(v.xdut.xopen.vpass) i(v.xdut.xopen.vdivider)
+ i(v.xdut.xopen.vlimit) i(v.xdut.xopen.vlimit_boost)
+ @m.xdut.xopen.xpass.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xopen.xpass.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xopen.xpass.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 6u 0 5n
meas tran pd_total avg i(vsup) from=4u to=6u
meas tran pd_pump avg i(v.xdut.xopen.vpump) from=4u to=6u
meas tran pd_enable avg i(v.xdut.xopen.venable) from=4u to=6u
meas tran pd_pass avg i(v.xdut.xopen.vpass) from=4u to=6u
meas tran pd_limit avg i(v.xdut.xopen.vlimit) from=4u to=6u
meas tran pd_m1 avg @m.xdut.xopen.xpass.xm1.msky130_fd_pr__nfet_01v8_lvt[id] from=4u to=6u
meas tran pd_m2 avg @m.xdut.xopen.xpass.xm2.msky130_fd_pr__nfet_01v8_lvt[id] from=4u to=6u
meas tran pd_m3 avg @m.xdut.xopen.xpass.xm3.msky130_fd_pr__nfet_01v8_lvt[id] from=4u to=6u
meas tran pd_gate_v avg v(xdut.xopen.gate) from=4u to=6u
meas tran pd_vout_v avg v(vout) from=4u to=6u
let pd_total_ua = -1e6 * pd_total
let pd_pump_ua = 1e6 * pd_pump
let pd_enable_ua = 1e6 * pd_enable
let pd_pass_ua = 1e6 * pd_pass
let pd_limit_ua = 1e6 * pd_limit
let pd_m1_ua = 1e6 * pd_m1
let pd_m2_ua = 1e6 * pd_m2
let pd_m3_ua = 1e6 * pd_m3
print pd_total_ua pd_pump_ua pd_enable_ua pd_pass_ua pd_limit_ua pd_m1_ua pd_m2_ua pd_m3_ua pd_gate_v pd_vout_v
.endc
.end
