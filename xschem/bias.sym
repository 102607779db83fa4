v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 -130 110 130 110 {}
L 4 -130 -110 -130 110 {}
L 4 130 -110 130 110 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 0 -130 0 {}
L 4 130 -80 150 -80 {}
L 4 130 -40 150 -40 {}
L 4 130 0 150 0 {}
L 4 130 40 150 40 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=IBIAS dir=in}
B 5 -152.5 -42.5 -147.5 -37.5 {name=en dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=enb dir=in}
B 5 147.5 -82.5 152.5 -77.5 {name=vref dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=vcm dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=ibo dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=ibp dir=inout}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {IBIAS} -125 -87 0 0 0.2 0.2 {}
T {en} -125 -47 0 0 0.2 0.2 {}
T {enb} -125 -7 0 0 0.2 0.2 {}
T {vref} 125 -87 0 1 0.2 0.2 {}
T {vcm} 125 -47 0 1 0.2 0.2 {}
T {ibo} 125 -7 0 1 0.2 0.2 {}
T {ibp} 125 33 0 1 0.2 0.2 {}
T {VDD} 5 -105 0 0 0.2 0.2 {}
T {VSS} 5 90 0 0 0.2 0.2 {}
T {@symname} -40 60 0 0 0.25 0.25 {}
T {@name} 135 -130 0 0 0.2 0.2 {}
