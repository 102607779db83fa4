* ==========================================================================
* case_pair.spice : a flag and a pin that are one SPICE node
* ==========================================================================

.subckt top READY VDD VSS
xgate ready READY en VDD VSS gate
.ends

.subckt gate in OUT en VDD VSS
XM1 out_n in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM2 OUT_N in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
R1 out_n OUT 1k
.ends
