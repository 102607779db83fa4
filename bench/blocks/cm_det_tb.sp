* cm_det_tb.sp : range detector, output window, filter time and current
* ==========================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/cm_det.spice
.include build/xschem/bias.spice
.include build/xschem/pseudo_res.spice
.param vdd=1.8
.temp 27

.param t_release=5u t_pd=265u
.csparam vhalf={vdd/2}
.options num_threads=1

* --------------------------------------------------------------------------
* Supplies, PD and IBIAS
* --------------------------------------------------------------------------

* The detector has its own supply, so I(vmeas_det) is its current alone.
vdd     vdd     0 {vdd}
vdd_det vdd_src 0 {vdd}
vmeas_det vdd_src vdd_det 0
vdd_ref vdd_ref 0 {vdd}

ven  en_src  0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd} {t_pd} {vdd} {t_pd+2n} 0)
venb enb_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0 {t_pd} 0 {t_pd+2n} {vdd})
ren  en_src  en  1k
renb enb_src enb 1k

* rst as clk_drv drives it: high in power-down and during the analog reset
vrst rst_src 0 pwl(0 {vdd} 15u {vdd} 15.002u 0 250u 0 250.002u {vdd})
rrst rst_src rst 1k

iref  pgate 0 1u
xpref pgate pgate vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xpout ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* --------------------------------------------------------------------------
* Neighbours: bias, pseudo_res with the reset on, ibo load
* --------------------------------------------------------------------------

xbias ibias en enb vref vcm ibo ibp vdd 0 bias
xpr   vgp vgn vref vdd 0 ibp vdd 0 pseudo_res
xpibo ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+     ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* --------------------------------------------------------------------------
* Outputs around vcm, 1 kohm and 20 pF each
* --------------------------------------------------------------------------

* vd is the swing of each output from vcm, positive with OUTP high. The
* ramps slow down to 5 mV/us across the thresholds.
vd   vd 0 pwl(0 0 30u 0 35u 0.35 85u 0.6 90u 0 100u 0 105u -0.35 155u -0.6 160u 0
+            178u 0 178.1u 0.6 178.6u 0.6 178.7u 0
+            190u 0 190.1u 0.6 200u 0.6 200.1u 0 220u 0 220.1u -0.6 230u -0.6 230.1u 0
+            252u 0 252.1u 0.6 260u 0.6 260.1u 0)
boutp outp_src 0 v = v(vcm) + v(vd)
boutn outn_src 0 v = v(vcm) - v(vd)
routp outp_src outp 1k
routn outn_src outn 1k
coutp outp 0 20p
coutn outn 0 20p

xdet vgp vgn outp outn vref vcm ibp rst en enb trip vdd_det 0 cm_det
ctrip trip 0 20f

.save v(outp) v(outn) v(vcm) v(vd) v(trip) v(vgp) v(vref) i(vmeas_det)
+     v(xdet.out_hi) v(xdet.out_lo) v(xdet.hi_out) v(xdet.lo_out) v(xdet.xl) v(xdet.yh)
.tran 20n 295u 0 20n

.control
run

* ladder and idle current, awake and inside the window
meas tran vcm_v    avg v(vcm)                  from=20u to=30u
meas tran hi_v     avg v(xdet.out_hi)          from=20u to=30u
meas tran ladlo_v  avg v(xdet.out_lo)          from=20u to=30u
meas tran idet_a   avg i(vmeas_det)            from=20u to=30u
meas tran trip_idle max v(trip)                from=10u to=30u

* thresholds: OUTP up and OUTN down, then the reverse
let swing_p = v(outp) - v(vcm)
let swing_n = v(outn) - v(vcm)
meas tran t_hi_p   when v(xdet.hi_out)=$&vhalf fall=1 td=30u
meas tran t_lo_n   when v(xdet.lo_out)=0.3 fall=1 td=30u
meas tran t_hi_n   when v(xdet.hi_out)=$&vhalf fall=1 td=100u
meas tran t_lo_p   when v(xdet.lo_out)=0.3 fall=1 td=100u
meas tran vp_hi    find swing_p at=t_hi_p
meas tran vn_lo    find swing_n at=t_lo_n
meas tran vn_hi    find swing_n at=t_hi_n
meas tran vp_lo    find swing_p at=t_lo_p

* 0.5 us excursion, shorter than the filter at every corner
meas tran trip_short max v(trip)               from=178u to=188u

* filter time for a held excursion, each direction
meas tran t_trip_p when v(trip)=$&vhalf rise=1 td=190u
meas tran t_trip_n when v(trip)=$&vhalf rise=1 td=220u
meas tran t_clear  when v(trip)=$&vhalf fall=1 td=230.1u

* held excursion during the analog reset
meas tran trip_reset max v(trip)               from=252u to=265u

* power-down
meas tran ipd_a    avg i(vmeas_det)            from=280u to=295u

let idet_ua       = idet_a * 1e6
let ipd_na        = ipd_a * 1e9
let window_hi_mv  = (hi_v - vcm_v) * 1e3
let window_lo_mv  = (vcm_v - ladlo_v) * 1e3
let outp_hi_mv    = vp_hi * 1e3
let outn_hi_mv    = vn_hi * 1e3
let outp_lo_mv    = -vp_lo * 1e3
let outn_lo_mv    = -vn_lo * 1e3
let filter_p_us   = (t_trip_p - 190.1u) * 1e6
let filter_n_us   = (t_trip_n - 220.1u) * 1e6
let clear_us      = (t_clear - 230.1u) * 1e6
echo "vcm = $&vcm_v"
echo "window_hi_mv = $&window_hi_mv"
echo "window_lo_mv = $&window_lo_mv"
echo "outp_hi_mv = $&outp_hi_mv"
echo "outn_hi_mv = $&outn_hi_mv"
echo "outp_lo_mv = $&outp_lo_mv"
echo "outn_lo_mv = $&outn_lo_mv"
echo "trip_idle = $&trip_idle"
echo "trip_short = $&trip_short"
echo "filter_p_us = $&filter_p_us"
echo "filter_n_us = $&filter_n_us"
echo "clear_us = $&clear_us"
echo "trip_reset = $&trip_reset"
echo "idet_ua = $&idet_ua"
echo "ipd_na = $&ipd_na"
.endc

.end
