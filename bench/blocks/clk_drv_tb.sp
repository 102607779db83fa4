* clk_drv_tb.sp : clock drivers with the sequencer and the choppers they drive
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/clk_drv.spice
.include build/xschem/chop_hv.spice
.include build/xschem/chop_lv.spice
.include build/xschem/cap_bridge.spice
.include build/seq/seq.spice
.param vdd=1.8
.temp 27

.param vcm=2.5 vdiff=30m vmid={vdd/2} vref=0.5 t_release=20u
.param t_stop=113.625u t_resume=119.875u t_pd=124u t_wake=128u t_trip=154u
.option trtol=1
.options num_threads=1

* --------------------------------------------------------------------------
* Supply, PD and CLK
* --------------------------------------------------------------------------

vdd   vdd_src 0 {vdd}
vmeas vdd_src vdd 0

vpd  pd_src  0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0 {t_pd} 0 {t_pd+2n} {vdd}
+                  {t_wake} {vdd} {t_wake+2n} 0)
rpd  pd_src  pd 1k

* 1.6 MHz, 2 ns edges, 200 ohm as in the whole-circuit benches; held low
* from t_stop to t_resume, both in the middle of a low phase
vclk clk_run 0 pulse(0 {vdd} 100n 2n 2n 310.5n 625n)
vgate gate 0 pwl(0 1 {t_stop} 1 {t_stop+2n} 0 {t_resume} 0 {t_resume+2n} 1)
bclk clk_src 0 v = v(clk_run) * v(gate)
rclk clk_src clk 200

* 2 ns trip from cm_det in the second wake, after rst_bias has fallen
vtrip trip_src 0 pwl(0 0 {t_trip} 0 {t_trip+0.5n} {vdd} {t_trip+2n} {vdd} {t_trip+2.5n} 0)
rtrip trip_src trip 1k

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------

xclk  clk pd ch rst_bias rst_hv rst_rrl rdy smp trip vddl sclk srst p1 p1b p2 p2b g1 g1b g2 g2b
+     h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb ready vdd 0 clk_drv
xseq  sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl 0 seq

* input chopper and bridge, shunt through 10 ohm per side
vinp  inp_src 0 {vcm+vdiff/2}
vinn  inn_src 0 {vcm-vdiff/2}
rinp  inp_src inp 10
rinn  inn_src inn 10
xchv  inp inn cp cn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb 0 chop_hv
xcap  cp cn fp fn vgp vgn 0 cap_bridge
vvg   vg_src 0 {vref}
rvgp  vg_src vgp 10k
rvgn  vg_src vgn 10k

* feedback chopper on the outputs
vout  out_src 0 {vmid}
voutp outp_src out_src 0.1
voutn outn_src out_src -0.1
routp outp_src outp 1k
routn outn_src outn 1k
coutp outp 0 20p
coutn outn 0 20p
vvcm  vcm 0 {vmid}
xchfb outn outp fp fn g1 g1b g2 g2b rst rstb vcm vdd 0 chop_lv

* output chopper and the two RRL demodulators on the p phases
rd1p  out_src d1p 20k
rd1n  out_src d1n 20k
xchout d1p d1n m1p m1n p1 p1b p2 p2b 0 vdd vcm vdd 0 chop_lv
cm1p  m1p 0 1p
cm1n  m1n 0 1p
xdn   xa xb sa sb p1 p1b p2 p2b 0 vdd sa vdd 0 chop_lv
xdp   wa wb ua ub p1 p1b p2 p2b 0 vdd ua vdd 0 chop_lv
rxa   out_src xa 100k
rxb   out_src xb 100k
rwa   out_src wa 100k
rwb   out_src wb 100k
csb   sb 0 100f
cub   ub 0 100f

* --------------------------------------------------------------------------
* Other loads
* --------------------------------------------------------------------------

* RRL hold gates and their wiring
crs    rs    0 10f
crsb   rsb   0 10f

