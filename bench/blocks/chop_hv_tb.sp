* chop_hv_tb.sp : floating input chopper, gate drive, reset mode and CM ramp
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/chop_hv.spice
.include build/xschem/cap_bridge.spice
.param vdd=1.8
.temp 27

.param vcm=2.5 vdiff=30m rsrc=10 rdrv=100 itest=10u
.csparam vsupply={vdd}
.csparam vcommon={vcm}

* ------------------------------------------------------------------
* shunt: common mode {vcm}, down to 0 V and up to 5 V in power-down
* ------------------------------------------------------------------
vcmx cm 0 pwl(0 {vcm} 52u {vcm} 57u 0 60u 0 70u 5)
vinp inpo cm {vdiff/2}
vinn inno cm {-vdiff/2}
rinp inpo inp {rsrc}
rinn inno inn {rsrc}

* ------------------------------------------------------------------
* gate drive: wake, reset, chopping, power-down, wake again
* ------------------------------------------------------------------

* As clk_drv drives them: every line parked high in power-down, then at the
* wake all low, a priming pulse on h1 and a late rise of hrb before the
* reset, and phase 2 first once chopping starts.
vh1  h1s  0 pwl(0u 0 10.05u 0 10.051u {vdd} 14.95u {vdd} 14.951u 0 20.05u 0 20.051u {vdd} 24.95u {vdd} 24.951u 0
+ 30.05u 0 30.051u {vdd} 34.95u {vdd} 34.951u 0 40.05u 0 40.051u {vdd} 44.95u {vdd} 44.951u 0
+ 50u 0 50.001u {vdd} 75u {vdd} 75.001u 0 75.1u 0 75.101u {vdd} 75.25u {vdd} 75.251u 0
+ 90.05u 0 90.051u {vdd} 94.95u {vdd} 94.951u 0 100.05u 0 100.051u {vdd} 104.95u {vdd} 104.951u 0)
vh2  h2s  0 pwl(0u 0 15.05u 0 15.051u {vdd} 19.95u {vdd} 19.951u 0 25.05u 0 25.051u {vdd} 29.95u {vdd} 29.951u 0
+ 35.05u 0 35.051u {vdd} 39.95u {vdd} 39.951u 0 45.05u 0 45.051u {vdd} 49.95u {vdd} 49.951u 0
+ 50u 0 50.001u {vdd} 75u {vdd} 75.001u 0
+ 85.05u 0 85.051u {vdd} 89.95u {vdd} 89.951u 0 95.05u 0 95.051u {vdd} 99.95u {vdd} 99.951u 0)
vhr  hrs  0 pwl(0u 0 3u 0 3.001u {vdd} 10u {vdd} 10.001u 0 50u 0 50.001u {vdd} 75u {vdd} 75.001u 0
+ 77u 0 77.001u {vdd} 85u {vdd} 85.001u 0)
vhrb hrbs 0 pwl(0u 0 1u 0 1.001u {vdd} 2.95u {vdd} 2.951u 0 10.05u 0 10.051u {vdd} 75u {vdd} 75.001u 0
+ 75.25u 0 75.251u {vdd} 76.95u {vdd} 76.951u 0 85.05u 0 85.051u {vdd})
rh1  h1s  h1  {rdrv}
rh2  h2s  h2  {rdrv}
rhr  hrs  hr  {rdrv}
rhrb hrbs hrb {rdrv}

* ------------------------------------------------------------------
* chopper into the bridge, virtual grounds and Cfb plates held
* ------------------------------------------------------------------
xdut inp inn cp cn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb 0 chop_hv
xcb cp cn fp fn vgp vgn 0 cap_bridge
vvgp vgp 0 0.5
vvgn vgn 0 0.5
vfp  fp  0 {vdd/2}
vfn  fn  0 {vdd/2}

* ------------------------------------------------------------------
* static on-resistance, gates biased from the bench
* ------------------------------------------------------------------
vsv sv 0 {vcm}
vbon  gon  sv 1.3
vbrst grst sv 1.3
xsw sv sv sp1 sn1 0 0 0 0 gon sv gon sv sv sv 0 chop_hv
isp1 0 sp1 {itest}
isn1 0 sn1 {itest}
xsr sv sv sp2 sn2 0 0 0 0 sv sv sv sv grst sv 0 chop_hv
isp2 0 sp2 {itest}

.control
set num_threads=1
option reltol=1e-4
save inp inn cp cn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb sv sp1 sn1 sp2 vinp#branch vinn#branch
tran 1n 105u

* gate levels against the local input
let vp1 = v(gp1) - v(inp)
let vp2 = v(gp2) - v(inp)
let vn1 = v(gn1) - v(inn)
let vn2 = v(gn2) - v(inn)
let vr  = v(gr)  - v(inn)
let vrb = v(grb) - v(inn)

* chopping at vcm, last period
meas tran a1 find vp1 at=44.9u
meas tran a2 find vn1 at=44.9u
meas tran a3 find vp2 at=49.9u
meas tran a4 find vn2 at=49.9u
meas tran b1 find vp2 at=44.9u
meas tran b2 find vn2 at=44.9u
meas tran b3 find vp1 at=49.9u
meas tran b4 find vn1 at=49.9u
meas tran b5 find vr  at=44.9u
meas tran b6 find vr  at=49.9u
let vgs_on_p1 = min(a1, a2)
let vgs_on_p2 = min(a3, a4)
let vgs_off   = max(max(max(b1, b2), max(b3, b4)), max(b5, b6))
print vgs_on_p1 vgs_on_p2 vgs_off

