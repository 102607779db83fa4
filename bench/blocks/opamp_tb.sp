* opamp_tb.sp : crux_opamp at a closed-loop gain of 20 into 20 pF
* ==========================================================================

.include ../../spice/crux_opamp.spice

.param chopping=0 phase2=0
.param vincm={vdd/2} vstep=1m
.param p1hi={chopping ? vdd : vdd*(1-phase2)} p1lo={chopping ? 0 : vdd*(1-phase2)}
.param p2hi={chopping ? vdd : vdd*phase2}     p2lo={chopping ? 0 : vdd*phase2}

* --------------------------------------------------------------------------
* Supplies, bias and control levels
* --------------------------------------------------------------------------
vdd   vdd   0 {vdd}
iibo  ibo   0 1u
vcms  vcms  0 {vdd/2}
rcm   vcms  vcm 10k

* Vref from a pair-finger replica with 0.2 V left for the tail
vsr   vsr   0 {vdd-0.2}
xrep  vref vref vsr vsr sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
iref  vref  0 1u

* enables and resets, RRL integrator held in reset
ven   ens   0 {vdd}
venb  enbs  0 0
vrst  rsts  0 0
vrstb rstbs 0 {vdd}
vrr   rrs   0 {vdd}
vrrb  rrbs  0 0
ren   ens   en    1k
renb  enbs  enb   1k
rrst  rsts  rst   1k
rrstb rstbs rstb  1k
rrr   rrs   rrst  1k
rrrb  rrbs  rrstb 1k

* --------------------------------------------------------------------------
* Chopping phases
* --------------------------------------------------------------------------
* With chopping=1 the phases run at 100 kHz from phase 1 at t = 0, because
* the DC servo below is only negative feedback in phase 1.
vp1   p1s  0 pulse({p1hi} {p1lo} 4.95u 2n 2n 5.05u 10u)
vp1b  p1bs 0 pulse({vdd-p1hi} {vdd-p1lo} 4.95u 2n 2n 5.05u 10u)
vp2   p2s  0 pulse({p2lo} {p2hi} 5u 2n 2n 4.9u 10u)
vp2b  p2bs 0 pulse({vdd-p2lo} {vdd-p2hi} 5u 2n 2n 4.9u 10u)
rp1   p1s  p1  100
rp1b  p1bs p1b 100
rp2   p2s  p2  100
rp2b  p2bs p2b 100

* --------------------------------------------------------------------------
* Input, bench choppers and bridge
* --------------------------------------------------------------------------
vinp  inps 0 dc {vincm} ac 0.5 pulse({vincm} {vincm+vstep/2} 2u 10n 10n 1 2)
vinn  inns 0 dc {vincm} ac 0.5 180 pulse({vincm} {vincm-vstep/2} 2u 10n 10n 1 2)
rinp  inps inp 10
rinn  inns inn 10
xchin inp inn cp cn p1 p1b p2 p2b 0 vdd vcm vdd 0 chop_lv

cinp  cp vgp 4.12p
cinn  cn vgn 4.12p
cfbp  fp vgp 206f
cfbn  fn vgn 206f

* loop-break sources, AC only in the loop-gain run
vbrp  fbp outp dc 0 ac 0
vbrn  fbn outn dc 0 ac 0
xchfb fbn fbp fp fn p1 p1b p2 p2b 0 vdd vcm vdd 0 chop_lv

* DC servo for the operating point, 5 s time constant
egp   gpx 0 vol='v(vref) - (1-2*phase2)*0.5*(v(outp)-v(outn))'
egn   gnx 0 vol='v(vref) + (1-2*phase2)*0.5*(v(outp)-v(outn))'
rgp   gpx vgp 1e12
rgn   gnx vgn 1e12

* --------------------------------------------------------------------------
* Opamp and loads
* --------------------------------------------------------------------------
xamp  vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb en enb ibo vcm vdd 0 crux_opamp
clp   outp 0 20p
cln   outn 0 20p

* --------------------------------------------------------------------------
* Common-mode loops
* --------------------------------------------------------------------------
* A second opamp, built from the same leaves with a zero-volt break in each
* CM control net, gives the two CM loop gains. Its instance lines must follow
* spice/crux_opamp.spice. Its supply is turned off before the transients.
.subckt crux_opamp_cmopen vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb en enb ibo vcm VDD VSS
xpair  vgp vgn s1 dp1 dn1 ota_pair
xs1    s1 dp1 dn1 d1p d1n cm1l ibo nb ibr en enb VDD VSS ota_stage1
xchout d1p d1n m1p m1n p1 p1b p2 p2b VSS VDD vcm VDD VSS chop_lv
xs2    m1p m1n lp ln cm1d cmol vcm ibo nb en enb VDD VSS ota_stage2
xout   m1p m1n lp ln outp outn rst rstb nb en enb VDD VSS ota_out
xcmfb  outp outn vcm cmod nb en VDD VSS ota_cmfb
xrrl   outp outn d1n d1p p1 p1b p2 p2b rrst rrstb ibr VDD VSS rrl
vbk1   cm1l cm1d dc 0 ac 0
vbk2   cmol cmod dc 0 ac 0
.ends crux_opamp_cmopen

