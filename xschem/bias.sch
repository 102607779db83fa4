v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
bias.sch : reference mirror, vref replica and vcm
==================================================} -100 -400 0 0 0.3 0.3 {}
T {IBIAS 1 uA in, opened by M1 when en is low} 0 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -200 -260 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -200 -180 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=ibo}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=ibp}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {switch, L 0.5 holds VDD off} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=nref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=nref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {reference diode 1 uA, long L for matching} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=nref}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {mirror gate to VSS in power-down} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=ibo}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=nref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {sink 1 uA to crux_opamp} 440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=ibp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=nref}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=VSS}
T {sink 1 uA to pseudo_res} 440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M6 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l21 lab=vref}
C {devices/lab_pin.sym} 380 400 0 0 {name=l22 lab=nref}
C {devices/lab_pin.sym} 420 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l24 lab=VSS}
T {replica sink 1 uA} 440 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -200 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l27 lab=vdd_sw}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l28 lab=VDD}
T {header, hvt, few mV drop at 2 uA} 840 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l29 lab=vdd_sw}
C {devices/lab_pin.sym} 800 30 0 1 {name=l30 lab=srep}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 lab=VSS}
T {240 k at 1 uA, 0.24 V of tail headroom holds Gm1 over vref +- 0.15 V} 820 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M8 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l32 lab=srep}
C {devices/lab_pin.sym} 780 200 0 0 {name=l33 lab=vref}
C {devices/lab_pin.sym} 820 230 0 1 {name=l34 lab=vref}
C {devices/lab_pin.sym} 820 200 0 1 {name=l35 lab=srep}
T {pair replica, 0.5 uA per 10 um finger as in ota_pair} 840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l36 lab=vref}
C {devices/lab_pin.sym} 780 400 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 820 430 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l39 lab=VSS}
T {vref to VSS in power-down} 840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l40 lab=vref}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l41 lab=VSS}
T {1 pF, holds vref against reset kicks} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -200 0 0 {name=R2 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l42 lab=vdd_sw}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l43 lab=vcm_top}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -60 0 0 {name=R3 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -90 0 1 {name=l45 lab=vcm_top}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 80 0 0 {name=R4 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l48 lab=vcm}
C {devices/lab_pin.sym} 1300 110 0 1 {name=l49 lab=vcm_bottom}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 220 0 0 {name=R5 L=450 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 190 0 1 {name=l51 lab=vcm_bottom}
C {devices/lab_pin.sym} 1300 250 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l53 lab=VSS}
T {divider 1.8 Meg, 1 uA at tt, ratio exact at every corner} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l55 lab=enb}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l57 lab=VSS}
T {vcm to VSS in power-down} 1340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=12.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l58 lab=vcm}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l59 lab=VSS}
T {0.5 pF on vcm for reset charge} 1520 310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 0 0 0 {name=Cw_vref m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l60 lab=vref}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l61 lab=VSS}
T {wire estimate, vref to pseudo_res} 1020 10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 0 0 0 {name=Cw_vcm m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l62 lab=vcm}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l63 lab=VSS}
T {wire estimate, vcm to opamp and CH_fb} 1520 10 0 0 0.2 0.2 {}
