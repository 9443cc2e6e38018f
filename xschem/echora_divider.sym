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
L 4 -100 40 100 40 {}
L 4 -100 -20 -100 40 {}
L 4 100 -20 100 40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VOUT dir=inout}
L 4 -120 0 -100 0 {}
T {VOUT} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=FB dir=inout}
L 4 -120 20 -100 20 {}
T {FB} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout}
L 4 120 0 100 0 {}
T {VSS} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
