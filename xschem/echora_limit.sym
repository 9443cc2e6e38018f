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
L 4 -100 80 100 80 {}
L 4 -100 -20 -100 80 {}
L 4 100 -20 100 80 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBOOST dir=inout}
L 4 -120 20 -100 20 {}
T {VBOOST} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VSS dir=inout}
L 4 -120 40 -100 40 {}
T {VSS} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ON dir=inout}
L 4 -120 60 -100 60 {}
T {ON} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=GATE dir=inout}
L 4 120 0 100 0 {}
T {GATE} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VOUT dir=inout}
L 4 120 20 100 20 {}
T {VOUT} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
