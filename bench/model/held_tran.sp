* held_tran.sp : held loop, full-scale plateaus and overload in transient
* ==========================================================================

* Kit header, cells and the schematic front leaves are prepended by
* scripts/model_bench.tcl, which also sets vcm.

.param vgate={0.85*vdd}
.param vfs=30m vover=150m tedge=100n
.param t1=40u t2=90u t3=140u t4=190u t5=240u t6=300u t7=360u

* --------------------------------------------------------------------------
* Supply, bias and logic levels
* --------------------------------------------------------------------------

Vsup   vdd   0     {vdd}
Vbref  vbref 0     {vdd}
Iref   bref  0     1u
XMbr   bref  bref  vbref vbref sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XMbo   ibias bref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xbias  ibias en enb vref vcmr ibo ibp vdd 0 bias

Ven    en    0     {vdd}
Venb   enb   0     0
Vp1    p1    0     {vdd}
Vp1b   p1b   0     0
Vp2    p2    0     0
Vp2b   p2b   0     {vdd}
Vrst   rst   0     0
Vrstb  rstb  0     {vdd}
Vrrst  rrst  0     {vdd}
Vrrstb rrstb 0     0
Vrs    rs    0     {vdd}
Vrsb   rsb   0     0

* --------------------------------------------------------------------------
* Shunt through 10 ohm per side
* --------------------------------------------------------------------------

* 0, +FS, 0, -FS, 0, each 50 us, then overload both ways for 60 us
Vinp   inps  0     pwl(0 {vcm} {t1} {vcm} {t1+tedge} {vcm+vfs/2} {t2} {vcm+vfs/2} {t2+tedge} {vcm}
+                      {t3} {vcm} {t3+tedge} {vcm-vfs/2} {t4} {vcm-vfs/2} {t4+tedge} {vcm}
+                      {t5} {vcm} {t5+tedge} {vcm+vover/2} {t6} {vcm+vover/2} {t6+tedge} {vcm-vover/2})
Vinn   inns  0     pwl(0 {vcm} {t1} {vcm} {t1+tedge} {vcm-vfs/2} {t2} {vcm-vfs/2} {t2+tedge} {vcm}
+                      {t3} {vcm} {t3+tedge} {vcm+vfs/2} {t4} {vcm+vfs/2} {t4+tedge} {vcm}
+                      {t5} {vcm} {t5+tedge} {vcm-vover/2} {t6} {vcm-vover/2} {t6+tedge} {vcm+vover/2})
Rinp   inps  inp   10
Rinn   inns  inn   10

* --------------------------------------------------------------------------
* Input chopper held in phase 1
* --------------------------------------------------------------------------

* The gates get no DC drive through their coupling capacitors, so each one
* is biased from a source through 1 Gohm.
Vh1    h1    0     0
Vh2    h2    0     0
Vhr    hr    0     0
Vhrb   hrb   0     0
Rgp1   gp1   bgp1  1G
Rgp2   gp2   bgp2  1G
Rgn1   gn1   bgn1  1G
Rgn2   gn2   bgn2  1G
Rgr    gr    bgr   1G
Rgrb   grb   bgrb  1G
Vgp1   bgp1  0     {vcm+vgate}
Vgp2   bgp2  0     {vcm}
Vgn1   bgn1  0     {vcm+vgate}
Vgn2   bgn2  0     {vcm}
Vgr    bgr   0     {vcm}
Vgrb   bgrb  0     {vcm+vgate}
xchv   inp inn cp cn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb 0 chop_hv

* --------------------------------------------------------------------------
* Bridge, bias network, opamp and feedback chopper
* --------------------------------------------------------------------------

xcap   cp cn fp fn vgp vgn 0 cap_bridge
xpr    vgp vgn vref rst rstb ibp vdd 0 pseudo_res
xpair  vgp vgn s1 dp1 dn1 ota_pair
xamp   s1 dp1 dn1 outp outn p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcmr vdd 0 crux_opamp
Coutp  outp  0     20p
Coutn  outn  0     20p
xchfb  outn outp fp fn p1 p1b p2 p2b rst rstb vcmr vdd 0 chop_lv

* The loop starts from its operating point and not from a reset release,
* because the reset switches leave vgp and vgn 35 mV low at ss_cold, which
* took 0.2 % off the gain and recovers only over seconds. 1e14 ohm across
* each Cfb gives the operating point a DC path, with a 20 s time constant.
Rdcp   fp    vgp   1e14
Rdcn   fn    vgn   1e14

.nodeset v(gp1)={vcm+vgate} v(gn1)={vcm+vgate} v(grb)={vcm+vgate}
.nodeset v(gp2)={vcm} v(gn2)={vcm} v(gr)={vcm}
.option itl1=5000 itl2=500
.save outp outn inps inns

.control
tran 20n 360u
let vod = v(outp) - v(outn)
let vid = v(inps) - v(inns)
set wr_singlescale
set wr_vecnames
wrdata held.dat vod vid
.endc
.end
