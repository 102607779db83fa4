v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
rrl.sch : ripple-reduction loop, integrator held ahead of Gm5
==================================================} -600 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -470 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -600 -440 0 0 {name=p3 lab=ip}
C {devices/iopin.sym} -600 -410 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -600 -380 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -600 -350 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -600 -320 0 0 {name=p7 lab=p2}
C {devices/ipin.sym} -600 -290 0 0 {name=p8 lab=p2b}
C {devices/ipin.sym} -600 -260 0 0 {name=p9 lab=rrst}
C {devices/ipin.sym} -600 -230 0 0 {name=p10 lab=rrstb}
C {devices/ipin.sym} -600 -200 0 0 {name=p11 lab=rs}
C {devices/ipin.sym} -600 -170 0 0 {name=p12 lab=rsb}
C {devices/iopin.sym} -600 -140 0 0 {name=p13 lab=ibr}
C {devices/iopin.sym} -600 -110 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -600 -80 0 0 {name=p15 lab=VSS}

T {bias} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -600 0 0 {name=MPD W=8 L=2 nf=8 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=ibr}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=ibr}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {diode for the 1 uA ibr sink} -40 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -600 0 0 {name=MPB1 W=2 L=2 nf=2 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 lab=ibr}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l7 lab=vcmr}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
T {0.25 uA to vcmr} 160 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -460 0 0 {name=MND1 W=2 L=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -490 0 1 {name=l9 lab=vcmr}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l10 lab=vcmr}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l12 lab=VSS}
T {vcmr diode, reference of every NMOS sink} 160 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -600 0 0 {name=MPB2 W=2 L=2 nf=2 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l14 lab=ibr}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l15 lab=vbc}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l16 lab=VDD}
T {0.25 uA to vbc} 360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=MND2 W=0.42 L=16 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l17 lab=vbc}
C {devices/lab_pin.sym} 380 -460 0 0 {name=l18 lab=vbc}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l20 lab=VSS}
T {L 16 puts vbc 0.27 V above vcmr, xa sits near 0.24 V} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -600 0 0 {name=MPVC W=0.42 L=8 nf=1 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l301 lab=vpc}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l302 lab=vpc}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l303 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -460 0 0 {name=MNVC W=2 L=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l304 lab=vpc}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l305 lab=vcmr}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l306 lab=VSS}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l307 lab=VSS}
T {weak diode, vpc sits about 0.3 V below a Gm5 source gate} 560 -400 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -600 0 0 {name=MPB3 W=2 L=2 nf=2 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l400 lab=VDD}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l401 lab=ibr}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l402 lab=vbk}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l403 lab=VDD}
T {0.25 uA to vbk} 1360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -460 0 0 {name=MNK1 W=2 L=4 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l404 lab=vbk}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l405 lab=vbk}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l406 lab=vkm}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -360 0 0 {name=MNK2 W=2 L=2 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l408 lab=vkm}
C {devices/lab_pin.sym} 1380 -360 0 0 {name=l409 lab=vkm}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l411 lab=VSS}
T {stacked diodes, so ka sits one vcmr up and M4A stays saturated for ga below 0.9 V} 1360 -300 0 0 0.2 0.2 {}

