v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
chop_lv.sch : transmission-gate chopper with reset to vr
==================================================} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=ya}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=yb}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=c1}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=c1b}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=c2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=c2b}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=r}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=rb}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vr}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=VSS}
T {straight} 0 -560 0 0 0.4 0.4 {}
T {crossed} 400 -560 0 0 0.4 0.4 {}
T {reset} 800 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=MN1 W=2 L=0.15 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l14 sig_type=std_logic lab=ya}
C {lab_pin.sym} 80 -400 0 0 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 -370 0 1 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 -400 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=MP1 W=4 L=0.35 model=pfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 270 -370 0 1 {name=l18 sig_type=std_logic lab=ya}
C {lab_pin.sym} 230 -400 0 0 {name=l19 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 270 -430 0 1 {name=l20 sig_type=std_logic lab=a}
C {lab_pin.sym} 270 -400 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MN2 W=2 L=0.15 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l22 sig_type=std_logic lab=yb}
C {lab_pin.sym} 80 -100 0 0 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 -70 0 1 {name=l24 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -100 0 0 {name=MP2 W=4 L=0.35 model=pfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 270 -70 0 1 {name=l26 sig_type=std_logic lab=yb}
C {lab_pin.sym} 230 -100 0 0 {name=l27 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 270 -130 0 1 {name=l28 sig_type=std_logic lab=b}
C {lab_pin.sym} 270 -100 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -400 0 0 {name=MN3 W=2 L=0.15 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l30 sig_type=std_logic lab=ya}
C {lab_pin.sym} 480 -400 0 0 {name=l31 sig_type=std_logic lab=c2}
C {lab_pin.sym} 520 -370 0 1 {name=l32 sig_type=std_logic lab=b}
C {lab_pin.sym} 520 -400 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -400 0 0 {name=MP3 W=4 L=0.35 model=pfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 670 -370 0 1 {name=l34 sig_type=std_logic lab=ya}
C {lab_pin.sym} 630 -400 0 0 {name=l35 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 670 -430 0 1 {name=l36 sig_type=std_logic lab=b}
C {lab_pin.sym} 670 -400 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MN4 W=2 L=0.15 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l38 sig_type=std_logic lab=yb}
C {lab_pin.sym} 480 -100 0 0 {name=l39 sig_type=std_logic lab=c2}
C {lab_pin.sym} 520 -70 0 1 {name=l40 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 -100 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -100 0 0 {name=MP4 W=4 L=0.35 model=pfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 670 -70 0 1 {name=l42 sig_type=std_logic lab=yb}
C {lab_pin.sym} 630 -100 0 0 {name=l43 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 670 -130 0 1 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 670 -100 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=MN5 W=2 L=0.15 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l46 sig_type=std_logic lab=ya}
C {lab_pin.sym} 880 -400 0 0 {name=l47 sig_type=std_logic lab=r}
C {lab_pin.sym} 920 -370 0 1 {name=l48 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 -400 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -400 0 0 {name=MP5 W=4 L=0.35 model=pfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1070 -370 0 1 {name=l50 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1030 -400 0 0 {name=l51 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1070 -430 0 1 {name=l52 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1070 -400 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MN6 W=2 L=0.15 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l54 sig_type=std_logic lab=yb}
C {lab_pin.sym} 880 -100 0 0 {name=l55 sig_type=std_logic lab=r}
C {lab_pin.sym} 920 -70 0 1 {name=l56 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 -100 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -100 0 0 {name=MP6 W=4 L=0.35 model=pfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1070 -70 0 1 {name=l58 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1030 -100 0 0 {name=l59 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1070 -130 0 1 {name=l60 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1070 -100 0 1 {name=l61 sig_type=std_logic lab=VDD}