* reset and enable lines across the macro
crst   rst   0 100f
crstb  rstb  0 100f
crrst  rrst  0 50f
crrstb rrstb 0 50f
cen    en    0 100f
cenb   enb   0 100f
cready ready 0 20f

.save v(vdd) v(vddl) v(xclk.vddh) v(srst) v(rst) v(rst_bias) v(ch) v(smp) v(rs) v(rsb)
+     v(hr) v(hrb) v(gr) v(grb) v(rst_hv) v(clk) v(xclk.clk_lost) v(xclk.timer_low) v(xclk.timer_high)
+     v(xclk.prime_h1_n) v(xclk.prime_hrb_n) v(pd) v(trip) v(xclk.trip_hold) v(rdy)
+     v(xseq.phase_0_) v(xseq.phase_1_) v(xseq.phase_2_) v(xseq.period_0_) v(xseq.period_1_)
+     v(xseq.period_2_) v(xseq.period_3_)
+     v(p1) v(p1b) v(p2) v(p2b) v(g1) v(g1b) v(g2) v(g2b) v(h1) v(h2) v(ready) i(vmeas)
+     v(inp) v(inn) v(gp1) v(gp2) v(gn1) v(gn2) v(outp) v(outn)
+     @m.xchv.xmp1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xchv.xmp2.msky130_fd_pr__nfet_g5v0d10v5[vth]
+     @m.xchv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xchv.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vth]
+     @m.xchfb.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xchfb.xmn3.msky130_fd_pr__nfet_01v8_lvt[vth]
+     @m.xchfb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xchfb.xmp3.msky130_fd_pr__pfet_01v8_lvt[vth]
.tran 10n 157u

.control
run
let t_release = 20u
let half = 0.5 * v(vdd)[0]
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* ------------------------------------------------------------------------
* Power-down with CLK running
* ------------------------------------------------------------------------

meas tran ipd_a     avg i(vmeas)  from=5u  to=19u
meas tran vddl_pd   max v(vddl)   from=5u  to=19u

* ------------------------------------------------------------------------
* Release order
* ------------------------------------------------------------------------

meas tran t_srst    when v(srst)=$&half      fall=1 td=20u
meas tran t_bias    when v(rst_bias)=$&half  fall=1 td=20u
meas tran t_rst     when v(rst)=$&half       fall=1 td=20u
meas tran t_h_first when v(h2)=$&half        rise=1 td=20u
meas tran t_g2_first when v(g2)=$&half       rise=1 td=20u
meas tran t_g2b_first when v(g2b)=$&half     fall=1 td=20u
let td_smp = t_bias - 10n
meas tran t_smp_last when v(smp)=$&half      fall=1 td=$&td_smp
meas tran t_ready   when v(ready)=$&half     rise=1 td=20u

* ------------------------------------------------------------------------
* Awake, chopping
* ------------------------------------------------------------------------

meas tran idd_a     avg i(vmeas)  from=55u to=75u
meas tran vddl_min  min v(vddl)   from=55u to=75u
meas tran vddh_min  min v(xclk.vddh) from=55u to=75u
meas tran nov_p12   trig v(p1) val=$&half fall=1 td=55u targ v(p2) val=$&half rise=1 td=55u
meas tran nov_p21   trig v(p2) val=$&half fall=1 td=55u targ v(p1) val=$&half rise=1 td=55u
meas tran rs_skew   trig v(rs) val=$&half rise=1 td=55u targ v(rsb) val=$&half fall=1 td=55u

* ------------------------------------------------------------------------
* Turn-on of each switch
* ------------------------------------------------------------------------

