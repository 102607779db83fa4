v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
ota_out.sch : class-AB outputs, Miller capacitors, reset
==================================================} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -520 0 0 {name=p1 lab=m1p}
C {devices/iopin.sym} -400 -480 0 0 {name=p2 lab=m1n}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=lp}
C {devices/iopin.sym} -400 -400 0 0 {name=p4 lab=ln}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -320 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=rst}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=rstb}
C {devices/ipin.sym} -400 -200 0 0 {name=p9 lab=nb}
C {devices/ipin.sym} -400 -160 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -400 -120 0 0 {name=p11 lab=enb}
C {devices/iopin.sym} -400 -80 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=VSS}

T {PMOS gate bias} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -580 0 0 {name=MOB W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l2 lab=vbo}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l3 lab=vbo}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MOS W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l5 lab=vbo}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l8 lab=VSS}
T {1 uA, output PMOS at 5x} -40 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -580 0 0 {name=RHP L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -610 0 1 {name=l9 lab=vbo}
C {devices/lab_pin.sym} 250 -550 0 1 {name=l10 lab=hp}
C {devices/lab_pin.sym} 230 -580 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -580 0 0 {name=RHN L=160 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l12 lab=vbo}
C {devices/lab_pin.sym} 400 -550 0 1 {name=l13 lab=hn}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -580 0 0 {name=CCP W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -610 0 1 {name=l15 lab=lp}
C {devices/lab_pin.sym} 550 -550 0 1 {name=l16 lab=hp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -580 0 0 {name=CCN W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -610 0 1 {name=l17 lab=ln}
C {devices/lab_pin.sym} 700 -550 0 1 {name=l18 lab=hn}
T {160 k and 1 pF: the PMOS gate follows l above 1 MHz} 210 -520 0 0 0.2 0.2 {}
T {and sits at the 5x replica bias at DC} 210 -500 0 0 0.2 0.2 {}

T {output devices} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MPP W=4 L=0.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l20 lab=hp}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MNP W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l23 lab=outp}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l24 lab=lp}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -320 0 0 {name=MPN W=4 L=0.5 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 230 -320 0 0 {name=l28 lab=hn}
C {devices/lab_pin.sym} 270 -290 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 270 -320 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -220 0 0 {name=MNN W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 230 -220 0 0 {name=l32 lab=ln}
C {devices/lab_pin.sym} 270 -190 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 270 -220 0 1 {name=l34 lab=VSS}
T {5 uA quiescent per output, L = 0.5 holds VDD in power-down} -40 -170 0 0 0.2 0.2 {}

T {Miller capacitors} 500 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CM1P W=30 L=30 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l35 lab=m1p}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -300 0 0 {name=CM1N W=30 L=30 MF=14 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -330 0 1 {name=l37 lab=m1n}
C {devices/lab_pin.sym} 650 -270 0 1 {name=l38 lab=outn}
T {Cm1 25 pF for Gm1 near 200 uS, beta Gm1/Cm1 sets the 55 kHz crossover} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CM2P W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l39 lab=lp}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l40 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -300 0 0 {name=CM2N W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -330 0 1 {name=l41 lab=ln}
C {devices/lab_pin.sym} 950 -270 0 1 {name=l42 lab=outn}
T {Cm2 3.6 pF, inner poles near 1 MHz} 760 -240 0 0 0.2 0.2 {}
T {bottom plates on the outputs} 460 -220 0 0 0.2 0.2 {}

T {differential reset} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MRA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l43 lab=m1p}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l44 lab=rst}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l45 lab=m1n}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -40 0 0 {name=MRB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -70 0 1 {name=l47 lab=m1p}
C {devices/lab_pin.sym} 130 -40 0 0 {name=l48 lab=rstb}
C {devices/lab_pin.sym} 170 -10 0 1 {name=l49 lab=m1n}
C {devices/lab_pin.sym} 170 -40 0 1 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MRC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l51 lab=lp}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l52 lab=rst}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l53 lab=ln}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 -40 0 0 {name=MRD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -70 0 1 {name=l55 lab=lp}
C {devices/lab_pin.sym} 430 -40 0 0 {name=l56 lab=rstb}
C {devices/lab_pin.sym} 470 -10 0 1 {name=l57 lab=ln}
C {devices/lab_pin.sym} 470 -40 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MRE W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l59 lab=outp}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l60 lab=rst}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -40 0 0 {name=MRF W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -70 0 1 {name=l63 lab=outp}
C {devices/lab_pin.sym} 730 -40 0 0 {name=l64 lab=rstb}
C {devices/lab_pin.sym} 770 -10 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 770 -40 0 1 {name=l66 lab=VDD}
T {shorting m1 and l as well keeps both Miller loops at zero while the outputs are held} -40 10 0 0 0.2 0.2 {}

T {power-down clamps} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MKV W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=l68 lab=en}
C {devices/lab_pin.sym} 20 190 0 1 {name=l69 lab=vbo}
C {devices/lab_pin.sym} 20 160 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 160 0 0 {name=MKLP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 130 0 1 {name=l71 lab=lp}
C {devices/lab_pin.sym} 130 160 0 0 {name=l72 lab=enb}
C {devices/lab_pin.sym} 170 190 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 170 160 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MKLN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l75 lab=ln}
C {devices/lab_pin.sym} 280 160 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 320 190 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 320 160 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 160 0 0 {name=MKOP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 130 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 430 160 0 0 {name=l80 lab=enb}
C {devices/lab_pin.sym} 470 190 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 470 160 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MKON W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 580 160 0 0 {name=l84 lab=enb}
C {devices/lab_pin.sym} 620 190 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 620 160 0 1 {name=l86 lab=VSS}
T {vbo pulled to VDD turns both output PMOS off through RHP and RHN} -40 210 0 0 0.2 0.2 {}

C {devices/capa.sym} 800 160 0 0 {name=Cw_m1p m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 130 0 1 {name=l87 lab=m1p}
C {devices/lab_pin.sym} 800 190 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 900 160 0 0 {name=Cw_m1n m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 900 130 0 1 {name=l89 lab=m1n}
C {devices/lab_pin.sym} 900 190 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 1000 160 0 0 {name=Cw_outp m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l91 lab=outp}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 1100 160 0 0 {name=Cw_outn m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l93 lab=outn}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l94 lab=VSS}
T {wire estimate, m1 runs from CH_out to stage 2 and Cm1, outputs to the macro pins} 760 210 0 0 0.2 0.2 {}
