* rrl_loop_tb.sp : ripple-reduction loop settling in the chopped amplifier
* ==========================================================================

.include ../../spice/crux_opamp.spice
.include ../../build/xschem/cap_bridge.spice
.include ../../build/xschem/ota_pair.spice

.param vos=1m rrlon=1 tno=5n sh=1 didrrl=0 vfs=0
.param vincm={vdd/2}

* --------------------------------------------------------------------------
* Supplies and bias
* --------------------------------------------------------------------------
vdd   vdd   0 {vdd}
iibo  ibo   0 1u
iibp  ibp   0 1u
vcms  vcms  0 {vdd/2}
rcm   vcms  vcm 10k

* Vref from a pair-finger replica with 0.2 V left for the tail
vsr   vsr   0 {vdd-0.2}
xrep  vref vref vsr vsr sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
iref  vref  0 1u
cref  vref  0 1p

* --------------------------------------------------------------------------
* Enables and resets
* --------------------------------------------------------------------------
* rst and rrst are high at the operating point and fall at t = 0, in the
* middle of a phase-1 half period. With rrlon = 0 the integrator stays shorted.
ven   ens   0 {vdd}
venb  enbs  0 0
vrst  rsts  0 pwl(0 {vdd} 1n 0)
vrstb rstbs 0 pwl(0 0 1n {vdd})
vrr   rrs   0 pwl(0 {vdd} 1n {vdd*(1-rrlon)})
vrrb  rrbs  0 pwl(0 0 1n {vdd*rrlon})
ren   ens   en    1k
renb  enbs  enb   1k
rrst  rsts  rst   1k
rrstb rstbs rstb  1k
rrr   rrs   rrst  1k
rrrb  rrbs  rrstb 1k

* --------------------------------------------------------------------------
* Chopping phases, 100 kHz, 1 ns edges, tno of non-overlap
* --------------------------------------------------------------------------
vp1   p1s  0 pulse({vdd} 0 2.5u 1n 1n {5u+tno} 10u)
vp1b  p1bs 0 pulse(0 {vdd} 2.5u 1n 1n {5u+tno} 10u)
vp2   p2s  0 pulse(0 {vdd} {2.501u+tno} 1n 1n {5u-tno-2n} 10u)
vp2b  p2bs 0 pulse({vdd} 0 {2.501u+tno} 1n 1n {5u-tno-2n} 10u)
rp1   p1s  p1  100
rp1b  p1bs p1b 100
rp2   p2s  p2  100
rp2b  p2bs p2b 100

* gated copy for CH_fb, g1 low until the reset falls
vg1   g1s  0 pwl(0 0 1n {vdd} 2.5u {vdd} 2.501u 0 {7.501u+tno} 0 {7.502u+tno} {vdd} 12.5u {vdd}) r=2.5u
vg1b  g1bs 0 pwl(0 {vdd} 1n 0 2.5u 0 2.501u {vdd} {7.501u+tno} {vdd} {7.502u+tno} 0 12.5u 0) r=2.5u
rg1   g1s  g1  100
rg1b  g1bs g1b 100

* --------------------------------------------------------------------------
* Hold strobe, tracking from 5/8 to 20/8 us after each phase edge
* --------------------------------------------------------------------------
* With sh = 0 both rs and rsb stay high, the hold is transparent and Gm5
* follows the integrator as in the circuit without the hold.
vst   sts  0 pulse({vdd*(1-sh)} {vdd} 3.125u 1n 1n 1.874u 5u)
vstb  stbs 0 pulse({vdd} {vdd*(1-sh)} 3.125u 1n 1n 1.874u 5u)
rstr  sts  rs  100
rstrb stbs rsb 100

* --------------------------------------------------------------------------
* Input, choppers, bridge and bias of the virtual grounds
* --------------------------------------------------------------------------
* The input steps at the release, as the chop_hv reset delivers it. An input
* already present during the reset would freeze a DC error on vgp and vgn
* through this low-voltage chopper, which the RRL cannot null.
vinp  inps 0 pwl(0 {vincm} 2n {vincm} 400n {vincm+vfs/2})
vinn  inns 0 pwl(0 {vincm} 2n {vincm} 400n {vincm-vfs/2})
rinp  inps inp 10
rinn  inns inn 10
xchin inp inn cp cn p1 p1b p2 p2b 0 vdd vcm vdd 0 chop_lv
xcap  cp cn fp fn vgp vgn 0 cap_bridge
xpr   vgp vgn vref rst rstb ibp vdd 0 pseudo_res
xchfb outn outp fp fn g1 g1b p2 p2b rst rstb vcm vdd 0 chop_lv

* --------------------------------------------------------------------------
* Opamp with its pair offset, and loads
* --------------------------------------------------------------------------
vosp  vgp vgpo dc {vos}
xpair vgpo vgn s1 dp1 dn1 ota_pair
xamp  s1 dp1 dn1 outp outn p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcm vdd 0 crux_opamp

* RRL source and sink mismatch, added to the side-a source
imm   vdd  xamp.xrrl.wa dc {didrrl}
clp   outp 0 20p
cln   outn 0 20p

.save v(outp) v(outn) v(xamp.xrrl.ya) v(xamp.xrrl.yb) v(xamp.xrrl.ga) v(xamp.xrrl.gb) i(vdd)

.control
set num_threads=1

* --------------------------------------------------------------------------
* Reference run, integrator held in reset
* --------------------------------------------------------------------------
alterparam rrlon=0
reset
tran 10n 60u 0 50n
linearize v(outp) v(outn)
let dt = 10n
let nq = 2.5u/dt
let vod = v(outp) - v(outn)

