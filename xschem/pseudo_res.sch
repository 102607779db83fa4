v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
pseudo_res.sch : subthreshold pseudo-resistors, reset and clamps
==================================================} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vgp}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=vgn}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=vref}
C {ipin.sym} -500 -310 0 0 {name=p4 lab=rst}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=rstb}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=ibp}
C {iopin.sym} -500 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -190 0 0 {name=p8 lab=VSS}
T {bias replica} 0 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MPD W=10 L=2 model=pfet_01v8_hvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -430 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=MPM W=0.42 L=8 model=pfet_01v8_hvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 -400 0 0 {name=l14 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 220 -430 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MREP W=40 L=2 model=nfet_01v8 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 -200 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 -170 0 1 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pseudo-resistors} 500 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MRP1 W=0.42 L=16 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l21 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 -370 0 1 {name=l23 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 520 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=MRP2 W=0.42 L=16 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 1 {name=l25 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 600 -400 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 -370 0 1 {name=l27 sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MRN1 W=0.42 L=16 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l29 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 780 -400 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -370 0 1 {name=l31 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 820 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 -400 0 0 {name=MRN2 W=0.42 L=16 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 940 -430 0 1 {name=l33 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 900 -400 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 -370 0 1 {name=l35 sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reset switches} 500 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MSP W=1 L=0.5 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l37 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 480 -150 0 0 {name=l38 sig_type=std_logic lab=rst}
C {lab_pin.sym} 520 -120 0 1 {name=l39 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 -150 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -150 0 0 {name=MSPB W=1 L=0.5 model=pfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 670 -120 0 1 {name=l41 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 630 -150 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 670 -180 0 1 {name=l43 sig_type=std_logic lab=vref}
C {lab_pin.sym} 670 -150 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MSN W=1 L=0.5 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l45 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 780 -150 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 -120 0 1 {name=l47 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 -150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -150 0 0 {name=MSNB W=1 L=0.5 model=pfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 970 -120 0 1 {name=l49 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 930 -150 0 0 {name=l50 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 970 -180 0 1 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 970 -150 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {clamps} 500 0 0 0 0.4 0.4 {}
T {up: lvt diode, 10 nA at vref + 0.29 to 0.40 V; down: regular vt is enough, because the pseudo-resistors pass 10 nA from vref - 0.18 to 0.22 V} 500 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MCUP W=4 L=1 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l53 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 480 100 0 0 {name=l54 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 520 130 0 1 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 100 0 0 {name=MCDP W=4 L=1 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 670 70 0 1 {name=l57 sig_type=std_logic lab=vref}
C {lab_pin.sym} 630 100 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 670 130 0 1 {name=l59 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 670 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MCUN W=4 L=1 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l61 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 780 100 0 0 {name=l62 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 820 130 0 1 {name=l63 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 100 0 0 {name=MCDN W=4 L=1 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 970 70 0 1 {name=l65 sig_type=std_logic lab=vref}
C {lab_pin.sym} 930 100 0 0 {name=l66 sig_type=std_logic lab=vref}
C {lab_pin.sym} 970 130 0 1 {name=l67 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 970 100 0 1 {name=l68 sig_type=std_logic lab=VSS}
