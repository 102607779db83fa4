* ==========================================================================
* case_clean.spice : nets that differ in more than case
* ==========================================================================

.subckt gate IN OUT en VDD VSS
XM1 out_n IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
XM2 out_n IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
Cw_out OUT VSS 5f
R1 out_n OUT 1k
.ends

* The same lower-case name in two subcircuits is two nets.
.subckt top READY rdy VDD VSS
xgate rdy READY ready_en VDD VSS gate
aread [rdy] [d_rdy] sense
.ends