* plates settled on the intended input
let ep1 = v(cp) - v(inp)
let ep2 = v(cn) - v(inn)
let ep3 = v(cp) - v(inn)
let ep4 = v(cn) - v(inp)
let ep5 = v(cn) - v(inn)
meas tran c1 find ep1 at=44.9u
meas tran c2 find ep2 at=44.9u
meas tran c3 find ep3 at=49.9u
meas tran c4 find ep4 at=49.9u
let plate_err_uv = 1e6 * max(max(abs(c1), abs(c2)), max(abs(c3), abs(c4)))
print plate_err_uv

* reset mode: both plates on INN
meas tran d1 find ep3 at=9.9u
meas tran d2 find ep5 at=9.9u
meas tran d3 find vr at=9.9u
let rst_cp_mv = 1000 * d1
let rst_cn_mv = 1000 * d2
let vgs_rst   = d3
print rst_cp_mv rst_cn_mv vgs_rst

* after the CM ramp in power-down
meas tran f1 find vp1 at=74.9u
meas tran f2 find vp2 at=74.9u
meas tran f3 find vn1 at=74.9u
meas tran f4 find vn2 at=74.9u
meas tran f5 find vr  at=74.9u
meas tran f6 find vrb at=74.9u
let pd_gp1 = f1
let pd_gp2 = f2
let pd_gn1 = f3
let pd_gn2 = f4
let pd_gr  = f5
let pd_grb = f6
print pd_gp1 pd_gp2 pd_gn1 pd_gn2 pd_gr pd_grb

* primed gates just before the reset, on their inputs
meas tran q1 find vp2 at=76.9u
meas tran q2 find vn2 at=76.9u
let primed_p2_mv = 1000 * q1
let primed_n2_mv = 1000 * q2
print primed_p2_mv primed_n2_mv

* wake after the ramp: reset gate, plates, first phases
meas tran w1 find vrb at=76.9u
meas tran w2 find vr  at=76.9u
meas tran w3 find vr  at=84.9u
meas tran w4 find ep3 at=84.9u
meas tran w5 find ep5 at=84.9u
meas tran w6 find vp2 at=89.9u
meas tran w7 find vn2 at=89.9u
meas tran w8 find vp1 at=94.9u
meas tran w9 find vn1 at=94.9u
meas tran w10 find vp2 at=99.9u
meas tran w11 find vn2 at=99.9u
let wake_grb    = w1
let wake_gr_pre = w2
let vgs_rst_wake = w3
let wake_rst_mv = 1000 * max(abs(w4), abs(w5))
let vgs_on_w1 = min(w6, w7)
let vgs_on_w2 = min(w8, w9)
let vgs_on_w3 = min(w10, w11)
print wake_grb wake_gr_pre vgs_rst_wake wake_rst_mv vgs_on_w1 vgs_on_w2 vgs_on_w3

* voltage across each pair of coupling MIM units, whole run and power-down
let vc1 = abs(v(gp1) - v(h1))
let vc2 = abs(v(gp2) - v(h2))
let vc3 = abs(v(gn1) - v(h1))
let vc4 = abs(v(gn2) - v(h2))
let vc5 = abs(v(gr)  - v(hr))
let vc6 = abs(v(grb) - v(hrb))
meas tran m1 max vc1
meas tran m2 max vc2
meas tran m3 max vc3
meas tran m4 max vc4
meas tran m5 max vc5
meas tran m6 max vc6
let vcc_max = max(max(max(m1, m2), max(m3, m4)), max(m5, m6))
print vcc_max
meas tran r1 max vc1 from=50u to=75u
meas tran r2 max vc2 from=50u to=75u
meas tran r3 max vc3 from=50u to=75u
meas tran r4 max vc4 from=50u to=75u
meas tran r5 max vc5 from=50u to=75u
meas tran r6 max vc6 from=50u to=75u
let vcc_pd_gp1 = r1
let vcc_pd_gp2 = r2
let vcc_pd_gn1 = r3
let vcc_pd_gn2 = r4
let vcc_pd_gr  = r5
let vcc_pd_grb = r6
print vcc_pd_gp1 vcc_pd_gp2 vcc_pd_gn1 vcc_pd_gn2 vcc_pd_gr vcc_pd_grb

* input leakage in power-down before the wake
meas tran l1 avg i(vinp) from=0.1u to=0.9u
meas tran l2 avg i(vinn) from=0.1u to=0.9u
let ipd_inp_na = -1e9 * l1
let ipd_inn_na = -1e9 * l2
print ipd_inp_na ipd_inn_na

* on-resistance at the measured gate overdrive
let vb = vgs_on_p1
let vr2 = vgs_rst
alter vbon dc = $&vb
alter vbrst dc = $&vr2
op
let ron_p_ohm   = (v(sp1) - v(sv)) / 10u
let ron_n_ohm   = (v(sn1) - v(sv)) / 10u
let ron_rst_ohm = (v(sp2) - v(sv)) / 10u
print ron_p_ohm ron_n_ohm ron_rst_ohm
.endc
.end
