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
T {Cfb, at the centre of the array} 0 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CFP1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l88 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 0 230 0 1 {name=l89 sig_type=std_logic lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CFN1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l90 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 100 230 0 1 {name=l91 sig_type=std_logic lab=fn}
T {dummy ring, both plates on VSS} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 460 0 0 {name=CD1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 490 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 460 0 0 {name=CD2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 430 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 490 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 460 0 0 {name=CD3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 490 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 460 0 0 {name=CD4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 430 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 490 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 460 0 0 {name=CD5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 430 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 490 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 460 0 0 {name=CD6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 430 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 490 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 460 0 0 {name=CD7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 430 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 490 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 460 0 0 {name=CD8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 490 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 460 0 0 {name=CD9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 430 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 490 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 460 0 0 {name=CD10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 490 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 460 0 0 {name=CD11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 430 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 490 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 460 0 0 {name=CD12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 490 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 460 0 0 {name=CD13 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 490 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 460 0 0 {name=CD14 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 430 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 490 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 460 0 0 {name=CD15 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 430 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 490 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 610 0 0 {name=CD16 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 580 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 640 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 610 0 0 {name=CD17 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 580 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 640 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 610 0 0 {name=CD18 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 580 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 640 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 610 0 0 {name=CD19 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 580 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 640 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 610 0 0 {name=CD20 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 580 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 640 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 610 0 0 {name=CD21 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 580 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 640 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 610 0 0 {name=CD22 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 580 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 640 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 610 0 0 {name=CD23 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 580 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 610 0 0 {name=CD24 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 580 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 640 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 610 0 0 {name=CD25 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 580 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 640 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 610 0 0 {name=CD26 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 580 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 640 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 610 0 0 {name=CD27 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 580 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 640 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 610 0 0 {name=CD28 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 640 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 610 0 0 {name=CD29 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 580 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 640 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 610 0 0 {name=CD30 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 580 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 640 0 1 {name=l159 sig_type=std_logic lab=VSS}
