v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
ota_pair.sch : opamp input pair, PMOS in weak inversion
==================================================} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=vgp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=vgn}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=s}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=dp}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP W=240 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=s}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=vgp}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=dp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MN W=240 L=0.5 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 lab=s}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=vgn}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=dn}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=s}
T {12 uA per side for Gm1 >= 170 uS, 0.5 uA per 10 um finger as in the Vref replica; drawn as 24 single fingers per side} -40 -20 0 0 0.2 0.2 {}
T {body at the common source} -40 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MD1 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=s}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=s}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 140 100 0 0 {name=MD2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 1 {name=l13 lab=s}
C {devices/lab_pin.sym} 120 100 0 0 {name=l14 lab=s}
C {devices/lab_pin.sym} 160 130 0 1 {name=l15 lab=s}
C {devices/lab_pin.sym} 160 100 0 1 {name=l16 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 280 100 0 0 {name=MD3 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=l17 lab=s}
C {devices/lab_pin.sym} 260 100 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 300 130 0 1 {name=l19 lab=s}
C {devices/lab_pin.sym} 300 100 0 1 {name=l20 lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MD4 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 70 0 1 {name=l21 lab=s}
C {devices/lab_pin.sym} 400 100 0 0 {name=l22 lab=s}
C {devices/lab_pin.sym} 440 130 0 1 {name=l23 lab=s}
C {devices/lab_pin.sym} 440 100 0 1 {name=l24 lab=s}
T {end dummies, two each side of the ABBA row} -40 160 0 0 0.2 0.2 {}
