* known answer for vg_coupling.tcl
.subckt crux_front INP INN h1 h2 hr hrb fp fn vgp vgn s dp dn VSS
Xcouple h1 g1 VSS sky130_fd_pr__cap_vpp_11p5x11p7_m1m4_noshield
X0 cp g1 INP INP sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218
+ ps=1.42 w=0.42 l=0.5
X1 cn g1 INP INP sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X2 dp vgp s s sky130_fd_pr__pfet_01v8 w=10 l=0.5
C1 h1 vgp 1.2f
C2 vgn h1 0.2f
C3 h2 vgp 0.3f
C4 vgp h2 0.0002p
C5 h2
+ vgn 0.5f
C6 g1 VGN 0.1f
C7 fp vgp 9.0f
C8 fn vgn 9.0f
C9 vgp vgn 0.15p
.ends
