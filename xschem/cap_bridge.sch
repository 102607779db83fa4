v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
cap_bridge.sch : input and feedback MIM bridge with dummies
==================================================} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=cp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=cn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=fp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=fn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vgp}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vgn}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {Cin, positive side} 0 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CIP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l8 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 -270 0 1 {name=l9 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -300 0 0 {name=CIP2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -330 0 1 {name=l10 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 60 -270 0 1 {name=l11 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=CIP3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l12 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -300 0 0 {name=CIP4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l14 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 180 -270 0 1 {name=l15 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=CIP5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l16 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 240 -270 0 1 {name=l17 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CIP6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 1 {name=l18 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 300 -270 0 1 {name=l19 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=CIP7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -330 0 1 {name=l20 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 360 -270 0 1 {name=l21 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=CIP8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l22 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 420 -270 0 1 {name=l23 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=CIP9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 1 {name=l24 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 480 -270 0 1 {name=l25 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=CIP10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 1 {name=l26 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 540 -270 0 1 {name=l27 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CIP11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l28 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 600 -270 0 1 {name=l29 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -300 0 0 {name=CIP12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l30 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 660 -270 0 1 {name=l31 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=CIP13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l32 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 720 -270 0 1 {name=l33 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=CIP14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 1 {name=l34 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 780 -270 0 1 {name=l35 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=CIP15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=l36 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 840 -270 0 1 {name=l37 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CIP16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l38 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 900 -270 0 1 {name=l39 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=CIP17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 1 {name=l40 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 960 -270 0 1 {name=l41 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 0 0 {name=CIP18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l42 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1020 -270 0 1 {name=l43 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -300 0 0 {name=CIP19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 1 {name=l44 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1080 -270 0 1 {name=l45 sig_type=std_logic lab=cp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -300 0 0 {name=CIP20 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 1 {name=l46 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1140 -270 0 1 {name=l47 sig_type=std_logic lab=cp}
T {Cin, negative side} 0 -170 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=CIN1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 1 {name=l48 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 0 -20 0 1 {name=l49 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -50 0 0 {name=CIN2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -80 0 1 {name=l50 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 60 -20 0 1 {name=l51 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -50 0 0 {name=CIN3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l52 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 120 -20 0 1 {name=l53 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -50 0 0 {name=CIN4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -80 0 1 {name=l54 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 180 -20 0 1 {name=l55 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -50 0 0 {name=CIN5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -80 0 1 {name=l56 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 240 -20 0 1 {name=l57 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -50 0 0 {name=CIN6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -80 0 1 {name=l58 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 300 -20 0 1 {name=l59 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -50 0 0 {name=CIN7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -80 0 1 {name=l60 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 360 -20 0 1 {name=l61 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -50 0 0 {name=CIN8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l62 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 420 -20 0 1 {name=l63 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -50 0 0 {name=CIN9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -80 0 1 {name=l64 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 480 -20 0 1 {name=l65 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -50 0 0 {name=CIN10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -80 0 1 {name=l66 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 540 -20 0 1 {name=l67 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -50 0 0 {name=CIN11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l68 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 600 -20 0 1 {name=l69 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -50 0 0 {name=CIN12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -80 0 1 {name=l70 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 660 -20 0 1 {name=l71 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -50 0 0 {name=CIN13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l72 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 720 -20 0 1 {name=l73 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -50 0 0 {name=CIN14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -80 0 1 {name=l74 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 780 -20 0 1 {name=l75 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -50 0 0 {name=CIN15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -80 0 1 {name=l76 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 840 -20 0 1 {name=l77 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -50 0 0 {name=CIN16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -80 0 1 {name=l78 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 900 -20 0 1 {name=l79 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -50 0 0 {name=CIN17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -80 0 1 {name=l80 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 960 -20 0 1 {name=l81 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -50 0 0 {name=CIN18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l82 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1020 -20 0 1 {name=l83 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -50 0 0 {name=CIN19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -80 0 1 {name=l84 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1080 -20 0 1 {name=l85 sig_type=std_logic lab=cn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -50 0 0 {name=CIN20 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -80 0 1 {name=l86 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1140 -20 0 1 {name=l87 sig_type=std_logic lab=cn}
T {Cfb} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CFP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l88 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 230 0 1 {name=l89 sig_type=std_logic lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CFN1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l90 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 100 230 0 1 {name=l91 sig_type=std_logic lab=fn}
T {dummies} 300 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CD1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 230 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=CD2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=CD3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=CD4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 230 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {estimated wire loads} 700 80 0 0 0.4 0.4 {}
C {capa.sym} 700 200 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 170 0 1 {name=l100 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 700 230 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {capa.sym} 780 200 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 170 0 1 {name=l102 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 780 230 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {capa.sym} 860 200 0 0 {name=CW3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 860 170 0 1 {name=l104 sig_type=std_logic lab=cp}
C {lab_pin.sym} 860 230 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {capa.sym} 940 200 0 0 {name=CW4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 170 0 1 {name=l106 sig_type=std_logic lab=cn}
C {lab_pin.sym} 940 230 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {capa.sym} 1020 200 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1020 170 0 1 {name=l108 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1020 230 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 200 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 170 0 1 {name=l110 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1100 230 0 1 {name=l111 sig_type=std_logic lab=VSS}
