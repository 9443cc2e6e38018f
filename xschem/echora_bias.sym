v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VBOOST dir=inout}
L 4 0 -100 0 -80 {}
T {VBOOST} 0 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=ON_H dir=inout}
L 4 -120 0 -100 0 {}
T {ON_H} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VBP dir=inout}
L 4 120 -30 100 -30 {}
T {VBP} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VBN dir=inout}
L 4 120 -10 100 -10 {}
T {VBN} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=VCN dir=inout}
L 4 120 10 100 10 {}
T {VCN} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=VCP dir=inout}
L 4 120 30 100 30 {}
T {VCP} 95 24 0 1 0.2 0.2 {}
T {@symname} -100 85 0 0 0.25 0.25 {}
T {@name} -100 -105 0 0 0.25 0.25 {}
