v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -130 -340 130 -340 {}
L 4 -130 340 130 340 {}
L 4 -130 -340 -130 340 {}
L 4 130 -340 130 340 {}
T {@symname} -45 -20 0 0 0.3 0.3 {}
T {@name} 135 -360 0 0 0.2 0.2 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=CLK dir=in}
B 5 -152.5 -292.5 -147.5 -287.5 {name=PD dir=in}
B 5 -152.5 -262.5 -147.5 -257.5 {name=ch dir=in}
B 5 -152.5 -232.5 -147.5 -227.5 {name=rst_bias dir=in}
B 5 -152.5 -202.5 -147.5 -197.5 {name=rst_hv dir=in}
B 5 -152.5 -172.5 -147.5 -167.5 {name=rst_rrl dir=in}
B 5 -152.5 -142.5 -147.5 -137.5 {name=rdy dir=in}
B 5 -152.5 -112.5 -147.5 -107.5 {name=smp dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=cm_trip dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=vddl dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=sclk dir=out}
B 5 -152.5 7.5 -147.5 12.5 {name=srst dir=out}
B 5 147.5 -322.5 152.5 -317.5 {name=p1 dir=out}
B 5 147.5 -292.5 152.5 -287.5 {name=p1b dir=out}
B 5 147.5 -262.5 152.5 -257.5 {name=p2 dir=out}
B 5 147.5 -232.5 152.5 -227.5 {name=p2b dir=out}
B 5 147.5 -202.5 152.5 -197.5 {name=g1 dir=out}
B 5 147.5 -172.5 152.5 -167.5 {name=g1b dir=out}
B 5 147.5 -142.5 152.5 -137.5 {name=g2 dir=out}
B 5 147.5 -112.5 152.5 -107.5 {name=g2b dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=h1 dir=out}
B 5 147.5 -52.5 152.5 -47.5 {name=h2 dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=hr dir=out}
B 5 147.5 7.5 152.5 12.5 {name=hrb dir=out}
B 5 147.5 37.5 152.5 42.5 {name=rst dir=out}
B 5 147.5 67.5 152.5 72.5 {name=rstb dir=out}
B 5 147.5 97.5 152.5 102.5 {name=rrst dir=out}
B 5 147.5 127.5 152.5 132.5 {name=rrstb dir=out}
B 5 147.5 157.5 152.5 162.5 {name=rs dir=out}
B 5 147.5 187.5 152.5 192.5 {name=rsb dir=out}
B 5 147.5 217.5 152.5 222.5 {name=en dir=out}
B 5 147.5 247.5 152.5 252.5 {name=enb dir=out}
B 5 147.5 277.5 152.5 282.5 {name=READY dir=out}
B 5 -2.5 -362.5 2.5 -357.5 {name=VDD dir=inout}
B 5 -2.5 357.5 2.5 362.5 {name=VSS dir=inout}
L 4 -150 -320 -130 -320 {}
L 4 -150 -290 -130 -290 {}
L 4 -150 -260 -130 -260 {}
L 4 -150 -230 -130 -230 {}
L 4 -150 -200 -130 -200 {}
L 4 -150 -170 -130 -170 {}
L 4 -150 -140 -130 -140 {}
L 4 -150 -110 -130 -110 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 10 -130 10 {}
L 4 0 -360 0 -340 {}
L 4 0 340 0 360 {}
T {CLK} -125 -327 0 0 0.2 0.2 {}
T {PD} -125 -297 0 0 0.2 0.2 {}
T {ch} -125 -267 0 0 0.2 0.2 {}
T {rst_bias} -125 -237 0 0 0.2 0.2 {}
T {rst_hv} -125 -207 0 0 0.2 0.2 {}
T {rst_rrl} -125 -177 0 0 0.2 0.2 {}
T {rdy} -125 -147 0 0 0.2 0.2 {}
T {smp} -125 -117 0 0 0.2 0.2 {}
T {vddl} -125 -87 0 0 0.2 0.2 {}
T {cm_trip} -125 -57 0 0 0.2 0.2 {}
T {sclk} -125 -27 0 0 0.2 0.2 {}
T {srst} -125 3 0 0 0.2 0.2 {}
T {p1 p1b p2 p2b g1 g1b g2 g2b h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb READY} 125 -327 0 1 0.15 0.15 {}
T {VDD} 5 -335 0 0 0.2 0.2 {}
T {VSS} 5 320 0 0 0.2 0.2 {}