T {sense capacitors} 700 -720 0 0 0.3 0.3 {}
T {Cs 0.82 pF per side} 700 -690 0 0 0.2 0.2 {}
T {Bottom plates on the outputs.} 700 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -600 0 0 {name=CSP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -630 0 1 {name=l21 lab=xa}
C {devices/lab_pin.sym} 700 -570 0 1 {name=l22 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -600 0 0 {name=CSP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -630 0 1 {name=l23 lab=xa}
C {devices/lab_pin.sym} 780 -570 0 1 {name=l24 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -600 0 0 {name=CSP3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -630 0 1 {name=l25 lab=xa}
C {devices/lab_pin.sym} 860 -570 0 1 {name=l26 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -600 0 0 {name=CSP4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -630 0 1 {name=l27 lab=xa}
C {devices/lab_pin.sym} 940 -570 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -600 0 0 {name=CSN1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l29 lab=xb}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l30 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -600 0 0 {name=CSN2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l31 lab=xb}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l32 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -600 0 0 {name=CSN3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -630 0 1 {name=l33 lab=xb}
C {devices/lab_pin.sym} 1180 -570 0 1 {name=l34 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -600 0 0 {name=CSN4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l35 lab=xb}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l36 lab=outn}

T {current buffer} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -260 0 0 {name=MPT1 W=4 L=2 nf=4 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l38 lab=vcfp}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l39 lab=wa}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -160 0 0 {name=MPC1 W=4 L=2 nf=4 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l41 lab=ua}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l43 lab=ya}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MC1 W=8 L=4 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l45 lab=ya}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l46 lab=vbc}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l47 lab=sa}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MSK1 W=4 L=2 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l49 lab=xa}
C {devices/lab_pin.sym} -20 40 0 0 {name=l50 lab=vcmr}
C {devices/lab_pin.sym} 20 70 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -260 0 0 {name=MPT2 W=4 L=2 nf=4 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l54 lab=vcfp}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l55 lab=wb}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -160 0 0 {name=MPC2 W=4 L=2 nf=4 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l57 lab=ub}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l59 lab=yb}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MC2 W=8 L=4 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l61 lab=yb}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l62 lab=vbc}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l63 lab=sb}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MSK2 W=4 L=2 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l65 lab=xb}
C {devices/lab_pin.sym} 280 40 0 0 {name=l66 lab=vcmr}
C {devices/lab_pin.sym} 320 70 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l68 lab=VSS}
T {sources 0.5 uA, set by the integrator CMFB} 40 -280 0 0 0.2 0.2 {}
T {The cascode gates sit on VSS. The hvt threshold leaves} 40 -180 0 0 0.2 0.2 {}
T {about 0.5 V on each PMOS, and the integrator needs the} 40 -165 0 0 0.2 0.2 {}
T {gigaohm at ya and yb to keep its DC gain.} 40 -150 0 0 0.2 0.2 {}
T {common gate, L 4 so sa and sb barely follow ya and yb} 40 -80 0 0 0.2 0.2 {}
T {sinks 0.5 uA, 2x the vcmr diode} 40 20 0 0 0.2 0.2 {}

T {demodulators} 600 -340 0 0 0.3 0.3 {}
T {The current is demodulated at the cascode sources, so the high-impedance} 600 -320 0 0 0.2 0.2 {}
T {integrator nodes never switch, and the source and sink mismatch is chopped.} 600 -305 0 0 0.2 0.2 {}
C {xschem/chop_lv.sym} 700 -200 0 0 {name=xdn}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l69 lab=xa}
C {devices/lab_pin.sym} 560 -240 0 0 {name=l70 lab=xb}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l71 lab=sa}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l72 lab=sb}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l73 lab=p1}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l74 lab=p1b}
C {devices/lab_pin.sym} 560 -140 0 0 {name=l75 lab=p2}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l76 lab=p2b}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 840 -220 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l79 lab=sa}
C {devices/lab_pin.sym} 840 -180 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l81 lab=VSS}
C {xschem/chop_lv.sym} 700 -20 0 0 {name=xdp}
C {devices/lab_pin.sym} 560 -80 0 0 {name=l142 lab=wa}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l143 lab=wb}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l144 lab=ua}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l145 lab=ub}
C {devices/lab_pin.sym} 560 0 0 0 {name=l146 lab=p1}
C {devices/lab_pin.sym} 560 20 0 0 {name=l147 lab=p1b}
C {devices/lab_pin.sym} 560 40 0 0 {name=l148 lab=p2}
C {devices/lab_pin.sym} 840 -80 0 1 {name=l149 lab=p2b}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 840 -40 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 840 -20 0 1 {name=l152 lab=ua}
C {devices/lab_pin.sym} 840 0 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 840 20 0 1 {name=l154 lab=VSS}

