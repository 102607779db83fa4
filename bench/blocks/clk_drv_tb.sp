* clk_drv_tb.sp : clock driver with the converted sequencer, power-down and wake

.include ../../build/seq/seq.spice

* --------------------------------------------------------------------------
* Supply, PD and CLK
* --------------------------------------------------------------------------

vdd   vdd_src 0 {vdd}
vmeas vdd_src vdd 0

* PD high for 20 us, then released
vpd  pd_src  0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rpd  pd_src  pd 1k

* 1.6 MHz through 1 kohm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 310.5n 625n)
rclk clk_src clk 1k

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------

xclk clk pd ch rst_bias rst_hv rst_rrl rdy smp vddl sclk srst p1 p1b p2 p2b g1 g1b g2 g2b
+    h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb ready_out vdd 0 clk_drv
xseq sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl 0 seq

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* HV coupling capacitors
ch1  h1  0 2p
ch2  h2  0 2p
chr  hr  0 1p
chrb hrb 0 1p

* transmission-gate gates in chop_lv and rrl
cp1  p1  0 40f
cp1b p1b 0 40f
cp2  p2  0 40f
cp2b p2b 0 40f
cg1  g1  0 20f
cg1b g1b 0 20f
cg2  g2  0 20f
cg2b g2b 0 20f

* RRL hold gates and their wiring
crs  rs  0 10f
crsb rsb 0 10f

* reset and enable lines across the macro
crst   rst   0 100f
crstb  rstb  0 100f
crrst  rrst  0 50f
crrstb rrstb 0 50f
cen    en    0 100f
cenb   enb   0 100f
cready ready_out 0 100f

.save v(vdd) v(vddl) v(xclk.vddh) v(srst) v(rst) v(ch) v(p1) v(p2) v(g1) v(g2) v(h1) v(h2) v(ready_out) i(vmeas)
* The kit flip-flops miscount in ngspice at the default trtol (seen with
* steps of 2 and 10 ns), so the truncation error is held tighter.
.option trtol=1
.tran 10n 115u

.control
run
let half = 0.5 * v(vdd)[0]
let low  = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* Power-down with CLK running
meas tran ipd_a     avg i(vmeas)  from=5u  to=19u
meas tran vddl_pd   max v(vddl)   from=5u  to=19u

* Release
meas tran t_srst    when v(srst)=$&half      fall=1 td=20u
meas tran t_rst     when v(rst)=$&half       fall=1 td=20u
meas tran t_ch      when v(ch)=$&half        rise=1 td=20u
meas tran t_ready   when v(ready_out)=$&half rise=1 td=20u

* Awake, chopping
meas tran idd_a     avg i(vmeas)  from=60u to=110u
meas tran vddl_on   avg v(vddl)   from=60u to=110u
meas tran vddl_min  min v(vddl)   from=60u to=110u
meas tran vddh_min  min v(xclk.vddh) from=60u to=110u

* Phases, one period after the release
meas tran nov_p12   trig v(p1) val=$&half fall=1 td=60u targ v(p2) val=$&half rise=1 td=60u
meas tran nov_p21   trig v(p2) val=$&half fall=1 td=60u targ v(p1) val=$&half rise=1 td=60u
meas tran nov_h12   trig v(h1) val=$&half fall=1 td=60u targ v(h2) val=$&half rise=1 td=60u
meas tran nov_h21   trig v(h2) val=$&half fall=1 td=60u targ v(h1) val=$&half rise=1 td=60u
meas tran skew_r    trig v(g1) val=$&half rise=1 td=60u targ v(h1) val=$&half rise=1 td=60u
meas tran skew_f    trig v(g1) val=$&half fall=1 td=60u targ v(h1) val=$&half fall=1 td=60u
meas tran h1_rise   trig v(h1) val=$&low  rise=1 td=60u targ v(h1) val=$&high rise=1 td=60u

let idd_ua           = idd_a * 1e6
let ipd_na           = ipd_a * 1e9
let srst_release_us  = (t_srst - 20u) * 1e6
let rst_release_us   = (t_rst - 20u) * 1e6
let first_ch_us      = (t_ch - 20u) * 1e6
let ready_us         = (t_ready - 20u) * 1e6
let nov_ns           = 1e9 * min(nov_p12, nov_p21)
let hnov_ns          = 1e9 * min(nov_h12, nov_h21)
let skew_rise_ns     = 1e9 * skew_r
let skew_fall_ns     = 1e9 * skew_f
let h1_edge_ns       = 1e9 * h1_rise
echo "idd_ua = $&idd_ua"
echo "ipd_na = $&ipd_na"
echo "vddl_pd = $&vddl_pd"
echo "vddl_on = $&vddl_on"
echo "vddl_min = $&vddl_min"
echo "vddh_min = $&vddh_min"
echo "srst_release_us = $&srst_release_us"
echo "rst_release_us = $&rst_release_us"
echo "first_ch_us = $&first_ch_us"
echo "ready_us = $&ready_us"
echo "nov_ns = $&nov_ns"
echo "hnov_ns = $&hnov_ns"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "h1_edge_ns = $&h1_edge_ns"
.endc

.end
