v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 160 100 160 {}
L 4 -100 -120 -100 160 {}
L 4 100 -120 100 160 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VBOOST dir=inout}
L 4 0 -140 0 -120 {}
T {VBOOST} 0 -116 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 180 0 160 {}
T {VSS} 0 144 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -92.5 -117.5 -87.5 {name=ON_H dir=inout}
L 4 -120 -90 -100 -90 {}
T {ON_H} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VBP dir=inout}
L 4 -120 -30 -100 -30 {}
T {VBP} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VBN dir=inout}
L 4 -120 -10 -100 -10 {}
T {VBN} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VCN dir=inout}
L 4 -120 10 -100 10 {}
T {VCN} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VCP dir=inout}
L 4 -120 30 -100 30 {}
T {VCP} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VREF dir=inout}
L 4 -120 70 -100 70 {}
T {VREF} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=FB dir=inout}
L 4 -120 100 -100 100 {}
T {FB} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=VOUT dir=inout}
L 4 -120 130 -100 130 {}
T {VOUT} -95 124 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=GATE dir=inout}
L 4 120 0 100 0 {}
T {GATE} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 165 0 0 0.25 0.25 {}
T {@name} -100 -145 0 0 0.25 0.25 {}
