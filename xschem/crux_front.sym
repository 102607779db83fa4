v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 160 -120 160 -120 -160 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=INP dir=inout}
L 4 -140 -140 -120 -140 {}
T {INP} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=INN dir=inout}
L 4 -140 -100 -120 -100 {}
T {INN} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=h1 dir=in}
L 4 -140 -60 -120 -60 {}
T {h1} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=h2 dir=in}
L 4 -140 -20 -120 -20 {}
T {h2} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=hr dir=in}
L 4 -140 20 -120 20 {}
T {hr} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=hrb dir=in}
L 4 -140 60 -120 60 {}
T {hrb} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=fp dir=inout}
L 4 -140 100 -120 100 {}
T {fp} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=fn dir=inout}
L 4 -140 140 -120 140 {}
T {fn} -115 134 0 0 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=vgp dir=inout}
L 4 120 -100 140 -100 {}
T {vgp} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=vgn dir=inout}
L 4 120 -60 140 -60 {}
T {vgn} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=s dir=inout}
L 4 120 -20 140 -20 {}
T {s} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=dp dir=out}
L 4 120 20 140 20 {}
T {dp} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=dn dir=out}
L 4 120 60 140 60 {}
T {dn} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VSS dir=inout}
L 4 120 100 140 100 {}
T {VSS} 115 94 0 1 0.2 0.2 {}
T {@symname} 0 -185 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 165 0 0 0.25 0.25 {hcenter=true}
