v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
cm_det.sch : range detector on the virtual grounds and outputs
==================================================} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=vgp}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=vgn}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -470 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 -410 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -400 -380 0 0 {name=p7 lab=ibp}
C {devices/ipin.sym} -400 -350 0 0 {name=p8 lab=rst}
C {devices/ipin.sym} -400 -320 0 0 {name=p9 lab=en}
C {devices/ipin.sym} -400 -290 0 0 {name=p10 lab=enb}
C {devices/opin.sym} -400 -260 0 0 {name=p11 lab=trip}
C {devices/iopin.sym} -400 -230 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p13 lab=VSS}
T {Threshold ladder} 0 -560 0 0 0.25 0.25 {}
T {vhi and vlo sit about 0.22 V above and below vref.} 0 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=MBL W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=vhi}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=ibp}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {about 115 nA from the 1 uA ibp diode} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -250 0 0 {name=MBN W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=ibp}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=VDD}
T {45 nA for the NMOS reference} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MND W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNL W=2.2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l13 lab=vlo}
C {devices/lab_pin.sym} -20 50 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
T {sink matched to MBL within about 10 nA} 40 60 0 0 0.2 0.2 {}
T {Only the difference of MBL and MNL flows into vref, a few mV on its 300 kohm.} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -450 0 0 {name=RH1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -480 0 1 {name=l17 lab=vhi}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l18 lab=rh1}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -450 0 0 {name=RL1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l20 lab=vref}
C {devices/lab_pin.sym} 600 -420 0 1 {name=l21 lab=rl1}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -370 0 0 {name=RH2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -400 0 1 {name=l23 lab=rh1}
C {devices/lab_pin.sym} 400 -340 0 1 {name=l24 lab=rh2}
C {devices/lab_pin.sym} 380 -370 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -370 0 0 {name=RL2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l26 lab=rl1}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l27 lab=rl2}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -290 0 0 {name=RH3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l29 lab=rh2}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l30 lab=rh3}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -290 0 0 {name=RL3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l32 lab=rl2}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l33 lab=rl3}
C {devices/lab_pin.sym} 580 -290 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -210 0 0 {name=RH4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l35 lab=rh3}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l36 lab=rh4}
C {devices/lab_pin.sym} 380 -210 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -210 0 0 {name=RL4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l38 lab=rl3}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l39 lab=rl4}
C {devices/lab_pin.sym} 580 -210 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -130 0 0 {name=RH5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -160 0 1 {name=l41 lab=rh4}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l42 lab=vref}
C {devices/lab_pin.sym} 380 -130 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -130 0 0 {name=RL5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l44 lab=rl4}
C {devices/lab_pin.sym} 600 -100 0 1 {name=l45 lab=vlo}
C {devices/lab_pin.sym} 580 -130 0 0 {name=l46 lab=VSS}
T {2 Mohm per side in five 400 um segments} 360 -10 0 0 0.2 0.2 {}
T {Upper comparator} 900 -560 0 0 0.25 0.25 {}
T {Native input pair, because vhi is 0.62 V at ss_cold and 1.25 V at ff_hot.} 900 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=MHL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l47 lab=dh}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l48 lab=dh}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l50 lab=VDD}
T {lvt load keeps the native drains above their sources at ff_hot} 940 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=MHL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l51 lab=oa}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l52 lab=dh}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 -250 0 0 {name=MH1 W=1 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l55 lab=oa}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l56 lab=vgp}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l57 lab=sh}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 -250 0 0 {name=MH2 W=1 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l59 lab=oa}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l60 lab=vgn}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l61 lab=sh}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 -250 0 0 {name=MH3 W=1 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l63 lab=dh}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l64 lab=vhi}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l65 lab=sh}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1100 -250 0 0 {name=MH4 W=1 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l67 lab=dh}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l68 lab=vhi}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l69 lab=sh}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MTH W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l71 lab=sh}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l74 lab=VSS}
T {tail 45 nA} 1140 -90 0 0 0.2 0.2 {}
T {Two devices on vhi balance the pair when vgp and vgn rise together.} 1300 -70 0 0 0.2 0.2 {}
T {Lower comparator} 1900 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -400 0 0 {name=MTL W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l75 lab=sl}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l76 lab=ibp}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l78 lab=VDD}
T {tail 45 nA} 2140 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=ML1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=l79 lab=dl}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l80 lab=vgp}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l81 lab=sl}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l82 lab=sl}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -250 0 0 {name=ML2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -220 0 1 {name=l83 lab=dl}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l84 lab=vgn}
C {devices/lab_pin.sym} 2120 -280 0 1 {name=l85 lab=sl}
C {devices/lab_pin.sym} 2120 -250 0 1 {name=l86 lab=sl}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -250 0 0 {name=ML3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l87 lab=ol}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l88 lab=vlo}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l89 lab=sl}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l90 lab=sl}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -250 0 0 {name=ML4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -220 0 1 {name=l91 lab=ol}
C {devices/lab_pin.sym} 2480 -250 0 0 {name=l92 lab=vlo}
C {devices/lab_pin.sym} 2520 -280 0 1 {name=l93 lab=sl}
C {devices/lab_pin.sym} 2520 -250 0 1 {name=l94 lab=sl}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MLL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l95 lab=dl}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l96 lab=dl}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MLL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l99 lab=ol}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l100 lab=dl}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l102 lab=VSS}
T {Slow stages} 0 300 0 0 0.25 0.25 {}
T {Each stage charges its MIM through about 30 nA, so a trip must last about 1.5 us.} 0 330 0 0 0.2 0.2 {}
T {Chopping spikes on vgp and vgn never reach the reset.} 0 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 450 0 0 {name=MXP W=2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 480 0 1 {name=l103 lab=xl}
C {devices/lab_pin.sym} -20 450 0 0 {name=l104 lab=ibp}
C {devices/lab_pin.sym} 20 420 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 20 450 0 1 {name=l106 lab=VDD}
T {30 nA} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MXL W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l107 lab=xl}
C {devices/lab_pin.sym} -20 600 0 0 {name=l108 lab=ol}
C {devices/lab_pin.sym} 20 630 0 1 {name=l109 lab=xm}
C {devices/lab_pin.sym} 20 600 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MXK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l111 lab=xl}
C {devices/lab_pin.sym} 180 600 0 0 {name=l112 lab=enb}
C {devices/lab_pin.sym} 220 630 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l114 lab=VSS}
T {parks xl low in power-down} 240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l115 lab=xl}
C {devices/lab_pin.sym} 400 630 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 450 0 0 {name=MYS W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 480 0 1 {name=l117 lab=ys}
C {devices/lab_pin.sym} 880 450 0 0 {name=l118 lab=ibp}
C {devices/lab_pin.sym} 920 420 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 920 450 0 1 {name=l120 lab=VDD}
T {45 nA limit} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MYH W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=l121 lab=yh}
C {devices/lab_pin.sym} 880 600 0 0 {name=l122 lab=oa}
C {devices/lab_pin.sym} 920 570 0 1 {name=l123 lab=ys}
C {devices/lab_pin.sym} 920 600 0 1 {name=l124 lab=VDD}
T {lvt, oa falls only to about 0.65 V below VDD at ff_hot} 940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MYN W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l125 lab=yh}
C {devices/lab_pin.sym} 880 750 0 0 {name=l126 lab=nb}
C {devices/lab_pin.sym} 920 780 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 920 750 0 1 {name=l128 lab=VSS}
T {15 nA} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=MYK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l129 lab=yh}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l130 lab=enb}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l132 lab=VSS}
T {parks yh low in power-down} 1140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=CY model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l133 lab=yh}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l134 lab=VSS}
T {trip = xl or yh} 1900 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 450 0 0 {name=MOP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l135 lab=nor_mid}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l136 lab=xl}
C {devices/lab_pin.sym} 1920 420 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MOP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l139 lab=inside}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l140 lab=yh}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l141 lab=nor_mid}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 750 0 0 {name=MON1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 720 0 1 {name=l143 lab=inside}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l144 lab=xl}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MON2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l147 lab=inside}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l148 lab=yh}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=MIP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l151 lab=trip}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l152 lab=inside}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MIN W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l155 lab=trip}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l156 lab=inside}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l158 lab=VSS}
T {Wire loads} 0 900 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 1000 0 0 {name=Cw_vgp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 970 0 1 {name=l159 lab=vgp}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l160 lab=VSS}
T {equal on vgp and vgn} 20 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1000 0 0 {name=Cw_vgn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 970 0 1 {name=l161 lab=vgn}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l162 lab=VSS}
C {devices/capa.sym} 400 1000 0 0 {name=Cw_vref m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 970 0 1 {name=l163 lab=vref}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l164 lab=VSS}
C {devices/capa.sym} 600 1000 0 0 {name=Cw_trip m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 970 0 1 {name=l165 lab=trip}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l166 lab=VSS}
T {route to clk_drv} 620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MXO W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 780 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l202 lab=lo_out}
C {devices/lab_pin.sym} 20 720 0 1 {name=l203 lab=xm}
C {devices/lab_pin.sym} 20 750 0 1 {name=l204 lab=VSS}
T {in series with MXL, xl rises on either low trip} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 450 0 0 {name=MYO W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l205 lab=yh}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l206 lab=hi_out}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l207 lab=ym}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l208 lab=VDD}
T {beside MYH, yh rises on either high trip} 1140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 300 0 0 {name=MYR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l209 lab=ym}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l210 lab=rst}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l211 lab=ys}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=MXR W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 780 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 180 750 0 0 {name=l214 lab=rst}
C {devices/lab_pin.sym} 220 720 0 1 {name=l215 lab=xm}
C {devices/lab_pin.sym} 220 750 0 1 {name=l216 lab=VSS}
T {The output check is ignored while rst is high, because the outputs rise from VSS with vcm for about 6 us in the reset.} 0 830 0 0 0.2 0.2 {}
T {Keep MYR small, because a larger gate on ys shortened the yh filter to 0.6 us at ff_hot.} 1140 310 0 0 0.2 0.2 {}
T {Output threshold ladder} 0 1140 0 0 0.25 0.25 {}
T {out_hi and out_lo sit at 0.765 and 0.235 of VDD, vcm +- 0.265 VDD, a ratio at every corner.} 0 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1300 0 0 {name=MBO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l217 lab=ladder_top}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l218 lab=enb}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l230 lab=en}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l231 lab=ladder_bottom}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1250 0 0 {name=RHO1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1220 0 1 {name=l233 lab=out_hi}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l234 lab=hi1}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1250 0 0 {name=RLO1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l236 lab=vcm}
C {devices/lab_pin.sym} 600 1280 0 1 {name=l237 lab=lo1}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1330 0 0 {name=RHO2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1300 0 1 {name=l239 lab=hi1}
C {devices/lab_pin.sym} 400 1360 0 1 {name=l240 lab=hi2}
C {devices/lab_pin.sym} 380 1330 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1330 0 0 {name=RLO2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1300 0 1 {name=l242 lab=lo1}
C {devices/lab_pin.sym} 600 1360 0 1 {name=l243 lab=lo2}
C {devices/lab_pin.sym} 580 1330 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1410 0 0 {name=RHO3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1380 0 1 {name=l245 lab=hi2}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l246 lab=hi3}
C {devices/lab_pin.sym} 380 1410 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1410 0 0 {name=RLO3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1380 0 1 {name=l248 lab=lo2}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l249 lab=lo3}
C {devices/lab_pin.sym} 580 1410 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1490 0 0 {name=RHO4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1460 0 1 {name=l251 lab=hi3}
C {devices/lab_pin.sym} 400 1520 0 1 {name=l252 lab=hi4}
C {devices/lab_pin.sym} 380 1490 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1490 0 0 {name=RLO4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1460 0 1 {name=l254 lab=lo3}
C {devices/lab_pin.sym} 600 1520 0 1 {name=l255 lab=lo4}
C {devices/lab_pin.sym} 580 1490 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1570 0 0 {name=RHO5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1540 0 1 {name=l257 lab=hi4}
C {devices/lab_pin.sym} 400 1600 0 1 {name=l258 lab=hi5}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1570 0 0 {name=RLO5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1540 0 1 {name=l260 lab=lo4}
C {devices/lab_pin.sym} 600 1600 0 1 {name=l261 lab=lo5}
C {devices/lab_pin.sym} 580 1570 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1650 0 0 {name=RHO6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1620 0 1 {name=l263 lab=hi5}
C {devices/lab_pin.sym} 400 1680 0 1 {name=l264 lab=hi6}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1650 0 0 {name=RLO6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l266 lab=lo5}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l267 lab=lo6}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1730 0 0 {name=RHO7 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1700 0 1 {name=l269 lab=hi6}
C {devices/lab_pin.sym} 400 1760 0 1 {name=l270 lab=hi7}
C {devices/lab_pin.sym} 380 1730 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1730 0 0 {name=RLO7 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1700 0 1 {name=l272 lab=lo6}
C {devices/lab_pin.sym} 600 1760 0 1 {name=l273 lab=lo7}
C {devices/lab_pin.sym} 580 1730 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1810 0 0 {name=RHO8 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1780 0 1 {name=l275 lab=hi7}
C {devices/lab_pin.sym} 400 1840 0 1 {name=l276 lab=hi8}
C {devices/lab_pin.sym} 380 1810 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1810 0 0 {name=RLO8 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1780 0 1 {name=l278 lab=lo7}
C {devices/lab_pin.sym} 600 1840 0 1 {name=l279 lab=lo8}
C {devices/lab_pin.sym} 580 1810 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1890 0 0 {name=RHO9 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1860 0 1 {name=l281 lab=hi8}
C {devices/lab_pin.sym} 400 1920 0 1 {name=l282 lab=vcm}
C {devices/lab_pin.sym} 380 1890 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1890 0 0 {name=RLO9 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1860 0 1 {name=l284 lab=lo8}
C {devices/lab_pin.sym} 600 1920 0 1 {name=l285 lab=out_lo}
C {devices/lab_pin.sym} 580 1890 0 0 {name=l286 lab=VSS}
T {3.6 Mohm per side in 9 segments of 400 um} 360 1980 0 0 0.2 0.2 {}
T {Output upper comparator} 900 1140 0 0 0.25 0.25 {}
T {Regular NMOS inputs, since out_hi sits 1.2 to 1.45 V above VSS.} 900 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=MUL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l287 lab=hi_diode}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l288 lab=hi_diode}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l289 lab=VDD}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l290 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1300 0 0 {name=MUL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1330 0 1 {name=l291 lab=hi_out}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l292 lab=hi_diode}
C {devices/lab_pin.sym} 1320 1270 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l294 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1450 0 0 {name=MUR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1480 0 1 {name=l295 lab=hi_tail}
C {devices/lab_pin.sym} 880 1450 0 0 {name=l296 lab=out_hi}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l297 lab=hi_diode}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1450 0 0 {name=MUP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1480 0 1 {name=l299 lab=hi_tail}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l300 lab=outp}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l301 lab=hi_out}
C {devices/lab_pin.sym} 1320 1450 0 1 {name=l302 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1450 0 0 {name=MUN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1480 0 1 {name=l303 lab=hi_tail}
C {devices/lab_pin.sym} 1480 1450 0 0 {name=l304 lab=outn}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l305 lab=hi_out}
C {devices/lab_pin.sym} 1520 1450 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1600 0 0 {name=MUT W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1630 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 1080 1600 0 0 {name=l308 lab=nb}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l309 lab=hi_tail}
C {devices/lab_pin.sym} 1120 1600 0 1 {name=l310 lab=VSS}
T {tail 45 nA} 1140 1610 0 0 0.2 0.2 {}
T {One reference device, so a differential swing trips near out_hi rather than beyond it.} 1300 1670 0 0 0.2 0.2 {}
T {Output lower comparator} 1900 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1300 0 0 {name=MDT W=1 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l311 lab=lo_tail}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l312 lab=ibp}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l314 lab=VDD}
T {tail 45 nA} 2140 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1450 0 0 {name=MDP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1480 0 1 {name=l315 lab=lo_diode}
C {devices/lab_pin.sym} 1880 1450 0 0 {name=l316 lab=outp}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l317 lab=lo_tail}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l318 lab=lo_tail}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1450 0 0 {name=MDN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1480 0 1 {name=l319 lab=lo_diode}
C {devices/lab_pin.sym} 2080 1450 0 0 {name=l320 lab=outn}
C {devices/lab_pin.sym} 2120 1420 0 1 {name=l321 lab=lo_tail}
C {devices/lab_pin.sym} 2120 1450 0 1 {name=l322 lab=lo_tail}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1450 0 0 {name=MDR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1480 0 1 {name=l323 lab=lo_out}
C {devices/lab_pin.sym} 2280 1450 0 0 {name=l324 lab=out_lo}
C {devices/lab_pin.sym} 2320 1420 0 1 {name=l325 lab=lo_tail}
C {devices/lab_pin.sym} 2320 1450 0 1 {name=l326 lab=lo_tail}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MDL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l328 lab=lo_diode}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l329 lab=lo_diode}
C {devices/lab_pin.sym} 1920 1600 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1600 0 0 {name=MDL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1630 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l332 lab=lo_diode}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=l333 lab=lo_out}
C {devices/lab_pin.sym} 2320 1600 0 1 {name=l334 lab=VSS}
T {Each output sees one NMOS and one PMOS gate of the same size.} 1900 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1000 0 0 {name=Cw_outp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 970 0 1 {name=l335 lab=outp}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l336 lab=VSS}
T {equal on outp and outn} 820 1010 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1000 0 0 {name=Cw_outn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l337 lab=outn}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l338 lab=VSS}
C {devices/capa.sym} 1200 1000 0 0 {name=Cw_vcm m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l339 lab=vcm}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l340 lab=VSS}

C {sky130_fd_pr/res_high_po_0p35.sym} -900 1250 0 0 {name=RTO1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1220 0 1 {name=l901 lab=ladder_top}
C {devices/lab_pin.sym} -900 1280 0 1 {name=l902 lab=top1}
C {devices/lab_pin.sym} -920 1250 0 0 {name=l903 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1330 0 0 {name=RTO2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1300 0 1 {name=l904 lab=top1}
C {devices/lab_pin.sym} -900 1360 0 1 {name=l905 lab=top2}
C {devices/lab_pin.sym} -920 1330 0 0 {name=l906 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1410 0 0 {name=RTO3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1380 0 1 {name=l907 lab=top2}
C {devices/lab_pin.sym} -900 1440 0 1 {name=l908 lab=top3}
C {devices/lab_pin.sym} -920 1410 0 0 {name=l909 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1490 0 0 {name=RTO4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1460 0 1 {name=l910 lab=top3}
C {devices/lab_pin.sym} -900 1520 0 1 {name=l911 lab=top4}
C {devices/lab_pin.sym} -920 1490 0 0 {name=l912 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1570 0 0 {name=RTO5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1540 0 1 {name=l913 lab=top4}
C {devices/lab_pin.sym} -900 1600 0 1 {name=l914 lab=top5}
C {devices/lab_pin.sym} -920 1570 0 0 {name=l915 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1650 0 0 {name=RTO6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1620 0 1 {name=l916 lab=top5}
C {devices/lab_pin.sym} -900 1680 0 1 {name=l917 lab=top6}
C {devices/lab_pin.sym} -920 1650 0 0 {name=l918 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1730 0 0 {name=RTO7 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1700 0 1 {name=l919 lab=top6}
C {devices/lab_pin.sym} -900 1760 0 1 {name=l920 lab=top7}
C {devices/lab_pin.sym} -920 1730 0 0 {name=l921 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -900 1810 0 0 {name=RTO8 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -900 1780 0 1 {name=l922 lab=top7}
C {devices/lab_pin.sym} -900 1840 0 1 {name=l923 lab=out_hi}
C {devices/lab_pin.sym} -920 1810 0 0 {name=l924 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1250 0 0 {name=RBO1 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1220 0 1 {name=l925 lab=out_lo}
C {devices/lab_pin.sym} -700 1280 0 1 {name=l926 lab=bottom1}
C {devices/lab_pin.sym} -720 1250 0 0 {name=l927 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1330 0 0 {name=RBO2 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1300 0 1 {name=l928 lab=bottom1}
C {devices/lab_pin.sym} -700 1360 0 1 {name=l929 lab=bottom2}
C {devices/lab_pin.sym} -720 1330 0 0 {name=l930 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1410 0 0 {name=RBO3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1380 0 1 {name=l931 lab=bottom2}
C {devices/lab_pin.sym} -700 1440 0 1 {name=l932 lab=bottom3}
C {devices/lab_pin.sym} -720 1410 0 0 {name=l933 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1490 0 0 {name=RBO4 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1460 0 1 {name=l934 lab=bottom3}
C {devices/lab_pin.sym} -700 1520 0 1 {name=l935 lab=bottom4}
C {devices/lab_pin.sym} -720 1490 0 0 {name=l936 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1570 0 0 {name=RBO5 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1540 0 1 {name=l937 lab=bottom4}
C {devices/lab_pin.sym} -700 1600 0 1 {name=l938 lab=bottom5}
C {devices/lab_pin.sym} -720 1570 0 0 {name=l939 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1650 0 0 {name=RBO6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1620 0 1 {name=l940 lab=bottom5}
C {devices/lab_pin.sym} -700 1680 0 1 {name=l941 lab=bottom6}
C {devices/lab_pin.sym} -720 1650 0 0 {name=l942 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1730 0 0 {name=RBO7 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1700 0 1 {name=l943 lab=bottom6}
C {devices/lab_pin.sym} -700 1760 0 1 {name=l944 lab=bottom7}
C {devices/lab_pin.sym} -720 1730 0 0 {name=l945 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -700 1810 0 0 {name=RBO8 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 1780 0 1 {name=l946 lab=bottom7}
C {devices/lab_pin.sym} -700 1840 0 1 {name=l947 lab=ladder_bottom}
C {devices/lab_pin.sym} -720 1810 0 0 {name=l948 lab=VSS}
T {8 segments of 400 um each side, 13.6 Mohm in all} -940 1980 0 0 0.2 0.2 {}
T {Output divider} -940 1140 0 0 0.25 0.25 {}
T {header and footer, off in power-down} 40 1310 0 0 0.2 0.2 {}