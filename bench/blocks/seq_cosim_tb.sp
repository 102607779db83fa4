* seq_cosim_tb.sp : converted and co-simulated sequencer side by side

.include ../../build/seq/seq.spice
.include ../../spice/crux_shunt_cosim.spice

* --------------------------------------------------------------------------
* Supply, PD and CLK
* --------------------------------------------------------------------------

vdd   vdd_src 0 {vdd}
vmeas vdd_src vdd 0

vpd   pd_src  0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rpd   pd_src  pd 1k

vclk  clk_src 0 pulse(0 {vdd} 0 2n 2n 310.5n 625n)
rclk  clk_src clk 200

* --------------------------------------------------------------------------
* Blocks
* --------------------------------------------------------------------------

* The transistor cells drive clk_drv. The Icarus model reads the same
* sclk, srst and vddl and drives loads of its own.
xclk  clk pd ch rst_bias rst_hv rst_rrl rdy smp 0 vddl sclk srst p1 p1b p2 p2b g1 g1b g2 g2b
+     h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb ready_out vdd 0 clk_drv
xseq  sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl 0 seq
xcos  sclk srst ch_m rst_bias_m rst_hv_m rst_rrl_m ready_m smp_m vddl 0 logic_cosim

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------

* clk_drv outputs
ch1    h1    0 2p
ch2    h2    0 2p
chr    hr    0 1p
chrb   hrb   0 1p
cp1    p1    0 40f
cp1b   p1b   0 40f
cp2    p2    0 40f
cp2b   p2b   0 40f
cg1    g1    0 20f
cg1b   g1b   0 20f
cg2    g2    0 20f
cg2b   g2b   0 20f
crst   rst   0 100f
crstb  rstb  0 100f
crrst  rrst  0 50f
crrstb rrstb 0 50f
cen    en    0 100f
cenb   enb   0 100f
crs    rs    0 10f
crsb   rsb   0 10f
cready ready_out 0 100f

* clk_drv inputs seen by the model outputs
cm_ch    ch_m       0 5f
cm_bias  rst_bias_m 0 5f
cm_hv    rst_hv_m   0 5f
cm_rrl   rst_rrl_m  0 5f
cm_ready ready_m    0 5f
cm_smp   smp_m      0 5f

.save v(vdd) v(sclk) v(srst) v(vddl) v(ch) v(rst_bias) v(rst_hv) v(rst_rrl) v(rdy)
+     v(ch_m) v(rst_bias_m) v(rst_hv_m) v(rst_rrl_m) v(ready_m)
.tran 10n 30u

* --------------------------------------------------------------------------
* Edge times
* --------------------------------------------------------------------------

* Measures sit in the control section, since ngspice does not hand .meas
* results to later let lines.
.control
run

let half = v(vdd)[0] * 0.5
let low  = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

meas tran ch_cells    when v(ch)=$&half         rise=1 td=5u
meas tran ch_cosim    when v(ch_m)=$&half       rise=1 td=5u
meas tran hv_cells    when v(rst_hv)=$&half     rise=1 td=5u
meas tran hv_cosim    when v(rst_hv_m)=$&half   rise=1 td=5u
meas tran bias_cells  when v(rst_bias)=$&half   fall=1 td=5u
meas tran bias_cosim  when v(rst_bias_m)=$&half fall=1 td=5u
meas tran rrl_cells   when v(rst_rrl)=$&half    fall=1 td=5u
meas tran rrl_cosim   when v(rst_rrl_m)=$&half  fall=1 td=5u
meas tran ch_edge     trig v(ch) val=$&low rise=1 td=10u targ v(ch) val=$&high rise=1 td=10u

* outputs of the model while vddl is off
let outputs_m = v(ch_m) + v(rst_bias_m) + v(rst_hv_m) + v(rst_rrl_m) + v(ready_m)
meas tran pd_outputs max outputs_m from=0.2u to=4.8u

let ch_us         = (ch_cells - 5u) * 1e6
let rst_hv_us     = (hv_cells - 5u) * 1e6
let rst_bias_us   = (bias_cells - 5u) * 1e6
let ch_diff_ns    = (ch_cosim - ch_cells) * 1e9
let hv_diff_ns    = (hv_cosim - hv_cells) * 1e9
let bias_diff_ns  = (bias_cosim - bias_cells) * 1e9
let rrl_diff_ns   = (rrl_cosim - rrl_cells) * 1e9
let ch_rise_ns    = ch_edge * 1e9
let pd_outputs_mv = pd_outputs * 1e3
echo "ch_us = $&ch_us"
echo "rst_hv_us = $&rst_hv_us"
echo "rst_bias_us = $&rst_bias_us"
echo "ch_diff_ns = $&ch_diff_ns"
echo "hv_diff_ns = $&hv_diff_ns"
echo "bias_diff_ns = $&bias_diff_ns"
echo "rrl_diff_ns = $&rrl_diff_ns"
echo "ch_rise_ns = $&ch_rise_ns"
echo "pd_outputs_mv = $&pd_outputs_mv"
.endc

.end