* Each switch starts to conduct where its gate drive crosses its own
* threshold, taken from the device at that time point. The PMOS threshold
* comes out of the model positive, so only its magnitude is used.
let on_hv_p1 = v(gp1) - v(inp) - @m.xchv.xmp1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let on_hv_n1 = v(gn1) - v(inn) - @m.xchv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let on_hv_p2 = v(gp2) - v(inp) - @m.xchv.xmp2.msky130_fd_pr__nfet_g5v0d10v5[vth]
let on_hv_n2 = v(gn2) - v(inn) - @m.xchv.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vth]
let on_fb_n1 = v(g1) - v(outn) - @m.xchfb.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let on_fb_p1 = v(outn) - v(g1b) - abs(@m.xchfb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let on_fb_n2 = v(g2) - v(outp) - @m.xchfb.xmn3.msky130_fd_pr__nfet_01v8_lvt[vth]
let on_fb_p2 = v(outp) - v(g2b) - abs(@m.xchfb.xmp3.msky130_fd_pr__pfet_01v8_lvt[vth])

meas tran t_hv_p1 when on_hv_p1=0 rise=1 td=60u
meas tran t_hv_n1 when on_hv_n1=0 rise=1 td=60u
meas tran t_hv_p2 when on_hv_p2=0 rise=1 td=60u
meas tran t_hv_n2 when on_hv_n2=0 rise=1 td=60u

* CH_fb gates conduct from their first device on. A device whose drive
* does not cross its threshold within one chopping period (the phase-2 NMOS
* at ss_cold) is left out, and its gate is timed on the other device.
meas tran high_fb_n1 max on_fb_n1 from=60u to=70u
meas tran high_fb_p1 max on_fb_p1 from=60u to=70u
meas tran high_fb_n2 max on_fb_n2 from=60u to=70u
meas tran high_fb_p2 max on_fb_p2 from=60u to=70u
meas tran low_fb_n1  min on_fb_n1 from=60u to=70u
meas tran low_fb_p1  min on_fb_p1 from=60u to=70u
meas tran low_fb_n2  min on_fb_n2 from=60u to=70u
meas tran low_fb_p2  min on_fb_p2 from=60u to=70u

let fb_n1_on = (high_fb_n1 gt 0) * (low_fb_n1 lt 0)
let fb_p1_on = (high_fb_p1 gt 0) * (low_fb_p1 lt 0)
let fb_n2_on = (high_fb_n2 gt 0) * (low_fb_n2 lt 0)
let fb_p2_on = (high_fb_p2 gt 0) * (low_fb_p2 lt 0)

let first_1 = min(t_hv_p1, t_hv_n1)
let last_1  = max(t_hv_p1, t_hv_n1)
let first_2 = min(t_hv_p2, t_hv_n2)
let last_2  = max(t_hv_p2, t_hv_n2)

if fb_n1_on
  meas tran t_fb_n1 when on_fb_n1=0 rise=1 td=60u
  let first_1  = min(first_1, t_fb_n1)
  let last_1   = max(last_1, t_fb_n1)
  let fb_n1_ns = 1e9 * (t_fb_n1 - t_hv_p1)
  echo "fb_n1_ns = $&fb_n1_ns"
end
if fb_p1_on
  meas tran t_fb_p1 when on_fb_p1=0 rise=1 td=60u
  let first_1  = min(first_1, t_fb_p1)
  let last_1   = max(last_1, t_fb_p1)
  let fb_p1_ns = 1e9 * (t_fb_p1 - t_hv_p1)
  echo "fb_p1_ns = $&fb_p1_ns"
end
if fb_n2_on
  meas tran t_fb_n2 when on_fb_n2=0 rise=1 td=60u
  let first_2  = min(first_2, t_fb_n2)
  let last_2   = max(last_2, t_fb_n2)
  let fb_n2_ns = 1e9 * (t_fb_n2 - t_hv_p2)
  echo "fb_n2_ns = $&fb_n2_ns"
end
if fb_p2_on
  meas tran t_fb_p2 when on_fb_p2=0 rise=1 td=60u
  let first_2  = min(first_2, t_fb_p2)
  let last_2   = max(last_2, t_fb_p2)
  let fb_p2_ns = 1e9 * (t_fb_p2 - t_hv_p2)
  echo "fb_p2_ns = $&fb_p2_ns"
end

meas tran h1_at_on find v(h1) at=$&t_hv_p1

let idd_ua          = idd_a * 1e6
let ipd_na          = ipd_a * 1e9
let srst_release_us = (t_srst - t_release) * 1e6
let bias_release_us = (t_bias - t_release) * 1e6
let rst_after_bias_ns = (t_rst - t_bias) * 1e9
let h2_after_rst_ns = (t_h_first - t_rst) * 1e9
let g2_after_rst_ns = (t_g2_first - t_rst) * 1e9
let g2b_after_rst_ns = (t_g2b_first - t_rst) * 1e9
let smp_after_bias_ns = (t_smp_last - t_bias) * 1e9
let ready_us        = (t_ready - t_release) * 1e6
let nov_ns          = 1e9 * min(nov_p12, nov_p21)
let rs_skew_ns      = 1e9 * rs_skew
let hv_n1_ns        = 1e9 * (t_hv_n1 - t_hv_p1)
let hv_n2_ns        = 1e9 * (t_hv_n2 - t_hv_p2)
let skew_1_ns = 1e9 * (last_1 - first_1)
let skew_2_ns = 1e9 * (last_2 - first_2)

echo "ipd_na = $&ipd_na"
echo "vddl_pd = $&vddl_pd"
echo "idd_ua = $&idd_ua"
echo "vddl_min = $&vddl_min"
echo "vddh_min = $&vddh_min"
echo "srst_release_us = $&srst_release_us"
echo "bias_release_us = $&bias_release_us"
echo "rst_after_bias_ns = $&rst_after_bias_ns"
echo "h2_after_rst_ns = $&h2_after_rst_ns"
echo "g2_after_rst_ns = $&g2_after_rst_ns"
echo "g2b_after_rst_ns = $&g2b_after_rst_ns"
echo "smp_after_bias_ns = $&smp_after_bias_ns"
echo "ready_us = $&ready_us"
echo "nov_ns = $&nov_ns"
echo "rs_skew_ns = $&rs_skew_ns"
echo "hv_n1_ns = $&hv_n1_ns"
echo "hv_n2_ns = $&hv_n2_ns"
let h1_at_on_frac = h1_at_on / v(vdd)[0]
echo "h1_at_on_frac = $&h1_at_on_frac"

* Device that times each CH_fb gate
let fb_1_code = fb_n1_on + 2 * fb_p1_on
let fb_2_code = fb_n2_on + 2 * fb_p2_on
set fb_1_device = none
set fb_2_device = none
if fb_1_code eq 1
  set fb_1_device = nmos
end
if fb_1_code eq 2
  set fb_1_device = pmos
end
if fb_1_code eq 3
  set fb_1_device = both
end
if fb_2_code eq 1
  set fb_2_device = nmos
end
if fb_2_code eq 2
  set fb_2_device = pmos
end
if fb_2_code eq 3
  set fb_2_device = both
end
echo "fb_1_device = $fb_1_device"
echo "fb_2_device = $fb_2_device"

* With no CH_fb device on, the skew fails rather than come from the HV
* switches alone.
if fb_1_code gt 0
  echo "skew_1_ns = $&skew_1_ns"
else
  echo "skew_1_ns = failed"
end
if fb_2_code gt 0
  echo "skew_2_ns = $&skew_2_ns"
else
  echo "skew_2_ns = failed"
end

* ------------------------------------------------------------------------
* HV lines parked high in power-down
* ------------------------------------------------------------------------

let h_low = min(min(v(h1), v(h2)), min(v(hr), v(hrb)))
meas tran park_min  min h_low from=5u to=19.9u
let park_frac = park_min / v(vdd)[0]
echo "park_frac = $&park_frac"

* gate above its own input, highest of the six, late in power-down
let gate_p1 = v(gp1) - v(inp)
let gate_p2 = v(gp2) - v(inp)
let gate_n1 = v(gn1) - v(inn)
let gate_n2 = v(gn2) - v(inn)
let gate_r  = v(gr)  - v(inn)
let gate_rb = v(grb) - v(inn)
let gate_top = max(max(max(gate_p1, gate_p2), max(gate_n1, gate_n2)), max(gate_r, gate_rb))
meas tran pd_gate_max max gate_top from=15u to=19.9u
echo "pd_gate_max = $&pd_gate_max"

* ------------------------------------------------------------------------
* Wake priming and the gates it restores
* ------------------------------------------------------------------------

meas tran t_prime_on  when v(h1)=$&half   rise=1 td=20u
meas tran t_prime_off when v(h1)=$&half   fall=1 td=$&t_prime_on
meas tran t_hrb_up    when v(hrb)=$&half  rise=1 td=20u
meas tran t_hv_rst    when v(hr)=$&half   rise=1 td=20u
let prime_on_ns  = (t_prime_on - t_release) * 1e9
let prime_off_ns = (t_prime_off - t_release) * 1e9
let hrb_up_ns    = (t_hrb_up - t_release) * 1e9
let hv_rst_ns    = (t_hv_rst - t_release) * 1e9
echo "prime_on_ns = $&prime_on_ns"
echo "prime_off_ns = $&prime_off_ns"
echo "hrb_up_ns = $&hrb_up_ns"
echo "hv_rst_ns = $&hv_rst_ns"

* Just before rst_hv: gr and the phase-2 gates must sit on their inputs.
let t_before = t_hv_rst - 20n
meas tran pre_r  find gate_r  at=$&t_before
meas tran pre_p2 find gate_p2 at=$&t_before
meas tran pre_n2 find gate_n2 at=$&t_before
let pre_gate_mv = 1000 * min(min(pre_r, pre_p2), pre_n2)
echo "pre_gate_mv = $&pre_gate_mv"

* reset drive in the middle of the reset, against the steady reset level
let t_mid_rst = t_hv_rst + 5u
meas tran rst_gate find gate_r at=$&t_mid_rst
echo "rst_gate = $&rst_gate"

* first two chopping phases against the last ones before the clock stop
let t_first_end = t_h_first + 4.5u
let t_second = t_h_first + 5u
let t_second_end = t_h_first + 9.5u
meas tran on_first_p  max gate_p2 from=$&t_h_first to=$&t_first_end
meas tran on_first_n  max gate_n2 from=$&t_h_first to=$&t_first_end
meas tran on_second_p max gate_p1 from=$&t_second to=$&t_second_end
meas tran on_second_n max gate_n1 from=$&t_second to=$&t_second_end
meas tran on_late_p   max gate_p1 from=100u to=110u
meas tran on_late_n   max gate_n2 from=100u to=110u
let first_on  = min(on_first_p, on_first_n)
let second_on = min(on_second_p, on_second_n)
let late_on   = min(on_late_p, on_late_n)
echo "first_on = $&first_on"
echo "second_on = $&second_on"
echo "late_on = $&late_on"

* ------------------------------------------------------------------------
* Missing clock
* ------------------------------------------------------------------------

* clk_lost may rise a little while vddl comes up, inside pd_hold
let t_awake = t_srst + 20n
meas tran lost_awake max v(xclk.clk_lost) from=$&t_awake to=113.6u
meas tran srst_awake max v(srst) from=$&t_awake to=113.6u
meas tran timer_peak max v(xclk.timer_low) from=25u to=113.6u
echo "lost_awake = $&lost_awake"
echo "srst_awake = $&srst_awake"
echo "timer_peak = $&timer_peak"

meas tran t_lost     when v(xclk.clk_lost)=$&half rise=1 td=113.6u
meas tran t_rdy_fall when v(ready)=$&half         fall=1 td=113.6u
meas tran t_clear    when v(xclk.clk_lost)=$&half fall=1 td=119.85u
meas tran t_srst_off when v(srst)=$&half          fall=1 td=119.85u
meas tran t_hv_again when v(hr)=$&half            rise=1 td=119.85u
* timed from the last falling CLK edge before the stop
let t_stop_at = 113.5385u
let t_resume_at = 119.875u
let lost_us      = (t_lost - t_stop_at) * 1e6
let ready_fall_us = (t_rdy_fall - t_stop_at) * 1e6
let clear_ns     = (t_clear - t_resume_at) * 1e9
let srst_off_ns  = (t_srst_off - t_resume_at) * 1e9
let hv_again_ns  = (t_hv_again - t_resume_at) * 1e9
echo "lost_us = $&lost_us"
echo "ready_fall_us = $&ready_fall_us"
echo "clear_ns = $&clear_ns"
echo "srst_off_ns = $&srst_off_ns"
echo "hv_again_ns = $&hv_again_ns"

* ------------------------------------------------------------------------
* Second power-down from chopping, and its wake
* ------------------------------------------------------------------------

meas tran pd_entry_gate max gate_top from=125u to=127.9u
meas tran pd_entry_end  find gate_top at=127.9u
foreach gate gate_p1 gate_p2 gate_n1 gate_n2 gate_r gate_rb
  meas tran pd_level find $gate at=127.9u
  echo "pd_$gate = $&pd_level"
end
meas tran lost_wake     max v(xclk.clk_lost) from=128u to=131u
meas tran t_prime2      when v(h1)=$&half rise=1 td=128.01u
let prime2_on_ns = (t_prime2 - 128u) * 1e9
echo "pd_entry_gate = $&pd_entry_gate"
echo "pd_entry_end = $&pd_entry_end"
echo "lost_wake = $&lost_wake"
echo "prime2_on_ns = $&prime2_on_ns"

* ------------------------------------------------------------------------
* Short trip
* ------------------------------------------------------------------------

* The state is read at the middle of srst, where the asynchronous reset
* has acted and the clock has not yet moved the restarted count.
let t_trip = 154u
meas tran bias_before find v(rst_bias) at=153.9u
meas tran t_trip_on  when v(srst)=$&half rise=1 td=$&t_trip
meas tran t_trip_off when v(srst)=$&half fall=1 td=$&t_trip_on
let t_trip_mid = (t_trip_on + t_trip_off) / 2
meas tran trip_bias find v(rst_bias) at=$&t_trip_mid
meas tran trip_rdy  find v(rdy)      at=$&t_trip_mid
let count_bits = v(ch) + v(xseq.phase_0_) + v(xseq.phase_1_) + v(xseq.phase_2_)
+              + v(xseq.period_0_) + v(xseq.period_1_) + v(xseq.period_2_) + v(xseq.period_3_)
meas tran count_before find count_bits at=153.9u
meas tran trip_count   find count_bits at=$&t_trip_mid
meas tran t_hv_restart when v(hr)=$&half rise=1 td=$&t_trip_off
let srst_trip_ns   = (t_trip_off - t_trip_on) * 1e9
let trip_delay_ns  = (t_trip_on - t_trip) * 1e9
let hv_restart_ns  = (t_hv_restart - t_trip_off) * 1e9
let bias_before_frac = bias_before / v(vdd)[0]
let trip_bias_frac = trip_bias / v(vdd)[0]
let trip_rdy_frac  = trip_rdy / v(vdd)[0]
let count_before_bits = count_before / v(vdd)[0]
let trip_count_bits = trip_count / v(vdd)[0]
let trip_reset = (bias_before_frac lt 0.1) * (count_before_bits gt 0.9)
+              * (trip_bias_frac gt 0.9) * (trip_rdy_frac lt 0.1) * (trip_count_bits lt 0.1)
echo "srst_trip_ns = $&srst_trip_ns"
echo "trip_delay_ns = $&trip_delay_ns"
echo "bias_before_frac = $&bias_before_frac"
echo "count_before_bits = $&count_before_bits"
echo "trip_bias_frac = $&trip_bias_frac"
echo "trip_rdy_frac = $&trip_rdy_frac"
echo "trip_count_bits = $&trip_count_bits"
echo "trip_reset = $&trip_reset"
echo "hv_restart_ns = $&hv_restart_ns"
.endc

.end
