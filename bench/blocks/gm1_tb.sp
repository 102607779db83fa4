* gm1_tb.sp : first-stage Gm1 and gain with its real loads and CMFB
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdd   vdd  0 {vdd}
iibo  ibo  0 1u
vcms  vcms 0 {vdd/2}
rcm   vcms vcm 10k
ven   en   0 {vdd}
venb  enb  0 0

* Vref from a pair-finger replica with 0.2 V left for the tail
vsr   vsr  0 {vdd-0.2}
xrep  vref vref vsr vsr sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
iref  vref 0 1u

* --------------------------------------------------------------------------
* Differential input around Vref
* --------------------------------------------------------------------------
vinp  vgps vref dc 0 ac 0.5
vinn  vgns vref dc 0 ac 0.5 180
rinp  vgps vgp 10
rinn  vgns vgn 10

* --------------------------------------------------------------------------
* Pair, stage 1 and the stage 2 that closes its CM loop
* --------------------------------------------------------------------------
xpair vgp vgn s1 dp1 dn1 ota_pair
xs1   s1 dp1 dn1 d1p d1n cm1 ibo nb ibr en enb vdd 0 ota_stage1
xs2   d1p d1n lp ln cm1 ibo vcm ibo nb en enb vdd 0 ota_stage2

* AC shorts on the outputs, read through 0 V sources
vsp   d1p xsp 0
vsn   d1n xsn 0
cshp  xsp 0 1
cshn  xsn 0 1

.control
ac dec 10 10 100k
let gdiff = abs(i(vsp)-i(vsn))
meas ac gm find gdiff at=1k
let gm1_us = gm*1e6
print gm1_us

* stage-1 voltage gain with open outputs
alter cshp 1f
alter cshn 1f
ac dec 10 10 100k
let a1 = abs(v(d1p)-v(d1n))
meas ac a1lf find a1 at=10
let a1_db = db(a1lf)
let r1_meg = a1lf/ac1.gm*1e-6
print a1_db r1_meg
.endc
.end
