v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vgp dir=in}
L 4 -100 -40 -80 -40 {}
T {vgp} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vgn dir=in}
L 4 -100 0 -80 0 {}
T {vgn} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=s dir=inout}
L 4 -100 40 -80 40 {}
T {s} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=dp dir=out}
L 4 80 -20 100 -20 {}
T {dp} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=dn dir=out}
L 4 80 20 100 20 {}
T {dn} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
