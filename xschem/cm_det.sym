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
B 5 -142.5 -42.5 -137.5 -37.5 {name=vgp dir=inout}
L 4 -140 -40 -120 -40 {}
T {vgp} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vgn dir=inout}
L 4 -140 -20 -120 -20 {}
T {vgn} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vref dir=inout}
L 4 -140 0 -120 0 {}
T {vref} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ibp dir=inout}
L 4 -140 20 -120 20 {}
T {ibp} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=in}
L 4 -140 40 -120 40 {}
T {en} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=enb dir=in}
L 4 120 -40 140 -40 {}
T {enb} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=trip dir=out}
L 4 120 -20 140 -20 {}
T {trip} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDD dir=inout}
L 4 120 0 140 0 {}
T {VDD} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
L 4 120 20 140 20 {}
T {VSS} 115 14 0 1 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
