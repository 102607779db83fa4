v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=INP dir=inout}
L 4 -140 -70 -120 -70 {}
T {INP} -115 -76 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=INN dir=inout}
L 4 -140 -50 -120 -50 {}
T {INN} -115 -56 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=cp dir=inout}
L 4 -140 -30 -120 -30 {}
T {cp} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=cn dir=inout}
L 4 -140 -10 -120 -10 {}
T {cn} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=h1 dir=in}
L 4 -140 10 -120 10 {}
T {h1} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=h2 dir=in}
L 4 -140 30 -120 30 {}
T {h2} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=hr dir=in}
L 4 -140 50 -120 50 {}
T {hr} -115 44 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=hrb dir=in}
L 4 -140 70 -120 70 {}
T {hrb} -115 64 0 0 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=gp1 dir=inout}
L 4 120 -70 140 -70 {}
T {gp1} 115 -76 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=gp2 dir=inout}
L 4 120 -50 140 -50 {}
T {gp2} 115 -56 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=gn1 dir=inout}
L 4 120 -30 140 -30 {}
T {gn1} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=gn2 dir=inout}
L 4 120 -10 140 -10 {}
T {gn2} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=gr dir=inout}
L 4 120 10 140 10 {}
T {gr} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=grb dir=inout}
L 4 120 30 140 30 {}
T {grb} 115 24 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=VSS dir=inout}
L 4 120 50 140 50 {}
T {VSS} 115 44 0 1 0.2 0.2 {}
T {@symname} 0 -125 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
