* ==========================================================================
* held.inc : front end held in phase 1 for the small-signal benches
* ==========================================================================

* The chopper gates get no DC drive through their coupling capacitors, so
* each one is biased from a bench source through 1 Gohm.
.param vgate={0.85*vdd}

* supply and bias mirror, reference on its own bench supply
Vsup   vdd   0     {vdd}
Vbref  vbref 0     {vdd}
Iref   bref  0     1u
XMbr   bref  bref  vbref vbref sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XMbo   ibias bref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xbias  ibias en enb vref vcmr ibo ibp vdd 0 bias

* logic levels: awake, phase 1, resets released, RRL integrator held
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

* held input chopper, used for its operating point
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
