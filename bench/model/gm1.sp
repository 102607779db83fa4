* gm1.sp : first-stage Gm1 at Vref with its real loads and CMFB
* ==========================================================================

* Kit header, cells and the schematic front leaves are prepended by
* scripts/model_bench.tcl.

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------

vdd   vdd   0 {vdd}
ven   en    0 {vdd}
venb  enb   0 0
vbref vbref 0 {vdd}
iref  bref  0 1u
xmbr  bref  bref vbref vbref sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmbo  ibias bref vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xbias ibias en enb vref vcm ibo ibp vdd 0 bias

* --------------------------------------------------------------------------
* Pair, stage 1 and the stage 2 that closes its CM loop
* --------------------------------------------------------------------------

vinp  vgps vref dc 0 ac 0.5
vinn  vgns vref dc 0 ac 0.5 180
rinp  vgps vgp 10
rinn  vgns vgn 10

xpair vgp vgn s1 dp1 dn1 ota_pair
xs1   s1 dp1 dn1 d1p d1n cm1 ibo nb ibr en enb vdd 0 ota_stage1
xs2   d1p d1n lp ln cm1 ibo vcm ibo nb en enb vdd 0 ota_stage2

* RRL output stage on the stage-1 outputs, integrator held in reset
vp1   p1    0 {vdd}
vp1b  p1b   0 0
vp2   p2    0 0
vp2b  p2b   0 {vdd}
vrr   rrst  0 {vdd}
vrrb  rrstb 0 0
vrs   rs    0 {vdd}
vrsb  rsb   0 0
xrrl  vcm vcm d1n d1p p1 p1b p2 p2b rrst rrstb rs rsb ibr vdd 0 rrl

* AC shorts on the outputs, read through 0 V sources
vsp   d1p xsp 0
vsn   d1n xsn 0
cshp  xsp 0 1
cshn  xsn 0 1

.control
ac lin 1 1k 1k
let gm1 = abs(i(vsp) - i(vsn))
print gm1 > gm1.txt
.endc
.end
