v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
ota_stage2.sch : folded-cascode second stage, first-stage CM sense
==================================================} -400 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -520 0 0 {name=p1 lab=m1p}
C {devices/ipin.sym} -400 -480 0 0 {name=p2 lab=m1n}
C {devices/opin.sym} -400 -440 0 0 {name=p3 lab=lp}
C {devices/opin.sym} -400 -400 0 0 {name=p4 lab=ln}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=cm1}
C {devices/ipin.sym} -400 -320 0 0 {name=p6 lab=cmo}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=pb}
C {devices/ipin.sym} -400 -200 0 0 {name=p9 lab=nb}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -400 -120 0 0 {name=p11 lab=enb}
C {devices/iopin.sym} -400 -80 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=VSS}

T {top sources, 2 uA per side} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -580 0 0 {name=MTP W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l3 lab=fp}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -580 0 0 {name=MTPC W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -610 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 230 -580 0 0 {name=l6 lab=cmo}
C {devices/lab_pin.sym} 270 -550 0 1 {name=l7 lab=fp}
C {devices/lab_pin.sym} 270 -580 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -580 0 0 {name=MTN W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -610 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l11 lab=fn}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 -580 0 0 {name=MTNC W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -610 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 730 -580 0 0 {name=l14 lab=cmo}
C {devices/lab_pin.sym} 770 -550 0 1 {name=l15 lab=fn}
C {devices/lab_pin.sym} 770 -580 0 1 {name=l16 lab=VDD}
T {1.5 uA fixed and 0.5 uA set by the output CMFB} 0 -530 0 0 0.2 0.2 {}

T {input pair, folded across} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MIP W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 lab=fn}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 lab=m1p}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 lab=s2}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -400 0 0 {name=MIN W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 1 {name=l21 lab=fp}
C {devices/lab_pin.sym} 230 -400 0 0 {name=l22 lab=m1n}
C {devices/lab_pin.sym} 270 -370 0 1 {name=l23 lab=s2}
C {devices/lab_pin.sym} 270 -400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MS2 W=2 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l25 lab=s2}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l28 lab=VSS}
T {lvt, the gates sit at vcm and the tail needs 0.2 V at 1.62 V} -40 -350 0 0 0.2 0.2 {}
T {m1p folds into the n branch, so m1p to lp is non-inverting} -40 -330 0 0 0.2 0.2 {}

T {cascodes and output nodes} 0 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l29 lab=fp}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l30 lab=vpc}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l31 lab=lp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -200 0 0 {name=MCN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l33 lab=fn}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l34 lab=vpc}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l35 lab=ln}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MKP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l37 lab=lp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l38 lab=vnc}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l39 lab=gp}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -80 0 0 {name=MKN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -110 0 1 {name=l41 lab=ln}
C {devices/lab_pin.sym} 230 -80 0 0 {name=l42 lab=vnc}
C {devices/lab_pin.sym} 270 -50 0 1 {name=l43 lab=gn}
C {devices/lab_pin.sym} 270 -80 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MBP W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l45 lab=gp}
C {devices/lab_pin.sym} -20 40 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 20 70 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 40 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 40 0 0 {name=MBN W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 10 0 1 {name=l49 lab=gn}
C {devices/lab_pin.sym} 230 40 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 270 70 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 270 40 0 1 {name=l52 lab=VSS}
T {1 uA per output branch} -40 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 -80 0 0 {name=Cw_lp m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 -110 0 1 {name=l53 lab=lp}
C {devices/lab_pin.sym} 400 -50 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 500 -80 0 0 {name=Cw_ln m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 -110 0 1 {name=l55 lab=ln}
C {devices/lab_pin.sym} 500 -50 0 1 {name=l56 lab=VSS}
T {wire estimate to ota_out} 380 -30 0 0 0.2 0.2 {}

T {cascode bias} 800 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MVA W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l58 lab=vpc}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l59 lab=xa}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MVB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l61 lab=xa}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l62 lab=vpc}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l63 lab=vpc}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MVS W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 lab=vpc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 lab=VSS}
T {self-cascode, 0.5 uA} 760 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -200 0 0 {name=MVP W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=l71 lab=vnc}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=MVC W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -130 0 1 {name=l73 lab=vnc}
C {devices/lab_pin.sym} 1030 -100 0 0 {name=l74 lab=vnc}
C {devices/lab_pin.sym} 1070 -70 0 1 {name=l75 lab=xc}
C {devices/lab_pin.sym} 1070 -100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MVD W=1 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l77 lab=xc}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l78 lab=vnc}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l80 lab=VSS}

T {first-stage CM sense against vcm} 800 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -480 0 0 {name=MSP W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -510 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l82 lab=m1p}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l83 lab=sc}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1050 -480 0 0 {name=MSN W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1070 -510 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1030 -480 0 0 {name=l86 lab=m1n}
C {devices/lab_pin.sym} 1070 -450 0 1 {name=l87 lab=sc}
C {devices/lab_pin.sym} 1070 -480 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -480 0 0 {name=MSR W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -510 0 1 {name=l89 lab=cm1}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l90 lab=vcm}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l91 lab=sc}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -360 0 0 {name=MST W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -390 0 1 {name=l93 lab=sc}
C {devices/lab_pin.sym} 1030 -360 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 1070 -330 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1070 -360 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=MSD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l98 lab=cm1}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l99 lab=cm1}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l100 lab=VDD}
T {cm1 rises with the CM and trims the first-stage tail} 760 -420 0 0 0.2 0.2 {}

T {power-down parking} 1300 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPK1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l103 lab=cm1}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -200 0 0 {name=MPK2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=l107 lab=vpc}
C {devices/lab_pin.sym} 1570 -200 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -80 0 0 {name=MNK1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=l109 lab=vnc}
C {devices/lab_pin.sym} 1280 -80 0 0 {name=l110 lab=enb}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l112 lab=VSS}
