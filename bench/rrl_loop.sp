* rrl_loop.sp : RRL time constant and Gm5 headroom
* ==========================================================================

.include ../spice/crux_opamp.spice
* The schematic leaves of the front end, because this bench needs its
* inner nets; every transient bench of the whole amplifier uses the drawn one.
.include ../build/xschem/cap_bridge.spice
.include ../build/xschem/ota_pair.spice

.param vos=1m tno=5n vfs=30m tplus=35u tminus=45u
.param vincm={vdd/2} ycm=0.55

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
* Enables and resets, released at t = 0 in the middle of a phase-1 half
* --------------------------------------------------------------------------
ven   ens   0 {vdd}
venb  enbs  0 0
vrst  rsts  0 pwl(0 {vdd} 1n 0)
vrstb rstbs 0 pwl(0 0 1n {vdd})
ren   ens   en    1k
renb  enbs  enb   1k
rrst  rsts  rst   1k
rrstb rstbs rstb  1k
rrr   rsts  rrst  1k
rrrb  rstbs rrstb 1k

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

* hold strobe, tracking from 5/8 to 20/8 us after each phase edge
vst   sts  0 pulse(0 {vdd} 3.125u 1n 1n 1.874u 5u)
vstb  stbs 0 pulse({vdd} 0 3.125u 1n 1n 1.874u 5u)
rstr  sts  rs  100
rstrb stbs rsb 100

* --------------------------------------------------------------------------
* Input at 0 mV, stepped to +vfs at tplus and swung to -vfs at tminus
* --------------------------------------------------------------------------
* The input steps only after the 1 mV settling read. This low-voltage chopper
* has no reset mode, so an input present through the reset would freeze a DC
* error on vgp and vgn that no first-stage correction can null.
vinp  inps 0 pwl(0 {vincm} {tplus} {vincm} {tplus+400n} {vincm+vfs/2} {tminus} {vincm+vfs/2} {tminus+400n} {vincm-vfs/2})
vinn  inns 0 pwl(0 {vincm} {tplus} {vincm} {tplus+400n} {vincm-vfs/2} {tminus} {vincm-vfs/2} {tminus+400n} {vincm+vfs/2})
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
clp   outp 0 20p
cln   outn 0 20p

* --------------------------------------------------------------------------
* Spare RRL for the Gm5 transfer, hold transparent, integrator forced
* --------------------------------------------------------------------------
vlo   lo   0 {vdd/2}
vlp   lp   0 {vdd/2}
vln   ln   0 {vdd/2}
ilin  ibl  0 1u
xlin  lo lo lp ln vdd 0 0 vdd 0 vdd vdd vdd ibl vdd 0 rrl
vyd   yd   0 0
bya   xlin.ya 0 v = {ycm} + v(yd)/2
byb   xlin.yb 0 v = {ycm} - v(yd)/2

.save v(outp) v(outn) v(xamp.xrrl.ga) v(xamp.xrrl.gb) i(vlp) i(vln) v(yd)

.control
set num_threads=1

* --------------------------------------------------------------------------
* Gm5 linear range, where its slope falls to half
* --------------------------------------------------------------------------
dc vyd -200m 200m 2m
let iout = i(vln) - i(vlp)
let slope = deriv(iout)
let half = slope / slope[100]
* A slope that stays above half over the sweep counts as the sweep's end,
* 200 mV, which is then a lower bound.
let lin_mv = 200
let found = 0
let k = 100
while k < 200
  if half[k] < 0.5
    if found = 0
      let lin_mv = 1e3 * v(yd)[k]
      let found = 1
    end
  end
  let k = k + 1
end
let lin_neg_mv = 200
let found = 0
let k = 100
while k > 0
  if half[k] < 0.5
    if found = 0
      let lin_neg_mv = -1e3 * v(yd)[k]
      let found = 1
    end
  end
  let k = k - 1
end
let gm5_lin_mv = lin_mv
if lin_neg_mv < lin_mv
  let gm5_lin_mv = lin_neg_mv
end
echo "gm5_lin_mv = $&gm5_lin_mv"
set gm5_lin = "$&gm5_lin_mv"

* --------------------------------------------------------------------------
* Loop released at t = 0
* --------------------------------------------------------------------------
tran 10n 60u 0 50n
let vod = v(outp) - v(outn)
let vheld = v(xamp.xrrl.ga) - v(xamp.xrrl.gb)

* signed ripple per period, half-period windows centred on the phase edges
meas tran up10 avg vod from=5u  to=10u
meas tran lo10 avg vod from=10u to=15u
meas tran up20 avg vod from=15u to=20u
meas tran lo20 avg vod from=20u to=25u
meas tran up30 avg vod from=25u to=30u
meas tran lo30 avg vod from=30u to=35u
let r10 = 2 * (up10 - lo10)
let r20 = 2 * (up20 - lo20)
let r30 = 2 * (up30 - lo30)
let r10_mv = 1e3 * r10
let r20_mv = 1e3 * r20
let r30_mv = 1e3 * r30
echo "ripple_10_mv = $&r10_mv"
echo "ripple_20_mv = $&r20_mv"
echo "ripple_30_mv = $&r30_mv"

* The envelope counts as settled only when both period ratios give the same
* time constant within 25 %; otherwise tau_us is not printed and the row fails.
let settled = 0
if r10 * r20 > 0
  if r20 * r30 > 0
    let ratio1 = r10 / r20
    let ratio2 = r20 / r30
    if ratio1 > 1
      if ratio2 > 1
        let tau1 = 10u / ln(ratio1)
        let tau2 = 10u / ln(ratio2)
        if abs(tau1 - tau2) < 0.25 * tau2
          let settled = 1
        end
      end
    end
  end
end
if settled = 1
  let tau_us = 1e6 * 20u / ln(r10 / r30)
  echo "tau_us = $&tau_us"
else
  echo "ripple envelope not settled, tau_us not measured"
end

* Damping of the RRL and the main loop together: a single real pole gives
* the same time constant from both period ratios, and ringing does not.
if r10 * r20 > 0
  if r20 * r30 > 0
    if r10 / r20 > 1
      if r20 / r30 > 1
        let tau_spread_pct = 100 * abs(10u / ln(r10 / r20) - 10u / ln(r20 / r30)) / (10u / ln(r20 / r30))
        echo "tau_spread_pct = $&tau_spread_pct"
      end
    end
  end
end

* held Gm5 input before and after the steps
meas tran held_pre_max max vheld from=25u to=35u
meas tran held_pre_min min vheld from=25u to=35u
meas tran held_max max vheld from=35u to=60u
meas tran held_min min vheld from=35u to=60u
let held_peak = abs(held_max)
if abs(held_min) > held_peak
  let held_peak = abs(held_min)
end
let held_pre = abs(held_pre_max)
if abs(held_pre_min) > held_pre
  let held_pre = abs(held_pre_min)
end
let held_peak_mv = 1e3 * held_peak
let held_pre_mv = 1e3 * held_pre
let gm4_headroom_mv = $gm5_lin - held_peak_mv
echo "held_pre_mv = $&held_pre_mv"
echo "held_peak_mv = $&held_peak_mv"
echo "gm4_headroom_mv = $&gm4_headroom_mv"
.endc
.end
