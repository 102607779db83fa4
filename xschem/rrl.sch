v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=outn}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=ip}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=in}
C {ipin.sym} -600 -380 0 0 {name=p5 lab=p1}
C {ipin.sym} -600 -350 0 0 {name=p6 lab=p1b}
C {ipin.sym} -600 -320 0 0 {name=p7 lab=p2}
C {ipin.sym} -600 -290 0 0 {name=p8 lab=p2b}
C {ipin.sym} -600 -260 0 0 {name=p9 lab=rrst}
C {ipin.sym} -600 -230 0 0 {name=p10 lab=rrstb}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=ibr}
C {iopin.sym} -600 -170 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -140 0 0 {name=p13 lab=VSS}
T {bias} 0 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -600 0 0 {name=MPD W=8 L=2 model=pfet_01v8_hvt nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l14 sig_type=std_logic lab=ibr}
C {lab_pin.sym} -20 -600 0 0 {name=l15 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 20 -630 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 150 -600 0 0 {name=MPB1 W=2 L=2 model=pfet_01v8_hvt nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 170 -570 0 1 {name=l18 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 130 -600 0 0 {name=l19 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 170 -630 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -600 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 -420 0 0 {name=MND1 W=2 L=2 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 170 -450 0 1 {name=l22 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 130 -420 0 0 {name=l23 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 170 -390 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -420 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -600 0 0 {name=MPB2 W=2 L=2 model=pfet_01v8_hvt nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l26 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 -600 0 0 {name=l27 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 320 -630 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -600 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MND2 W=0.42 L=16 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l30 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 280 -420 0 0 {name=l31 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 320 -390 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -420 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {sense capacitors} 500 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -600 0 0 {name=CSP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l34 sig_type=std_logic lab=xa}
C {lab_pin.sym} 500 -570 0 1 {name=l35 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -600 0 0 {name=CSP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -630 0 1 {name=l36 sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 -570 0 1 {name=l37 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -600 0 0 {name=CSN1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -630 0 1 {name=l38 sig_type=std_logic lab=xb}
C {lab_pin.sym} 660 -570 0 1 {name=l39 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -600 0 0 {name=CSN2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 740 -630 0 1 {name=l40 sig_type=std_logic lab=xb}
C {lab_pin.sym} 740 -570 0 1 {name=l41 sig_type=std_logic lab=outn}
T {current buffer} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -180 0 0 {name=MPT1 W=4 L=2 model=pfet_01v8_hvt nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l42 sig_type=std_logic lab=za}
C {lab_pin.sym} -20 -180 0 0 {name=l43 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 20 -210 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -180 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MC1 W=4 L=1 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l46 sig_type=std_logic lab=za}
C {lab_pin.sym} -20 -20 0 0 {name=l47 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 10 0 1 {name=l48 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 -20 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MSK1 W=4 L=2 model=nfet_01v8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l50 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 140 0 0 {name=l51 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 20 170 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -180 0 0 {name=MPT2 W=4 L=2 model=pfet_01v8_hvt nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l54 sig_type=std_logic lab=zb}
C {lab_pin.sym} 180 -180 0 0 {name=l55 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 220 -210 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -180 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=MC2 W=4 L=1 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l58 sig_type=std_logic lab=zb}
C {lab_pin.sym} 180 -20 0 0 {name=l59 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 220 10 0 1 {name=l60 sig_type=std_logic lab=xb}
C {lab_pin.sym} 220 -20 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MSK2 W=4 L=2 model=nfet_01v8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l62 sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 140 0 0 {name=l63 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 220 170 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 140 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {demodulator} 500 -300 0 0 0.4 0.4 {}
C {xschem/chop_lv.sym} 600 -150 0 0 {name=xdem}
C {lab_pin.sym} 460 -210 0 0 {name=l66 sig_type=std_logic lab=za}
C {lab_pin.sym} 460 -190 0 0 {name=l67 sig_type=std_logic lab=zb}
C {lab_pin.sym} 460 -170 0 0 {name=l68 sig_type=std_logic lab=ya}
C {lab_pin.sym} 460 -150 0 0 {name=l69 sig_type=std_logic lab=yb}
C {lab_pin.sym} 460 -130 0 0 {name=l70 sig_type=std_logic lab=p1}
C {lab_pin.sym} 460 -110 0 0 {name=l71 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 460 -90 0 0 {name=l72 sig_type=std_logic lab=p2}
C {lab_pin.sym} 740 -210 0 1 {name=l73 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 740 -190 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -170 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -150 0 1 {name=l76 sig_type=std_logic lab=ya}
C {lab_pin.sym} 740 -130 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -110 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {integrator and reset} 900 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -180 0 0 {name=CI1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -210 0 1 {name=l79 sig_type=std_logic lab=ya}
C {lab_pin.sym} 900 -150 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -180 0 0 {name=CI2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -210 0 1 {name=l81 sig_type=std_logic lab=ya}
C {lab_pin.sym} 980 -150 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -180 0 0 {name=CI3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -210 0 1 {name=l83 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1060 -150 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -180 0 0 {name=CI4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -210 0 1 {name=l85 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1140 -150 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MRS W=1 L=0.5 model=nfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l87 sig_type=std_logic lab=ya}
C {lab_pin.sym} 880 0 0 0 {name=l88 sig_type=std_logic lab=rrst}
C {lab_pin.sym} 920 30 0 1 {name=l89 sig_type=std_logic lab=yb}
C {lab_pin.sym} 920 0 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 0 0 0 {name=MRSB W=1 L=0.5 model=pfet_01v8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1070 30 0 1 {name=l91 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1030 0 0 0 {name=l92 sig_type=std_logic lab=rrstb}
C {lab_pin.sym} 1070 -30 0 1 {name=l93 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1070 0 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {common-mode feedback} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 450 380 0 0 {name=MCFD W=2 L=2 model=pfet_01v8_hvt nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 470 410 0 1 {name=l95 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 430 380 0 0 {name=l96 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 470 350 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 380 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 540 0 0 {name=MCF1 W=2 L=1 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 170 510 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 540 0 0 {name=l100 sig_type=std_logic lab=ya}
C {lab_pin.sym} 170 570 0 1 {name=l101 sig_type=std_logic lab=scf}
C {lab_pin.sym} 170 540 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 540 0 0 {name=MCF2 W=2 L=1 model=nfet_01v8_lvt nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 540 0 0 {name=l104 sig_type=std_logic lab=yb}
C {lab_pin.sym} 320 570 0 1 {name=l105 sig_type=std_logic lab=scf}
C {lab_pin.sym} 320 540 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 540 0 0 {name=MCF3 W=4 L=1 model=nfet_01v8_lvt nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 470 510 0 1 {name=l107 sig_type=std_logic lab=vcfp}
C {lab_pin.sym} 430 540 0 0 {name=l108 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 470 570 0 1 {name=l109 sig_type=std_logic lab=scf}
C {lab_pin.sym} 470 540 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MNCT W=4 L=2 model=nfet_01v8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l111 sig_type=std_logic lab=scf}
C {lab_pin.sym} 280 700 0 0 {name=l112 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 320 730 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {Gm4} 700 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 380 0 0 {name=MCMA W=3 L=2 model=pfet_01v8_hvt nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l115 sig_type=std_logic lab=ip}
C {lab_pin.sym} 680 380 0 0 {name=l116 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 720 350 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 380 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 380 0 0 {name=MCMB W=3 L=2 model=pfet_01v8_hvt nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l119 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 380 0 0 {name=l120 sig_type=std_logic lab=ibr}
C {lab_pin.sym} 920 350 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 380 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 540 0 0 {name=M4A W=8 L=1 model=nfet_01v8_lvt nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 720 510 0 1 {name=l123 sig_type=std_logic lab=ip}
C {lab_pin.sym} 680 540 0 0 {name=l124 sig_type=std_logic lab=ya}
C {lab_pin.sym} 720 570 0 1 {name=l125 sig_type=std_logic lab=s4}
C {lab_pin.sym} 720 540 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 540 0 0 {name=M4B W=8 L=1 model=nfet_01v8_lvt nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 510 0 1 {name=l127 sig_type=std_logic lab=in}
C {lab_pin.sym} 880 540 0 0 {name=l128 sig_type=std_logic lab=yb}
C {lab_pin.sym} 920 570 0 1 {name=l129 sig_type=std_logic lab=s4}
C {lab_pin.sym} 920 540 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN4T W=6 L=2 model=nfet_01v8 nf=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l131 sig_type=std_logic lab=s4}
C {lab_pin.sym} 780 700 0 0 {name=l132 sig_type=std_logic lab=vcmr}
C {lab_pin.sym} 820 730 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l134 sig_type=std_logic lab=VSS}
