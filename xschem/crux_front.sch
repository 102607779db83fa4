v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
crux_front.sch : drawn front end, chopper, bridge and pair
==================================================} -400 -700 0 0 0.3 0.3 {}
C {iopin.sym} -500 -560 0 0 {name=p1 lab=INP}
C {iopin.sym} -500 -530 0 0 {name=p2 lab=INN}
C {ipin.sym} -500 -500 0 0 {name=p3 lab=h1}
C {ipin.sym} -500 -470 0 0 {name=p4 lab=h2}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=hr}
C {ipin.sym} -500 -410 0 0 {name=p6 lab=hrb}
C {iopin.sym} -500 -380 0 0 {name=p7 lab=fp}
C {iopin.sym} -500 -350 0 0 {name=p8 lab=fn}
C {iopin.sym} -500 -320 0 0 {name=p9 lab=vgp}
C {iopin.sym} -500 -290 0 0 {name=p10 lab=vgn}
C {iopin.sym} -500 -260 0 0 {name=p11 lab=s}
C {opin.sym} -500 -230 0 0 {name=p12 lab=dp}
C {opin.sym} -500 -200 0 0 {name=p13 lab=dn}
C {iopin.sym} -500 -170 0 0 {name=p14 lab=VSS}
C {chop_hv.sym} 0 -300 0 0 {name=xchv}
C {lab_pin.sym} -140 -370 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} -140 -350 0 0 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} -140 -330 0 0 {name=l3 sig_type=std_logic lab=cp}
C {lab_pin.sym} -140 -310 0 0 {name=l4 sig_type=std_logic lab=cn}
C {lab_pin.sym} -140 -290 0 0 {name=l5 sig_type=std_logic lab=h1}
C {lab_pin.sym} -140 -270 0 0 {name=l6 sig_type=std_logic lab=h2}
C {lab_pin.sym} -140 -250 0 0 {name=l7 sig_type=std_logic lab=hr}
C {lab_pin.sym} -140 -230 0 0 {name=l8 sig_type=std_logic lab=hrb}
C {lab_pin.sym} 140 -370 0 1 {name=l9 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 140 -350 0 1 {name=l10 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 140 -330 0 1 {name=l11 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 140 -310 0 1 {name=l12 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 140 -290 0 1 {name=l13 sig_type=std_logic lab=gr}
C {lab_pin.sym} 140 -270 0 1 {name=l14 sig_type=std_logic lab=grb}
C {lab_pin.sym} 140 -250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {cap_bridge.sym} 500 -300 0 0 {name=xcap}
C {lab_pin.sym} 360 -330 0 0 {name=l16 sig_type=std_logic lab=cp}
C {lab_pin.sym} 360 -310 0 0 {name=l17 sig_type=std_logic lab=cn}
C {lab_pin.sym} 360 -290 0 0 {name=l18 sig_type=std_logic lab=fp}
C {lab_pin.sym} 360 -270 0 0 {name=l19 sig_type=std_logic lab=fn}
C {lab_pin.sym} 640 -330 0 1 {name=l20 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 640 -310 0 1 {name=l21 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 640 -290 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {ota_pair.sym} 900 -300 0 0 {name=xpair}
C {lab_pin.sym} 800 -340 0 0 {name=l23 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 800 -300 0 0 {name=l24 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 800 -260 0 0 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 -320 0 1 {name=l26 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1000 -280 0 1 {name=l27 sig_type=std_logic lab=dn}
