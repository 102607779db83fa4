* rrl.sp : ripple-reduction loop, integration rate and Gm5
* ==========================================================================

* Kit header and cells are prepended by scripts/model_bench.tcl.

.param vmid={vdd/2} vpp=0.02 vfirst=0.88 rclk=100
.csparam vppc={vpp}

* --------------------------------------------------------------------------
* Supply, bias and phases
* --------------------------------------------------------------------------

vdd  vdd  0 {vdd}
ibr  ibr  0 1u

vp1  p1s  0 pulse(0 {vdd} 50n 1n 1n 4.9u 10u)
vp1b p1bs 0 pulse({vdd} 0 50n 1n 1n 4.9u 10u)
vp2  p2s  0 pulse(0 {vdd} 5.05u 1n 1n 4.9u 10u)
vp2b p2bs 0 pulse({vdd} 0 5.05u 1n 1n 4.9u 10u)
rp1  p1s  p1  {rclk}
rp1b p1bs p1b {rclk}
rp2  p2s  p2  {rclk}
rp2b p2bs p2b {rclk}

* integrator reset released at 10 us
vrr  rrs  0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vrrb rrsb 0 pwl(0 0 10u 0 10.001u {vdd})

* hold strobe, tracking from 0.625 to 2.5 us after each phase edge
vst  sts  0 pulse(0 {vdd} 0.625u 1n 1n 1.874u 5u)
vstb stbs 0 pulse({vdd} 0 0.625u 1n 1n 1.874u 5u)
rst  sts  st  {rclk}
rstb stbs stb {rclk}

* --------------------------------------------------------------------------
* Output ripple, rising while p1 is high, vpp differential peak to peak
* --------------------------------------------------------------------------

voutp outps 0 pulse({vmid-vpp/4} {vmid+vpp/4} 0 4.9995u 4.9995u 1n 10u)
voutn outns 0 pulse({vmid+vpp/4} {vmid-vpp/4} 0 4.9995u 4.9995u 1n 10u)
routp outps outp 100
routn outns outn 100
vsip  ip 0 {vfirst}
vsin  in 0 {vfirst}
xdut  outp outn ip in p1 p1b p2 p2b rrs rrsb st stb ibr vdd 0 rrl

.save xdut.ya xdut.yb vsip#branch vsin#branch

.control
tran 2n 40u
let vint = v(xdut.ya) - v(xdut.yb)
meas tran v0 avg vint from=10u to=20u
meas tran v1 avg vint from=30u to=40u
meas tran a0 avg i(vsip) from=10u to=20u
meas tran a1 avg i(vsip) from=30u to=40u
meas tran b0 avg i(vsin) from=10u to=20u
meas tran b1 avg i(vsin) from=30u to=40u
let int_rate = (v1 - v0) / 20u / vppc
let gm5 = ((b1 - b0) - (a1 - a0)) / (v1 - v0)
print int_rate gm5 > rrl.txt
.endc
.end