T {integrator and reset} 1000 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -220 0 0 {name=CI1 model=cap_mim_m3_1 W=38 L=38 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -250 0 1 {name=l82 lab=ya}
C {devices/lab_pin.sym} 1000 -190 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -220 0 0 {name=CI2 model=cap_mim_m3_1 W=38 L=38 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -250 0 1 {name=l84 lab=yb}
C {devices/lab_pin.sym} 1100 -190 0 1 {name=l85 lab=VSS}
T {Cint 5.8 pF per side, with Gm5 and Cs sets the time constant} 1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MRS W=1 L=0.5 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l86 lab=ya}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l87 lab=rrst}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l88 lab=yb}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -40 0 0 {name=MRSB W=1 L=0.5 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -10 0 1 {name=l90 lab=ya}
C {devices/lab_pin.sym} 1130 -40 0 0 {name=l91 lab=rrstb}
C {devices/lab_pin.sym} 1170 -70 0 1 {name=l92 lab=yb}
C {devices/lab_pin.sym} 1170 -40 0 1 {name=l93 lab=VDD}
T {differential reset, ya and yb sit near 0.55 V, so both stay far off} 1000 30 0 0 0.2 0.2 {}

T {common-mode feedback} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 280 0 0 {name=MCFD W=2 L=2 nf=2 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 470 250 0 1 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 430 280 0 0 {name=l95 lab=vcfp}
C {devices/lab_pin.sym} 470 310 0 1 {name=l96 lab=vcfp}
C {devices/lab_pin.sym} 470 280 0 1 {name=l97 lab=VDD}
T {diode, MPT1 and MPT2 mirror it 2x} 490 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 440 0 0 {name=MCF1 W=2 L=1 nf=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 170 410 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 130 440 0 0 {name=l99 lab=ya}
C {devices/lab_pin.sym} 170 470 0 1 {name=l100 lab=scf}
C {devices/lab_pin.sym} 170 440 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 440 0 0 {name=MCF2 W=2 L=1 nf=1 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 280 440 0 0 {name=l103 lab=yb}
C {devices/lab_pin.sym} 320 470 0 1 {name=l104 lab=scf}
C {devices/lab_pin.sym} 320 440 0 1 {name=l105 lab=VSS}
T {ya and yb together against vcmr} 110 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 440 0 0 {name=MCF3 W=4 L=1 nf=2 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 470 410 0 1 {name=l106 lab=vcfp}
C {devices/lab_pin.sym} 430 440 0 0 {name=l107 lab=vcmr}
C {devices/lab_pin.sym} 470 470 0 1 {name=l108 lab=scf}
C {devices/lab_pin.sym} 470 440 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNCT W=4 L=2 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l110 lab=scf}
C {devices/lab_pin.sym} 280 600 0 0 {name=l111 lab=vcmr}
C {devices/lab_pin.sym} 320 630 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l113 lab=VSS}
T {tail 0.5 uA} 340 620 0 0 0.2 0.2 {}

T {Gm5} 700 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 280 0 0 {name=MCMA W=12 L=2 nf=12 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 680 280 0 0 {name=l115 lab=ibr}
C {devices/lab_pin.sym} 720 310 0 1 {name=l116 lab=ja}
C {devices/lab_pin.sym} 720 280 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 280 0 0 {name=MCMB W=12 L=2 nf=12 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 250 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 880 280 0 0 {name=l119 lab=ibr}
C {devices/lab_pin.sym} 920 310 0 1 {name=l120 lab=jb}
C {devices/lab_pin.sym} 920 280 0 1 {name=l121 lab=VDD}
T {1.5 uA per side, one tail each} 940 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 440 0 0 {name=M4A W=32 L=0.5 nf=8 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 410 0 1 {name=l122 lab=ka}
C {devices/lab_pin.sym} 680 440 0 0 {name=l123 lab=ga}
C {devices/lab_pin.sym} 720 470 0 1 {name=l124 lab=s4a}
C {devices/lab_pin.sym} 720 440 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 440 0 0 {name=M4B W=32 L=0.5 nf=8 model=nfet_01v8_lvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 1 {name=l126 lab=kb}
C {devices/lab_pin.sym} 880 440 0 0 {name=l127 lab=gb}
C {devices/lab_pin.sym} 920 470 0 1 {name=l128 lab=s4b}
C {devices/lab_pin.sym} 920 440 0 1 {name=l129 lab=VSS}
T {Gm5 about 14 uS. W 32 lowers Vgs, which lifts s4a about 60 mV clear of the tail vdsat.} 940 430 0 0 0.2 0.2 {}
T {L 0.5 halves the gate load that W 32 adds to the slave hold.} 940 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN4TA W=12 L=2 nf=6 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l130 lab=s4a}
C {devices/lab_pin.sym} 780 600 0 0 {name=l131 lab=vcmr}
C {devices/lab_pin.sym} 820 630 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l133 lab=VSS}
T {tails 1.5 uA each} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN4TB W=12 L=2 nf=6 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l320 lab=s4b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l321 lab=vcmr}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l322 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 700 0 0 {name=RDG L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 670 0 1 {name=l324 lab=s4a}
C {devices/lab_pin.sym} 900 730 0 1 {name=l325 lab=s4b}
C {devices/lab_pin.sym} 880 700 0 0 {name=l326 lab=VSS}
T {Degeneration widens the Gm5 input range to take the step that a full-scale} 840 760 0 0 0.2 0.2 {}
T {swing puts on Cint. Split tails keep the pair sources apart.} 840 775 0 0 0.2 0.2 {}

T {estimated wire loads} 1200 180 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 280 0 0 {name=Cw_xa m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l134 lab=xa}
C {devices/lab_pin.sym} 1200 310 0 1 {name=l135 lab=VSS}
C {devices/capa.sym} 1280 280 0 0 {name=Cw_xb m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l136 lab=xb}
C {devices/lab_pin.sym} 1280 310 0 1 {name=l137 lab=VSS}
C {devices/capa.sym} 1360 280 0 0 {name=Cw_ya m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1360 250 0 1 {name=l138 lab=ya}
C {devices/lab_pin.sym} 1360 310 0 1 {name=l139 lab=VSS}
C {devices/capa.sym} 1440 280 0 0 {name=Cw_yb m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l140 lab=yb}
C {devices/lab_pin.sym} 1440 310 0 1 {name=l141 lab=VSS}
T {wire estimate, sense, integrator and hold nodes} 1200 340 0 0 0.2 0.2 {}

T {sample and hold} 1600 -340 0 0 0.3 0.3 {}
T {The master tracks ya and yb while rs is high and passes its sample to the slave} 1600 -320 0 0 0.2 0.2 {}
T {while rs is low. Gm5 therefore sees one value from one mid half-period to the next,} 1600 -305 0 0 0.2 0.2 {}
T {half of it in each CH_out phase, and the integrator triangle cancels.} 1600 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MSNA W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l200 lab=ya}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l201 lab=rs}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l202 lab=ha}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -200 0 0 {name=MSPA W=1 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -230 0 1 {name=l204 lab=ha}
C {devices/lab_pin.sym} 1730 -200 0 0 {name=l205 lab=rsb}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=l206 lab=ya}
C {devices/lab_pin.sym} 1770 -200 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MSNB W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l208 lab=yb}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l209 lab=rs}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l210 lab=hb}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -200 0 0 {name=MSPB W=1 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2070 -230 0 1 {name=l212 lab=hb}
C {devices/lab_pin.sym} 2030 -200 0 0 {name=l213 lab=rsb}
C {devices/lab_pin.sym} 2070 -170 0 1 {name=l214 lab=yb}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=l215 lab=VDD}
T {master switches, minimum length for low charge} 1600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -60 0 0 {name=CHA1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l216 lab=ha}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -60 0 0 {name=CHB1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=l218 lab=hb}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -60 0 0 {name=CHA2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -90 0 1 {name=l220 lab=ha}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 -60 0 0 {name=CHB2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -90 0 1 {name=l222 lab=hb}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 -60 0 0 {name=CHA3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 -90 0 1 {name=l224 lab=ha}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -60 0 0 {name=CHB3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -90 0 1 {name=l226 lab=hb}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l227 lab=VSS}
T {master 0.62 pF, 11 % of Cint, so its kick on reconnecting stays small} 1600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MTNA W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l228 lab=ha}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l229 lab=rsb}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l230 lab=ga}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 100 0 0 {name=MTPA W=1 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1770 70 0 1 {name=l232 lab=ga}
C {devices/lab_pin.sym} 1730 100 0 0 {name=l233 lab=rs}
C {devices/lab_pin.sym} 1770 130 0 1 {name=l234 lab=ha}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l235 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MTNB W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l236 lab=hb}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l237 lab=rsb}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l238 lab=gb}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 100 0 0 {name=MTPB W=1 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2070 70 0 1 {name=l240 lab=gb}
C {devices/lab_pin.sym} 2030 100 0 0 {name=l241 lab=rs}
C {devices/lab_pin.sym} 2070 130 0 1 {name=l242 lab=hb}
C {devices/lab_pin.sym} 2070 100 0 1 {name=l243 lab=VDD}
T {Near 0.55 V the NMOS conducts only above about 1.1 V of gate, so the master} 1600 160 0 0 0.2 0.2 {}
T {opens before the slave closes even with rs and rsb crossing at mid-supply.} 1600 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 260 0 0 {name=CGA model=cap_mim_m3_1 W=10 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l244 lab=ga}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l245 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 260 0 0 {name=CGB model=cap_mim_m3_1 W=10 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l246 lab=gb}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l247 lab=VSS}
T {slave 0.18 pF plus about 0.06 pF of Gm5 gate. The total sets the share of each} 1600 320 0 0 0.2 0.2 {}
T {sample that reaches Gm5, and the RRL damping follows it.} 1600 335 0 0 0.2 0.2 {}

