* good, converted from gl2spice_good.v by gl2spice.tcl

.subckt good y a b vddl vss
Xu_nand n_0_ vddl b vss a vss vddl cell_nand2
Xu_inv_1 vss vss vddl vddl n_0_ y cell_inv
Xu_tie vss vss vddl vddl high nc_u_tie_LO cell_tie
.ends good

.subckt cell_inv VGND VNB VPB VPWR
+ A Y
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt cell_nand2 Y VPB B VGND A VNB VPWR
Xpa Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xna Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnb mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt cell_tie VGND VNB VPB VPWR HI LO
R0 VGND LO 1
R1 HI VPWR 1
.ends
