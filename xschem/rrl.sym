v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -90 120 -90 120 110 -120 110 -120 -90 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=outp dir=inout}
L 4 -140 -60 -120 -60 {}
T {outp} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=outn dir=inout}
L 4 -140 -40 -120 -40 {}
T {outn} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=ip dir=inout}
L 4 -140 -20 -120 -20 {}
T {ip} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=in dir=inout}
L 4 -140 0 -120 0 {}
T {in} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=p1 dir=in}
L 4 -140 20 -120 20 {}
T {p1} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=p1b dir=in}
L 4 -140 40 -120 40 {}
T {p1b} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=p2 dir=in}
L 4 -140 60 -120 60 {}
T {p2} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=p2b dir=in}
L 4 120 -60 140 -60 {}
T {p2b} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=rrst dir=in}
L 4 120 -40 140 -40 {}
T {rrst} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=rrstb dir=in}
L 4 120 -20 140 -20 {}
T {rrstb} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=rs dir=in}
L 4 120 0 140 0 {}
T {rs} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=rsb dir=in}
L 4 120 20 140 20 {}
T {rsb} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ibr dir=inout}
L 4 120 40 140 40 {}
T {ibr} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=VDD dir=inout}
L 4 120 60 140 60 {}
T {VDD} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
L 4 120 80 140 80 {}
T {VSS} 115 74 0 1 0.2 0.2 {}
T {@symname} 0 -115 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.25 0.25 {hcenter=true}
