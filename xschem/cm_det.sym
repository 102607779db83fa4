v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -80 120 -80 120 80 -120 80 -120 -80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vgp dir=inout}
L 4 -140 -60 -120 -60 {}
T {vgp} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vgn dir=inout}
L 4 -140 -40 -120 -40 {}
T {vgn} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=outp dir=inout}
L 4 -140 -20 -120 -20 {}
T {outp} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=outn dir=inout}
L 4 -140 0 -120 0 {}
T {outn} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vref dir=inout}
L 4 -140 20 -120 20 {}
T {vref} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vcm dir=inout}
L 4 -140 40 -120 40 {}
T {vcm} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ibp dir=inout}
L 4 -140 60 -120 60 {}
T {ibp} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=rst dir=in}
L 4 120 -60 140 -60 {}
T {rst} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=en dir=in}
L 4 120 -40 140 -40 {}
T {en} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=enb dir=in}
L 4 120 -20 140 -20 {}
T {enb} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=trip dir=out}
L 4 120 0 140 0 {}
T {trip} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDD dir=inout}
L 4 120 20 140 20 {}
T {VDD} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
L 4 120 40 140 40 {}
T {VSS} 115 34 0 1 0.2 0.2 {}
T {@symname} 0 -105 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.25 0.25 {hcenter=true}
