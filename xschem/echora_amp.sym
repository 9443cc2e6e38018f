v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 120 100 120 {}
L 4 -100 -20 -100 120 {}
L 4 100 -20 100 120 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBOOST dir=inout}
L 4 -120 0 -100 0 {}
T {VBOOST} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ON_H dir=inout}
L 4 -120 40 -100 40 {}
T {ON_H} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBP dir=inout}
L 4 -120 60 -100 60 {}
T {VBP} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=inout}
L 4 -120 80 -100 80 {}
T {VBN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCN dir=inout}
L 4 -120 100 -100 100 {}
T {VCN} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCP dir=inout}
L 4 120 0 100 0 {}
T {VCP} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VREF dir=inout}
L 4 120 20 100 20 {}
T {VREF} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=FB dir=inout}
L 4 120 40 100 40 {}
T {FB} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=VOUT dir=inout}
L 4 120 60 100 60 {}
T {VOUT} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=GATE dir=inout}
L 4 120 80 100 80 {}
T {GATE} 95 74 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
