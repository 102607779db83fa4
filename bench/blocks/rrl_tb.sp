* rrl_tb.sp : ripple-reduction loop, integrator direction and injected current
* ==========================================================================

.param vmid={vdd/2} vpp=0.02 vfirst=0.88 rout=100 rclk=100 ibias=1u
.csparam vppc={vpp}

* ------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddz  vddz  0 {vdd}
vddpd vddpd 0 {vdd}
ibr   ibr   0 {ibias}
ibz   ibz   0 {ibias}

* ------------------------------------------------------------------
* Phases, and the integrator reset released at 10 us
* ------------------------------------------------------------------
vp1  p1s  0 pulse(0 {vdd} 50n 1n 1n 4.9u 10u)
vp1b p1bs 0 pulse({vdd} 0 50n 1n 1n 4.9u 10u)
vp2  p2s  0 pulse(0 {vdd} 5.05u 1n 1n 4.9u 10u)
vp2b p2bs 0 pulse({vdd} 0 5.05u 1n 1n 4.9u 10u)
rp1  p1s  p1  {rclk}
rp1b p1bs p1b {rclk}
rp2  p2s  p2  {rclk}
rp2b p2bs p2b {rclk}
vrs  rrs  0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vrsb rrsb 0 pwl(0 0 10u 0 10.001u {vdd})

* ------------------------------------------------------------------
* Hold strobe, tracking from 0.625 to 2.5 us after each phase edge
* ------------------------------------------------------------------
vst   sts   0 pulse(0 {vdd} 0.625u 1n 1n 1.874u 5u)
vstb  stbs  0 pulse({vdd} 0 0.625u 1n 1n 1.874u 5u)
rstr  sts   st  {rclk}
rstrb stbs  stb {rclk}

* ------------------------------------------------------------------
* Ripple rising while p1 is high, vpp differential peak to peak
* ------------------------------------------------------------------
voutp outps 0 pulse({vmid-vpp/4} {vmid+vpp/4} 0 4.9995u 4.9995u 1n 10u)
voutn outns 0 pulse({vmid+vpp/4} {vmid-vpp/4} 0 4.9995u 4.9995u 1n 10u)
routp outps outp {rout}
routn outns outn {rout}
vsip ip 0 {vfirst}
vsin in 0 {vfirst}
xdut outp outn ip in p1 p1b p2 p2b rrs rrsb st stb ibr vdd 0 rrl

* ------------------------------------------------------------------
* Same loop with no ripple
* ------------------------------------------------------------------
vzo  zo  0 {vmid}
vzip zip 0 {vfirst}
vzin zin 0 {vfirst}
xzero zo zo zip zin p1 p1b p2 p2b rrs rrsb st stb ibz vddz 0 rrl

* ------------------------------------------------------------------
* Power-down: reset on, bias open, phases and strobe parked low
* ------------------------------------------------------------------
xpd 0 0 0 0 0 0 0 0 vddpd 0 0 0 pib vddpd 0 rrl

.save outp outn ip in xdut.ya xdut.yb xdut.ga xdut.gb xdut.xa xdut.sa xdut.wa xdut.s4a xdut.ka xdut.ja
.save xzero.ya xzero.yb vsip#branch vsin#branch vdd#branch vddpd#branch

.control
set num_threads=1
option reltol=1e-4
tran 2n 110u

* integrator
let vint  = v(xdut.ya) - v(xdut.yb)
let vintz = v(xzero.ya) - v(xzero.yb)
meas tran v0 avg vint from=10u to=20u
meas tran v1 avg vint from=100u to=110u
meas tran z0 avg vintz from=10u to=20u
meas tran z1 avg vintz from=100u to=110u
let d_vint_mv     = 1000 * (v1 - v0)
let int_rate      = (v1 - v0) / 90u / vppc
let zero_drift_mv = 1000 * (z1 - z0)
print d_vint_mv int_rate zero_drift_mv

* The integrator must not droop as Vint grows, so the late rate is held
* against the early one.
meas tran v2 avg vint from=20u to=30u
meas tran v3 avg vint from=90u to=100u
let int_ratio = (v1 - v3) / (v2 - v0)
print int_ratio

* injected current, positive into ip and in from the loop
meas tran a0 avg i(vsip) from=10u to=20u
meas tran a1 avg i(vsip) from=100u to=110u
meas tran b0 avg i(vsin) from=10u to=20u
meas tran b1 avg i(vsin) from=100u to=110u
meas tran a2 avg i(vsip) from=20u to=30u
meas tran b2 avg i(vsin) from=20u to=30u
let d_iip_na = 1e9 * (a1 - a0)
let d_iin_na = 1e9 * (b1 - b0)
let icom_na  = (d_iin_na - d_iip_na) / 2
let i_ip0_na = 1e9 * a0
let gm5_us   = 1e6 * ((b2 - b0) - (a2 - a0)) / (v2 - v0)
let sign_ok  = (d_vint_mv gt 0) * (d_iip_na lt 0) * (d_iin_na gt 0)
print d_iip_na d_iin_na icom_na i_ip0_na gm5_us sign_ok

* operating levels
let ycm = (v(xdut.ya) + v(xdut.yb)) / 2
meas tran ycm_v avg ycm from=100u to=110u
meas tran x_v avg v(xdut.xa) from=100u to=110u
meas tran s_v avg v(xdut.sa) from=100u to=110u
meas tran w_v avg v(xdut.wa) from=100u to=110u
meas tran s4a_v avg v(xdut.s4a) from=100u to=110u
meas tran ka_v avg v(xdut.ka) from=100u to=110u
meas tran ja_v avg v(xdut.ja) from=100u to=110u

* held value against the integrator, one hold from 102.5 to 107.5 us
let vheld = v(xdut.ga) - v(xdut.gb)
meas tran tri_pp  pp vint  from=100u to=110u
meas tran held_pp pp vheld from=102.6u to=107.4u
let tri_mv     = 1e3 * tri_pp
let held_pp_uv = 1e6 * held_pp
print tri_mv held_pp_uv

* supply currents
meas tran ia avg i(vdd) from=100u to=110u
meas tran ip avg i(vddpd) from=100u to=110u
let idd_ua = -1e6 * ia
let ipd_na = -1e9 * ip
print idd_ua ipd_na
.endc
.end
