* Echora top level, hand-written

* regulator with its loop closed
.subckt echora VIN VSS EN CLK VREF VOUT
XOPEN VIN VSS EN CLK VREF VOUT FB FB echora_open
.ends echora

* FBD is the divider tap and FBA the amplifier input, split so that the loop bench can inject
.subckt echora_open VIN VSS EN CLK VREF VOUT FBD FBA
XCORE VIN VSS CLK ON ON_H VREF FBA GATE VOUT VBOOST echora_core
XENABLE VIN VBOOST VSS EN GATE VOUT ON ON_H echora_enable
XPASS VIN GATE VOUT VSS echora_pass
XDIVIDER VOUT FBD VSS echora_divider
XCOUT VOUT VSS echora_output_cap
XLIMIT VIN VBOOST VSS ON GATE VOUT echora_limit
.ends echora_open
