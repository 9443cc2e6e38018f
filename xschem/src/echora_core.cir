.subckt echora_core VIN VSS CLK ON ON_H VREF FB GATE VOUT VBOOST
XPUMP VIN VSS CLK ON VBOOST echora_pump
XBIAS VBOOST VSS ON_H VBP VBN VCN VCP echora_bias
XAMP VBOOST VSS ON_H VBP VBN VCN VCP VREF FB VOUT GATE echora_amp
.ends
