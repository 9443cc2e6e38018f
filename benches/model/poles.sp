* Echora loop poles at no load in .ac, averaged pump with its clock held

* circuit.spice also sets cext
.param iload=0
.include benches/well_diodes.spice
.include spice/echora.spice

VSUP sup 0 DC {vdd}
RSUP sup vin 0.5

* The averaged pump needs no clock, and EN is held high so that the operating point is the enabled one.
VCLK clk 0 DC 0
VEN enable_drive 0 DC {vdd}
REN enable_drive en 1k
VREFIN reference_drive 0 DC {vref}
RREF reference_drive vref 1k

* loop broken between the divider tap fbd and the amplifier input x, as in benches/loop.sp
.subckt echora_broken VIN VSS EN CLK VREF VOUT FBD FBA
XOPEN VIN VSS EN CLK VREF VOUT FBD FBA echora_open
.ends echora_broken
XDUT vin 0 en clk vref vout fbd x echora_broken
RLOAD vout 0 {1.4/max(iload, 1e-9)}

* capacitance on VOUT beside the block's 100 pF, as in benches/loop.sp
CEXT vout 0 {max(cext, 1e-18)}

VTIAN x fbd DC 0 AC 1
ITIAN 0 x DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(fbd) i(vtian) v(vout) v(xdut.xopen.gate) v(xdut.xopen.vboost)

op
let op_vout_v = v(vout)
let op_gate_v = v(xdut.xopen.gate)
let op_vboost_v = v(xdut.xopen.vboost)
print op_vout_v op_gate_v op_vboost_v

* The node transfers start at 1 Hz, because the amplifier's pole lies below 1 kHz (near
* 170 Hz at ff), and a sweep from 1 kHz would measure it against a gain already fallen.
* Tian's runs keep the span of bode.sp.
ac dec 40 1 100meg
wrdata poles_nodes.txt v(x) v(xdut.xopen.gate) v(vout)

ac dec 40 1k 100meg
wrdata poles_v.txt v(x) v(fbd) i(vtian)

alter vtian acmag=0
alter itian acmag=1
ac dec 40 1k 100meg
wrdata poles_i.txt v(x) v(fbd) i(vtian)
.endc
.end
