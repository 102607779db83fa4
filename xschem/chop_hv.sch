v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
chop_hv.sch : floating input chopper, capacitively driven gates
==================================================} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -500 -570 0 0 {name=p2 lab=INN}
C {iopin.sym} -500 -540 0 0 {name=p3 lab=cp}
C {iopin.sym} -500 -510 0 0 {name=p4 lab=cn}
C {ipin.sym} -500 -480 0 0 {name=p5 lab=h1}
C {ipin.sym} -500 -450 0 0 {name=p6 lab=h2}
C {ipin.sym} -500 -420 0 0 {name=p7 lab=hr}
C {ipin.sym} -500 -390 0 0 {name=p8 lab=hrb}
C {iopin.sym} -500 -360 0 0 {name=p9 lab=gp1}
C {iopin.sym} -500 -330 0 0 {name=p10 lab=gp2}
C {iopin.sym} -500 -300 0 0 {name=p11 lab=gn1}
C {iopin.sym} -500 -270 0 0 {name=p12 lab=gn2}
C {iopin.sym} -500 -240 0 0 {name=p13 lab=gr}
C {iopin.sym} -500 -210 0 0 {name=p14 lab=grb}
C {iopin.sym} -500 -180 0 0 {name=p15 lab=VSS}
T {INP well} 0 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MP1 W=10 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l16 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 -400 0 0 {name=l17 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 20 -370 0 1 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -400 0 1 {name=l19 sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -400 0 0 {name=MP2 W=10 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l20 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 -400 0 0 {name=l21 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 220 -370 0 1 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -400 0 1 {name=l23 sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MLP1 W=0.42 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l24 sig_type=std_logic lab=gp1}
C {lab_pin.sym} -20 -200 0 0 {name=l25 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 20 -170 0 1 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -200 0 1 {name=l27 sig_type=std_logic lab=INP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MLP2 W=0.42 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l28 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 180 -200 0 0 {name=l29 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 220 -170 0 1 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -200 0 1 {name=l31 sig_type=std_logic lab=INP}
T {INN well} 700 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -400 0 0 {name=MN1 W=10 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l32 sig_type=std_logic lab=cn}
C {lab_pin.sym} 680 -400 0 0 {name=l33 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 720 -370 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 -400 0 1 {name=l35 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=MN2 W=10 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l36 sig_type=std_logic lab=cp}
C {lab_pin.sym} 880 -400 0 0 {name=l37 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 920 -370 0 1 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 -400 0 1 {name=l39 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -400 0 0 {name=MR1 W=6 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l40 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1080 -400 0 0 {name=l41 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1120 -370 0 1 {name=l42 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1120 -400 0 1 {name=l43 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -400 0 0 {name=MR2 W=6 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l44 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1280 -400 0 0 {name=l45 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1320 -370 0 1 {name=l46 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1320 -400 0 1 {name=l47 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -200 0 0 {name=MLN1 W=0.42 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l48 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 680 -200 0 0 {name=l49 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 720 -170 0 1 {name=l50 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 -200 0 1 {name=l51 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -200 0 0 {name=MLN2 W=0.42 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l52 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 880 -200 0 0 {name=l53 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 920 -170 0 1 {name=l54 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 -200 0 1 {name=l55 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -200 0 0 {name=MLR1 W=0.42 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l56 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1080 -200 0 0 {name=l57 sig_type=std_logic lab=grb}
C {lab_pin.sym} 1120 -170 0 1 {name=l58 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1120 -200 0 1 {name=l59 sig_type=std_logic lab=INN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -200 0 0 {name=MLR2 W=0.42 L=0.5 model=nfet_g5v0d10v5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l60 sig_type=std_logic lab=grb}
C {lab_pin.sym} 1280 -200 0 0 {name=l61 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1320 -170 0 1 {name=l62 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1320 -200 0 1 {name=l63 sig_type=std_logic lab=INN}
T {gate coupling} 0 80 0 0 0.4 0.4 {}
T {8.5 um squares, 151 fF each at tt, sized for a coupled swing ratio of 0.85 with the wiring of the drawn core. Gate on the top plate and clock on the m3 bottom plate, whose substrate load then falls on the driver} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CC1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l64 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 0 280 0 1 {name=l65 sig_type=std_logic lab=h1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 250 0 0 {name=CC2 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 220 0 1 {name=l67 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 100 280 0 1 {name=l68 sig_type=std_logic lab=h1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=CC3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 1 {name=l70 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 200 280 0 1 {name=l71 sig_type=std_logic lab=h2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=CC4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l73 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 300 280 0 1 {name=l74 sig_type=std_logic lab=h2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CC5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 1 {name=l76 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 400 280 0 1 {name=l77 sig_type=std_logic lab=h1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=CC6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 220 0 1 {name=l79 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 500 280 0 1 {name=l80 sig_type=std_logic lab=h1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=CC7 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l82 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 600 280 0 1 {name=l83 sig_type=std_logic lab=h2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=CC8 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l85 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 700 280 0 1 {name=l86 sig_type=std_logic lab=h2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=CC9 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l88 sig_type=std_logic lab=gr}
C {lab_pin.sym} 800 280 0 1 {name=l89 sig_type=std_logic lab=hr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=CC10 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l91 sig_type=std_logic lab=gr}
C {lab_pin.sym} 900 280 0 1 {name=l92 sig_type=std_logic lab=hr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 250 0 0 {name=CC11 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 220 0 1 {name=l94 sig_type=std_logic lab=grb}
C {lab_pin.sym} 1000 280 0 1 {name=l95 sig_type=std_logic lab=hrb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 250 0 0 {name=CC12 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 220 0 1 {name=l97 sig_type=std_logic lab=grb}
C {lab_pin.sym} 1100 280 0 1 {name=l98 sig_type=std_logic lab=hrb}
T {DNW to substrate junctions are left out because the kit's Magic rules do not extract them as devices} 0 420 0 0 0.4 0.4 {}