* half-period windows centred on the phase edges at 47.5 and 52.5 us
let base = 45u/dt
let upper = vod[base, base + 2*nq - 1]
let lower = vod[base + 2*nq, base + 4*nq - 1]
let rfull = 2 * (mean(upper) - mean(lower))
let ripple_open_mv = 1e3 * rfull
let offset_open_uv = 1e6 * mean(vod[40u/dt, 60u/dt - 1]) / 20
echo "ripple_open_mv = $&ripple_open_mv"
echo "offset_open_uv = $&offset_open_uv"
set rfull = "$&rfull"
set offset_open = "$&offset_open_uv"

* --------------------------------------------------------------------------
* Loop released at t = 0
* --------------------------------------------------------------------------
alterparam rrlon=1
reset
tran 10n 150u 0 50n
meas tran ivdd avg i(vdd) from=130u to=150u
let idd_ua = -1e6 * ivdd
echo "idd_ua = $&idd_ua"
linearize v(outp) v(outn) v(xamp.xrrl.ya) v(xamp.xrrl.yb)
let dt = 10n
let nq = 2.5u/dt
let period = 10u
let rfull = $rfull
let vod = v(outp) - v(outn)
let vint = v(xamp.xrrl.ya) - v(xamp.xrrl.yb)

* signed ripple per period, window pair centred on 10 us + n periods
let nper = 14
let ripple = vector(nper)
let tcentre = vector(nper)
let n = 0
while n < nper
  let base = (5u + n*period)/dt
  let upper = vod[base, base + 2*nq - 1]
  let lower = vod[base + 2*nq, base + 4*nq - 1]
  let ripple[n] = 2 * (mean(upper) - mean(lower))
  let tcentre[n] = period * (n + 1)
  let rmv = 1e3 * ripple[n]
  let tus = 1e6 * tcentre[n]
  echo "ripple_mv_at_$&tus = $&rmv"
  let n = n + 1
end

* 1/e and 0.6 mV crossings, log interpolation between periods
let level_e = abs(rfull) / exp(1)
let level_s = 0.6m
let t_e = -1
let t_s = -1
let n = 1
while n < nper
  let a0 = abs(ripple[n-1])
  let a1 = abs(ripple[n])
  if t_e < 0
    if a1 < level_e
      let t_e = tcentre[n]
      if a0 > level_e
        let t_e = tcentre[n-1] + period * ln(a0/level_e) / ln(a0/a1)
      end
    end
  end
  if a1 >= level_s
    let t_s = -1
  end
  if t_s < 0
    if a1 < level_s
      let t_s = tcentre[n]
      if a0 > level_s
        let t_s = tcentre[n-1] + period * ln(a0/level_s) / ln(a0/a1)
      end
    end
  end
  let n = n + 1
end
let t_e_us = 1e6 * t_e
let settle_us = 1e6 * t_s
echo "t_e_us = $&t_e_us"
echo "settle_us = $&settle_us"

* largest ripple of the opposite sign, so a ringing loop shows
let overshoot_mv = 1e3 * vecmax(-ripple * rfull / abs(rfull))
echo "overshoot_mv = $&overshoot_mv"

* residual offset and integrator state over the last two periods
let offset_uv = 1e6 * mean(vod[130u/dt, 150u/dt - 1]) / 20
let rrl_residue_uv = offset_uv - $offset_open
let vint_mv = 1e3 * mean(vint[130u/dt, 150u/dt - 1])
echo "offset_uv = $&offset_uv"
echo "rrl_residue_uv = $&rrl_residue_uv"
echo "vint_mv = $&vint_mv"

* --------------------------------------------------------------------------
* 48 nA of source and sink mismatch, hold bypassed and then strobed
* --------------------------------------------------------------------------
alterparam didrrl=48n
alterparam sh=0
reset
tran 10n 150u 0 50n
let vdo = v(outp) - v(outn)
meas tran vmm_open avg vdo from=130u to=150u
let offset_mm_open_uv = 1e6 * vmm_open / 20
echo "offset_mm_open_uv = $&offset_mm_open_uv"

alterparam sh=1
reset
tran 10n 150u 0 50n
let vdo = v(outp) - v(outn)
meas tran vmm_held avg vdo from=130u to=150u
let offset_mm_held_uv = 1e6 * vmm_held / 20
echo "offset_mm_held_uv = $&offset_mm_held_uv"

* --------------------------------------------------------------------------
* Full-scale input arriving at the release
* --------------------------------------------------------------------------
alterparam didrrl=0
alterparam vfs=30m
reset
tran 10n 150u 0 50n
let vdo = v(outp) - v(outn)
let vheld = v(xamp.xrrl.ga) - v(xamp.xrrl.gb)
let yamin = vecmin(v(xamp.xrrl.ya))
let ybmin = vecmin(v(xamp.xrrl.yb))
let ymin = yamin
if ybmin < ymin
  let ymin = ybmin
end
let yfloor_mv = 1e3 * ymin
meas tran fs_last avg vdo from=140u to=150u
meas tran fs_prev avg vdo from=130u to=140u
meas tran held_fs avg vheld from=130u to=150u
let fs_gain = fs_last / 30m
let fs_drift_uv = 1e6 * (fs_last - fs_prev) / 20
let held_fs_mv = 1e3 * held_fs
echo "fs_gain = $&fs_gain"
echo "fs_drift_uv = $&fs_drift_uv"
echo "held_fs_mv = $&held_fs_mv"
echo "yfloor_mv = $&yfloor_mv"
.endc
.end
