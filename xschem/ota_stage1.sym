v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -150 100 -150 100 150 -100 150 -100 -150 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=s dir=inout}
L 4 -120 -120 -100 -120 {}
T {s} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=dp dir=inout}
L 4 -120 -100 -100 -100 {}
T {dp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=dn dir=inout}
L 4 -120 -80 -100 -80 {}
T {dn} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=d1p dir=inout}
L 4 -120 -60 -100 -60 {}
T {d1p} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d1n dir=inout}
L 4 -120 -40 -100 -40 {}
T {d1n} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=cm1 dir=in}
L 4 -120 -20 -100 -20 {}
T {cm1} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=pb dir=inout}
L 4 -120 0 -100 0 {}
T {pb} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=nb dir=out}
L 4 -120 20 -100 20 {}
T {nb} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibr dir=inout}
L 4 -120 40 -100 40 {}
T {ibr} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=in}
L 4 -120 60 -100 60 {}
T {en} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=enb dir=in}
L 4 -120 80 -100 80 {}
T {enb} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VDD dir=inout}
L 4 -120 100 -100 100 {}
T {VDD} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=VSS dir=inout}
L 4 -120 120 -100 120 {}
T {VSS} -95 114 0 0 0.2 0.2 {}
T {@symname} 0 -175 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 155 0 0 0.25 0.25 {hcenter=true}