T {Gm5 cascodes} 1600 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 520 0 0 {name=MKPA W=4 L=1 nf=2 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l248 lab=ja}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l249 lab=vpc}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l250 lab=ip}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l251 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 520 0 0 {name=MKPB W=4 L=1 nf=2 model=pfet_01v8_hvt ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l252 lab=jb}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l253 lab=vpc}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l254 lab=in}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l255 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 680 0 0 {name=MKNA W=16 L=4 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 650 0 1 {name=l256 lab=ip}
C {devices/lab_pin.sym} 1580 680 0 0 {name=l257 lab=vbk}
C {devices/lab_pin.sym} 1620 710 0 1 {name=l258 lab=ka}
C {devices/lab_pin.sym} 1620 680 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=MKNB W=16 L=4 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 650 0 1 {name=l260 lab=in}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l261 lab=vbk}
C {devices/lab_pin.sym} 1820 710 0 1 {name=l262 lab=kb}
C {devices/lab_pin.sym} 1820 680 0 1 {name=l263 lab=VSS}
T {Uncascoded, Gm5 loaded the stage-1 outputs down to 57 dB of gain.} 1600 740 0 0 0.2 0.2 {}
T {L 4 for cascode gain, ka sits between 0.5 and 0.65 V} 1600 755 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 280 0 0 {name=Cw_ha m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l264 lab=ha}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l265 lab=VSS}
C {devices/capa.sym} 1520 380 0 0 {name=Cw_hb m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l266 lab=hb}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l267 lab=VSS}
C {devices/capa.sym} 2200 260 0 0 {name=Cw_ga m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2200 230 0 1 {name=l268 lab=ga}
C {devices/lab_pin.sym} 2200 290 0 1 {name=l269 lab=VSS}
C {devices/capa.sym} 2280 260 0 0 {name=Cw_gb m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2280 230 0 1 {name=l270 lab=gb}
C {devices/lab_pin.sym} 2280 290 0 1 {name=l271 lab=VSS}
