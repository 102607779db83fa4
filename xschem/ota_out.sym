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
B 5 -122.5 -122.5 -117.5 -117.5 {name=m1p dir=inout}
L 4 -120 -120 -100 -120 {}
T {m1p} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=m1n dir=inout}
L 4 -120 -100 -100 -100 {}
T {m1n} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=lp dir=inout}
L 4 -120 -80 -100 -80 {}
T {lp} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ln dir=inout}
L 4 -120 -60 -100 -60 {}
T {ln} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=outp dir=out}
L 4 -120 -40 -100 -40 {}
T {outp} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=outn dir=out}
L 4 -120 -20 -100 -20 {}
T {outn} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=rst dir=in}
L 4 -120 0 -100 0 {}
T {rst} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rstb dir=in}
L 4 -120 20 -100 20 {}
T {rstb} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=nb dir=in}
L 4 -120 40 -100 40 {}
T {nb} -95 34 0 0 0.2 0.2 {}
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
