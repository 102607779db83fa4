v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=outp dir=in}
L 4 -120 -70 -100 -70 {}
T {outp} -95 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=outn dir=in}
L 4 -120 -50 -100 -50 {}
T {outn} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vcm dir=in}
L 4 -120 -30 -100 -30 {}
T {vcm} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=cmo dir=out}
L 4 -120 -10 -100 -10 {}
T {cmo} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=nb dir=in}
L 4 -120 10 -100 10 {}
T {nb} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=en dir=in}
L 4 -120 30 -100 30 {}
T {en} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VDD dir=inout}
L 4 -120 50 -100 50 {}
T {VDD} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VSS dir=inout}
L 4 -120 70 -100 70 {}
T {VSS} -95 64 0 0 0.2 0.2 {}
T {@symname} 0 -125 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