vddc  vddc  0 {vdd}
iiboc iboc  0 1u
xcm   cgp cgn coutp coutn p1 p1b p2 p2b rst rstb rrst rrstb en enb iboc vcm vddc 0 crux_opamp_cmopen
clpc  coutp 0 20p
clnc  coutn 0 20p
ccgp  cgp 0 4.4p
ccgn  cgn 0 4.4p
ecgp  cgpx 0 vol='v(vref) - 0.5*(v(coutp)-v(coutn))'
ecgn  cgnx 0 vol='v(vref) + 0.5*(v(coutp)-v(coutn))'
rcgp  cgpx cgp 1e9
rcgn  cgnx cgn 1e9

.save v(outp) v(outn) v(vgp) v(vgn) v(fbp) v(fbn) v(inp) v(inn)
.save v(xcm.cm1d) v(xcm.cm1l) v(xcm.cmod) v(xcm.cmol)

.control

* --------------------------------------------------------------------------
* Loop gains
* --------------------------------------------------------------------------

* differential loop, broken at the outputs
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vbrp[acmag] = 0.5
alter @vbrn[acmag] = 0.5
alter @vbrn[acphase] = 180
ac dec 20 1m 100meg
let tloop = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
let ugf_khz = ugf/1e3
let pm_deg = 180 + phu - 360*ceil(phu/360)
print ugf_khz pm_deg

* first-stage CM loop, broken at cm1
alter @vbrp[acmag] = 0
alter @vbrn[acmag] = 0
alter @v.xcm.vbk1[acmag] = 1
ac dec 20 10 100meg
let tcm1 = -v(xcm.cm1d)/v(xcm.cm1l)
let tcm1db = db(tcm1)
let tcm1ph = 180/pi*cph(tcm1)
meas ac ucm1 when tcm1db=0 fall=1
meas ac phcm1 find tcm1ph at=ucm1
meas ac gcm1 find tcm1db at=10
let cm1_ugf_khz = ucm1/1e3
let pm_cm1_deg = 180 + phcm1 - 360*ceil(phcm1/360)
let cm1_dc_db = gcm1
print cm1_ugf_khz pm_cm1_deg cm1_dc_db

* output CM loop, broken at cmo
alter @v.xcm.vbk1[acmag] = 0
alter @v.xcm.vbk2[acmag] = 1
ac dec 20 10 100meg
let tcmo = -v(xcm.cmod)/v(xcm.cmol)
let tcmodb = db(tcmo)
let tcmoph = 180/pi*cph(tcmo)
meas ac ucmo when tcmodb=0 fall=1
meas ac phcmo find tcmoph at=ucmo
meas ac gcmo find tcmodb at=10
let cmo_ugf_khz = ucmo/1e3
let pm_cmo_deg = 180 + phcmo - 360*ceil(phcmo/360)
let cmo_dc_db = gcmo
print cmo_ugf_khz pm_cmo_deg cmo_dc_db
alter @v.xcm.vbk2[acmag] = 0

* --------------------------------------------------------------------------
* Closed loop, phase 1 held
* --------------------------------------------------------------------------

alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac dec 20 1m 100meg
let acl = (v(outp)-v(outn))/(v(inp)-v(inn))
let acldb = db(acl)
let aol = (v(outp)-v(outn))/(v(vgp)-v(vgn))
let aoldb = db(aol)
let aolre = real(aol)
meas ac gcl find acldb at=1k
meas ac fcl when acldb=gcl-3 fall=1
meas ac a0 find aoldb at=1m
meas ac rp1 find aolre at=1m
let gain_cl = 10^(gcl/20)
let bw_khz = fcl/1e3
let a0_db = a0
let sign_p1 = rp1/abs(rp1)
print gain_cl bw_khz a0_db sign_p1

* 1 mV step
alter vddc = 0
alter iiboc = 0
tran 20n 60u
let vod = v(outp)-v(outn)
meas tran vfin avg vod from=50u to=60u
meas tran vmax max vod from=2u to=50u
let err = abs(vod - vfin)
let tol = 0.01*vfin
meas tran tset when err=tol cross=last
let step_gain = vfin/1m
let overshoot_pct = 100*(vmax-vfin)/vfin
let settle_1pct_us = (tset-2u)*1e6
print step_gain overshoot_pct settle_1pct_us

* --------------------------------------------------------------------------
* Closed loop, phase 2 held
* --------------------------------------------------------------------------

* the opamp inverts, the closed loop does not
alterparam phase2=1
reset
alter vddc = 0
alter iiboc = 0
ac dec 20 1m 100meg
let acl2 = (v(outp)-v(outn))/(v(inp)-v(inn))
let acl2db = db(acl2)
let acl2re = real(acl2)
let aol2re = real((v(outp)-v(outn))/(v(vgp)-v(vgn)))
meas ac gcl2 find acl2db at=1k
meas ac rc2 find acl2re at=1k
meas ac rp2 find aol2re at=1m
let gain_cl_p2 = 10^(gcl2/20)*rc2/abs(rc2)
let sign_p2 = rp2/abs(rp2)
print gain_cl_p2 sign_p2

* --------------------------------------------------------------------------
* Chopping at 100 kHz
* --------------------------------------------------------------------------

alterparam phase2=0
alterparam chopping=1
reset
alter vddc = 0
alter iiboc = 0
tran 20n 60u
let vodc = v(outp)-v(outn)
meas tran vchop avg vodc from=40u to=60u
meas tran vcmax max vodc from=40u to=60u
meas tran vcmin min vodc from=40u to=60u
let chop_gain = vchop/1m
let chop_pp_mv = (vcmax-vcmin)*1e3
print chop_gain chop_pp_mv
.endc
.end
