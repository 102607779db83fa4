* crux-shunt loop gains with the choppers held in phase 1

.include ../spice/crux_opamp.spice

.param vcm=2.5
.param vgate={0.85*vdd}

* --------------------------------------------------------------------------
* Held amplifier with its three loops brought out
* --------------------------------------------------------------------------

* The chopper gates get no DC drive through their coupling capacitors, so
* each one is biased from a bench source through 1 Gohm. The RRL integrator
* is held in reset, because its demodulator would otherwise act as ordinary
* feedback and add phase lead that the chopped loop does not have.
.subckt held_loop outp outn fbp fbn cmod cmol cm1d cm1l vdd

* bias mirror, reference on its own bench supply
Vbref  vbref 0     {vdd}
Iref   bref  0     1u
XMbr   bref  bref  vbref vbref sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XMbo   ibias bref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
xbias  ibias en enb vref vcmr ibo ibp vdd 0 bias

* logic levels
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

* shunt at the common mode through 10 ohm per side
Vinp   inps  0     {vcm}
Vinn   inns  0     {vcm}
Rinp   inps  inp   10
Rinn   inns  inn   10

* input chopper held in phase 1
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

* bridge, bias network, opamp and feedback chopper
xcap   cp cn fp fn vgp vgn 0 cap_bridge
xpr    vgp vgn vref rst rstb ibp vdd 0 pseudo_res
xamp   vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb en enb ibo vcmr vdd 0
+      cmod cmol cm1d cm1l crux_opamp_open
Coutp  outp  0     20p
Coutn  outn  0     20p
xchfb  fbn fbp fp fn p1 p1b p2 p2b rst rstb vcmr vdd 0 chop_lv
.ends held_loop

* crux_opamp with its two CM control nets brought out; keep the instances
* in step with spice/crux_opamp.spice
.subckt crux_opamp_open vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb en enb ibo vcm VDD VSS
+ cmod cmol cm1d cm1l
xpair  vgp vgn s1 dp1 dn1 ota_pair
xs1    s1 dp1 dn1 d1p d1n cm1l ibo nb ibr en enb VDD VSS ota_stage1
xchout d1p d1n m1p m1n p1 p1b p2 p2b VSS VDD vcm VDD VSS chop_lv
xs2    m1p m1n lp ln cm1d cmol vcm ibo nb en enb VDD VSS ota_stage2
xout   m1p m1n lp ln outp outn rst rstb nb en enb VDD VSS ota_out
xcmfb  outp outn vcm cmod nb en VDD VSS ota_cmfb
xrrl   outp outn d1n d1p p1 p1b p2 p2b rrst rrstb ibr VDD VSS rrl
.ends crux_opamp_open

* --------------------------------------------------------------------------
* Loop probes
* --------------------------------------------------------------------------

* Each loop is probed by a series voltage source at a net whose load is a
* capacitor or a gate, far above the driving impedance, so one injection
* gives the loop gain. A run drives one source and leaves the others at 0.
Vsup   vdd   0     {vdd}
xamp   aop aon afp afn acmod acmol acm1d acm1l vdd held_loop
Vxp    afp   aop   dc 0 ac 0.5
Vxn    afn   aon   dc 0 ac 0.5 180
Vxc    acmol acmod dc 0 ac 0
Vx1    acm1l acm1d dc 0 ac 0

* Start the operating point with the held gates at their bias, because at
* ff_hot Newton does not find it from zero and the transient fallback
* leaves the 1 Gohm gate nodes far from their sources.
.nodeset v(xamp.gp1)={vcm+vgate} v(xamp.gn1)={vcm+vgate} v(xamp.grb)={vcm+vgate}
.nodeset v(xamp.gp2)={vcm} v(xamp.gn2)={vcm} v(xamp.gr)={vcm}

* A shunt of 1 Tohm on every node and more Newton iterations let the
* operating point converge at ff_hot; the shunts add well under 0.1 % of the
* pseudo-resistor noise.
.option rshunt=1e12 itl1=1000

.control
op
let vgs_on_p1 = v(xamp.gp1) - v(xamp.inp)
let vth_on_p1 = @m.xamp.xchv.xmp1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vgs_on_n1 = v(xamp.gn1) - v(xamp.inn)
let vth_on_n1 = @m.xamp.xchv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vgs_off_p2 = v(xamp.gp2) - v(xamp.inp)
let vgs_off_n2 = v(xamp.gn2) - v(xamp.inn)
let vgs_off_r = v(xamp.gr) - v(xamp.inn)
print vgs_on_p1 vth_on_p1 vgs_on_n1 vth_on_n1 vgs_off_p2 vgs_off_n2 vgs_off_r > op.txt

set wr_singlescale
set wr_vecnames

* differential loop
ac dec 20 10 100meg
let t = -(v(aop) - v(aon)) / (v(afp) - v(afn))
let tre = real(t)
let tim = imag(t)
wrdata loop_diff.dat tre tim

* output CM loop
alter vxp acmag = 0
alter vxn acmag = 0
alter vxc acmag = 1
ac dec 20 10 100meg
let t = -v(acmod) / v(acmol)
let tre = real(t)
let tim = imag(t)
wrdata loop_cm.dat tre tim

* first-stage CM loop
alter vxc acmag = 0
alter vx1 acmag = 1
ac dec 20 10 100meg
let t = -v(acm1d) / v(acm1l)
let tre = real(t)
let tim = imag(t)
wrdata loop_cm1.dat tre tim
.endc

.end
