v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
ota_stage1.sch : first-stage tail, loads and bias mirrors
==================================================} -400 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=s}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=dp}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=d1p}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=d1n}
C {devices/ipin.sym} -400 -240 0 0 {name=p6 lab=cm1}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=pb}
C {devices/opin.sym} -400 -160 0 0 {name=p8 lab=nb}
C {devices/iopin.sym} -400 -120 0 0 {name=p9 lab=ibr}
C {devices/ipin.sym} -400 -80 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -400 -40 0 0 {name=p11 lab=enb}
C {devices/iopin.sym} -400 0 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p13 lab=VSS}

T {PMOS bias and tail} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=pb}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l4 lab=VDD}
T {diode for the 1 uA ibo sink} -40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -460 0 0 {name=MT W=4 L=1 nf=1 mult=18 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -490 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 230 -460 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 270 -430 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 270 -460 0 1 {name=l8 lab=VDD}
T {fixed tail 18 uA} 210 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -460 0 0 {name=MC W=4 L=1 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -490 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -460 0 0 {name=l10 lab=cm1}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l12 lab=VDD}
T {CMFB tail 6 uA, 12x the cm1 diode} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -460 0 0 {name=MR W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -490 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 730 -460 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 770 -430 0 1 {name=l15 lab=nb}
C {devices/lab_pin.sym} 770 -460 0 1 {name=l16 lab=VDD}
T {1 uA into the NMOS diode} 710 -410 0 0 0.2 0.2 {}

T {NMOS bias, loads and the RRL sink} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MD W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=MLP W=2 L=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l21 lab=qp}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MLN W=2 L=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l25 lab=qn}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l28 lab=VSS}
T {loads 12 uA, long L for a low gm} 210 -150 0 0 0.2 0.2 {}
T {mirror diode, 1 uA} -40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -200 0 0 {name=MI W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l29 lab=ibr}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l32 lab=VSS}
T {1 uA sink for the RRL} 710 -150 0 0 0.2 0.2 {}

T {power-down parking} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 40 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 70 0 1 {name=l35 lab=pb}
C {devices/lab_pin.sym} 20 40 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 40 0 0 {name=MNK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 10 0 1 {name=l37 lab=nb}
C {devices/lab_pin.sym} 230 40 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 270 70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 270 40 0 1 {name=l40 lab=VSS}
T {L = 0.5 so that the off switch does not leak into the 1 uA diodes} -40 90 0 0 0.2 0.2 {}

C {devices/capa.sym} 700 40 0 0 {name=Cw_d1p m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 700 10 0 1 {name=l41 lab=d1p}
C {devices/lab_pin.sym} 700 70 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 800 40 0 0 {name=Cw_d1n m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 10 0 1 {name=l43 lab=d1n}
C {devices/lab_pin.sym} 800 70 0 1 {name=l44 lab=VSS}
T {wire estimate, stage-1 outputs to CH_out and RRL} 660 90 0 0 0.2 0.2 {}

T {cascodes} 1000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -460 0 0 {name=MQP W=4 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l45 lab=d1p}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l46 lab=vnl}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l47 lab=qp}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -460 0 0 {name=MQN W=4 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -490 0 1 {name=l49 lab=d1n}
C {devices/lab_pin.sym} 1230 -460 0 0 {name=l50 lab=vnl}
C {devices/lab_pin.sym} 1270 -430 0 1 {name=l51 lab=qn}
C {devices/lab_pin.sym} 1270 -460 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MVP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l55 lab=vnl}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -200 0 0 {name=MVC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -230 0 1 {name=l57 lab=vnl}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=l58 lab=vnl}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=l59 lab=xq}
C {devices/lab_pin.sym} 1270 -200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -100 0 0 {name=MVD W=0.5 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -130 0 1 {name=l61 lab=xq}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=l62 lab=vnl}
C {devices/lab_pin.sym} 1270 -70 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l64 lab=VSS}
T {self-cascode, 0.25 uA, same density as MQP and MQN} 960 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=MNK2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 1 {name=l65 lab=vnl}
C {devices/lab_pin.sym} 480 40 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 520 70 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 520 40 0 1 {name=l68 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -460 0 0 {name=MKP W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l69 lab=dp}
C {devices/lab_pin.sym} 1480 -460 0 0 {name=l70 lab=vcp}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l71 lab=d1p}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -460 0 0 {name=MKN W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -490 0 1 {name=l73 lab=dn}
C {devices/lab_pin.sym} 1730 -460 0 0 {name=l74 lab=vcp}
C {devices/lab_pin.sym} 1770 -430 0 1 {name=l75 lab=d1n}
C {devices/lab_pin.sym} 1770 -460 0 1 {name=l76 lab=VDD}
T {cascodes: NMOS 24 x 0.5 uA, PMOS at 4x the pair density} 1460 -430 0 0 0.2 0.2 {}
T {Stage-2 offset divided by the stage-1 gain appears as input offset,} 1460 -410 0 0 0.2 0.2 {}
T {and the pair's own ro at L = 0.5 alone would hold that gain near 140.} 1460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MKD W=0.5 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l77 lab=s}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l78 lab=vcp}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l79 lab=vcp}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MKS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l81 lab=vcp}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l84 lab=VSS}
T {0.5 uA diode from s, denser than the cascodes, leaves the pair about 0.2 V} 1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MNK3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l85 lab=vcp}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l88 lab=VSS}
