v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
ota_cmfb.sch : output common-mode sense and amplifier
==================================================} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -320 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 -200 0 0 {name=p4 lab=cmo}
C {devices/ipin.sym} -400 -160 0 0 {name=p5 lab=nb}
C {devices/ipin.sym} -400 -120 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p8 lab=VSS}

T {resistive sense} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -380 0 0 {name=RSP L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -410 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 -350 0 1 {name=l2 lab=vcs}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -380 0 0 {name=RSN L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -410 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 150 -350 0 1 {name=l5 lab=vcs}
C {devices/lab_pin.sym} 130 -380 0 0 {name=l6 lab=VSS}
T {about 0.5 M each} -40 -320 0 0 0.2 0.2 {}

T {amplifier} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MCD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l8 lab=cmo}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l9 lab=cmo}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MCA W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l11 lab=cmo}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l12 lab=vcs}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l13 lab=sct}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -80 0 0 {name=MCB W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -110 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 230 -80 0 0 {name=l16 lab=vcm}
C {devices/lab_pin.sym} 270 -50 0 1 {name=l17 lab=sct}
C {devices/lab_pin.sym} 270 -80 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 125 20 0 0 {name=MCT W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 145 -10 0 1 {name=l19 lab=sct}
C {devices/lab_pin.sym} 105 20 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 145 50 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 145 20 0 1 {name=l22 lab=VSS}
T {tail 2 uA, cmo falls as the output CM rises} -40 70 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -180 0 0 {name=MCK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l25 lab=cmo}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l26 lab=VDD}
T {power-down park} 360 -130 0 0 0.2 0.2 {}
