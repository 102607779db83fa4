v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -60 120 -60 120 60 -120 60 -120 -60 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vgp dir=inout}
L 4 -140 -30 -120 -30 {}
T {vgp} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=vgn dir=inout}
L 4 -140 -10 -120 -10 {}
T {vgn} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vref dir=in}
L 4 -140 10 -120 10 {}
T {vref} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=rst dir=in}
L 4 -140 30 -120 30 {}
T {rst} -115 24 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=rstb dir=in}
L 4 120 -30 140 -30 {}
T {rstb} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=ibp dir=inout}
L 4 120 -10 140 -10 {}
T {ibp} 115 -16 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=VDD dir=inout}
L 4 120 10 140 10 {}
T {VDD} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=VSS dir=inout}
L 4 120 30 140 30 {}
T {VSS} 115 24 0 1 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
