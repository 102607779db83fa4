v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** chop_lv is netlisted as its own leaf"
}
V {}
S {}
E {}
P 4 5 -120 -90 120 -90 120 90 -120 90 -120 -90 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=a dir=inout}
L 4 -140 -60 -120 -60 {}
T {a} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=b dir=inout}
L 4 -140 -40 -120 -40 {}
T {b} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ya dir=inout}
L 4 -140 -20 -120 -20 {}
T {ya} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=yb dir=inout}
L 4 -140 0 -120 0 {}
T {yb} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=c1 dir=in}
L 4 -140 20 -120 20 {}
T {c1} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=c1b dir=in}
L 4 -140 40 -120 40 {}
T {c1b} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=c2 dir=in}
L 4 -140 60 -120 60 {}
T {c2} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=c2b dir=in}
L 4 120 -60 140 -60 {}
T {c2b} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=r dir=in}
L 4 120 -40 140 -40 {}
T {r} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=rb dir=in}
L 4 120 -20 140 -20 {}
T {rb} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=vr dir=inout}
L 4 120 0 140 0 {}
T {vr} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDD dir=inout}
L 4 120 20 140 20 {}
T {VDD} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
L 4 120 40 140 40 {}
T {VSS} 115 34 0 1 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
