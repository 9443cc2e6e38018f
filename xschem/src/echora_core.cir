.subckt echora_core VIN VSS CLK ON ON_H VREF FB GATE VOUT VBOOST
XPUMP VIN VSS CLK ON VBOOST echora_pump
XBIAS VBOOST VSS ON_H VBP VBN VCN VCP echora_bias
XAMP VBOOST VSS ON_H VBP VBN VCN VCP VREF FB VOUT GATE echora_amp

* wire loads
C_wire_ON ON VSS 20f
C_wire_ON_H ON_H VSS 30f
.ends
