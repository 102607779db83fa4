* gm1_tb.sp : first-stage Gm1 and gain with its real loads and CMFB
* ==========================================================================

.include ../../build/xschem/ota_pair.spice

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdd   vdd  0 {vdd}
ven   en   0 {vdd}
venb  enb  0 0

* bias block fed from a bench mirror, reference on its own supply
vbref vbref 0 {vdd}
iref  bref  0 1u
xmbr  bref  bref vbref vbref sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xmbo  ibias bref vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xbias ibias en enb vref vcm ibo ibp vdd 0 bias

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

* RRL output stage on the stage-1 outputs, integrator held in reset
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp2   p2   0 0
vp2b  p2b  0 {vdd}
vrr   rrst 0 {vdd}
vrrb  rrstb 0 0
vrs   rs   0 {vdd}
vrsb  rsb  0 0
xrrl  vcm vcm d1n d1p p1 p1b p2 p2b rrst rrstb rs rsb ibr vdd 0 rrl

* AC shorts on the outputs, read through 0 V sources
vsp   d1p xsp 0
vsn   d1n xsn 0
cshp  xsp 0 1
cshn  xsn 0 1

.control
* Gm1 over the input common mode, Vref - 0.15 V to Vref + 0.15 V
let gm_all = vector(5)
let offsets = vector(5) * 0.075 - 0.15
let index = 0
while index < 5
  let dv = offsets[index]
  alter vinp dc = $&dv
  alter vinn dc = $&dv
  ac dec 10 10 100k
  let gdiff = abs(i(vsp)-i(vsn))
  meas ac gm_point find gdiff at=1k
  let gm_all[index] = gm_point * 1e6
  let index = index + 1
end
let gm1_us = vecmin(gm_all)
let gm1_low_us = gm_all[0]
let gm1_mid_us = gm_all[2]
let gm1_high_us = gm_all[4]
print gm1_us gm1_low_us gm1_mid_us gm1_high_us

* stage-1 voltage gain with open outputs, at Vref
alter vinp dc = 0
alter vinn dc = 0
alter cshp 1f
alter cshn 1f
ac dec 10 10 100k
let a1 = abs(v(d1p)-v(d1n))
meas ac a1lf find a1 at=10
let a1_db = db(a1lf)
print a1_db
.endc
.end
