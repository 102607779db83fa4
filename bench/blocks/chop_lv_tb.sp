* chop_lv_tb.sp : chop_lv on-resistance, injection, reset and leakage
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/chop_lv.spice
.param vdd=1.8
.temp 27

.param vmid={vdd/2} vout=0.1 vfirst=0.85 rclk=100
.csparam vsupply={vdd}

* ------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddpd vddpd 0 {vdd}
vss   vss   0 0

* ------------------------------------------------------------------
* phases: free-running p1/p2 and gated g1/g2 with a reset after 20 us
* ------------------------------------------------------------------
vp1  p1s  0 pulse(0 {vdd} 50n 1n 1n 4.9u 10u)
vp1b p1bs 0 pulse({vdd} 0 50n 1n 1n 4.9u 10u)
vp2  p2s  0 pulse(0 {vdd} 5.05u 1n 1n 4.9u 10u)
vp2b p2bs 0 pulse({vdd} 0 5.05u 1n 1n 4.9u 10u)
rp1  p1s  p1  {rclk}
rp1b p1bs p1b {rclk}
rp2  p2s  p2  {rclk}
rp2b p2bs p2b {rclk}

vg1  g1s  0 pwl(0 0 0.05u 0 0.051u {vdd} 4.95u {vdd} 4.951u 0 10.05u 0 10.051u {vdd} 14.95u {vdd} 14.951u 0)
vg1b g1bs 0 pwl(0 {vdd} 0.05u {vdd} 0.051u 0 4.95u 0 4.951u {vdd} 10.05u {vdd} 10.051u 0 14.95u 0 14.951u {vdd})
vg2  g2s  0 pwl(0 0 5.05u 0 5.051u {vdd} 9.95u {vdd} 9.951u 0 15.05u 0 15.051u {vdd} 19.95u {vdd} 19.951u 0)
vg2b g2bs 0 pwl(0 {vdd} 5.05u {vdd} 5.051u 0 9.95u 0 9.951u {vdd} 15.05u {vdd} 15.051u 0 19.95u 0 19.951u {vdd})
vrs  rss  0 pwl(0 0 20.05u 0 20.051u {vdd})
vrsb rsbs 0 pwl(0 {vdd} 20.05u {vdd} 20.051u 0)
rg1  g1s  g1  {rclk}
rg1b g1bs g1b {rclk}
rg2  g2s  g2  {rclk}
rg2b g2bs g2b {rclk}
rrs  rss  rs  {rclk}
rrsb rsbs rsb {rclk}

* ------------------------------------------------------------------
* CH_fb: opamp outputs to the Cfb plates, reset to vcm
* ------------------------------------------------------------------
vfbp fbp 0 {vmid+vout/2}
vfbn fbn 0 {vmid-vout/2}
vcm  vcm 0 {vmid}
vvg  vg  0 0.5
xfb fbp fbn fbya fbyb g1 g1b g2 g2b rs rsb vcm vdd vss chop_lv
xcfa vg fbya sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcfb vg fbyb sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------
* CH_out: first-stage outputs held equal, second-stage gates as load
* ------------------------------------------------------------------
vouta oa 0 {vfirst}
voutb ob 0 {vfirst}
xout oa ob oya oyb p1 p1b p2 p2b vss vdd vss vdd vss chop_lv
cya oya 0 30f
cyb oyb 0 30f

* ------------------------------------------------------------------
* static on-resistance: straight path and reset path, 1 uA each
* ------------------------------------------------------------------
vsig sig 0 {vmid}
xron sig sig rya ryb vdd vss vss vdd vss vdd sig vdd vss chop_lv
iron 0 rya 1u
xrst sig sig tya tyb vss vdd vss vdd vdd vss sig vdd vss chop_lv
irst 0 tya 1u

* ------------------------------------------------------------------
* power-down: every node at VSS, own supply
* ------------------------------------------------------------------
xpd vss vss pya pyb vss vss vss vss vss vss vss vddpd vss chop_lv

.control
set num_threads=1
option reltol=1e-4

* on-resistance against signal level
let vhi = vsupply - 0.2
let vm = vsupply / 2
dc vsig 0.2 $&vhi 0.01
let ron = (v(rya) - v(sig)) / 1e-6
let rrs = (v(tya) - v(sig)) / 1e-6
meas dc rlo  find ron at=0.4
meas dc rmid find ron at=$&vm
meas dc rhi  find ron at=1.3
meas dc rrst find rrs at=$&vm
let ronwin = ron * (v(sig) ge 0.4) * (v(sig) le 1.3)
meas dc rmax max ronwin
let ron_lo_kohm  = rlo / 1000
let ron_mid_kohm = rmid / 1000
let ron_hi_kohm  = rhi / 1000
let ron_max_kohm = rmax / 1000
let ron_rst_kohm = rrst / 1000
print ron_lo_kohm ron_mid_kohm ron_hi_kohm ron_max_kohm ron_rst_kohm

* chopping, then reset
tran 1n 30u
let d1 = v(fbya) - v(fbp)
let d2 = v(fbya) - v(fbn)
let d3 = v(fbyb) - v(fbn)
let d4 = v(fbyb) - v(fbp)
let dra = v(fbya) - v(vcm)
let drb = v(fbyb) - v(vcm)
let ad2 = abs(d2)
meas tran e1 find d1 at=14.9u
meas tran e2 find d2 at=19.9u
meas tran e3 find d3 at=14.9u
meas tran e4 find d4 at=19.9u
meas tran era find dra at=29.9u
meas tran erb find drb at=29.9u
meas tran tset when ad2=1m cross=last from=15.0u to=19.9u
let err_p1_mv  = 1000 * max(abs(e1), abs(e3))
let err_p2_mv  = 1000 * max(abs(e2), abs(e4))
let err_rst_mv = 1000 * max(abs(era), abs(erb))
let settle_ns  = (tset - 15.051u) * 1e9
print err_p1_mv err_p2_mv err_rst_mv settle_ns

* injection from CH_out into the first-stage outputs over one period
meas tran qa integ i(vouta) from=10u to=20u
meas tran qb integ i(voutb) from=10u to=20u
let q_side_fc = 1e15 * qa
let q_diff_fc = 1e15 * (qa - qb)
let dc_inj_ff = 1e15 * (qa - qb) / (2 * vsupply)
print q_side_fc q_diff_fc dc_inj_ff

* leakage with every node at VSS
meas tran ipd avg i(vddpd) from=5u to=30u
let ipd_na = -1e9 * ipd
print ipd_na
.endc
.end
