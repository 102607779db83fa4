* crux-shunt loop gains with the choppers held in phase 1

.include ../spice/crux_opamp.spice
* The schematic leaves of the front end, because the held chopper's gates
* are biased from the bench and are inner nets of the drawn cell.
.include ../build/xschem/chop_hv.spice
.include ../build/xschem/cap_bridge.spice
.include ../build/xschem/ota_pair.spice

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
Vrs    rs    0     {vdd}
Vrsb   rsb   0     0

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
xamp   vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcmr vdd 0
+      cmod cmol cm1d cm1l crux_opamp_open
Coutp  outp  0     20p
Coutn  outn  0     20p
xchfb  fbn fbp fp fn p1 p1b p2 p2b rst rstb vcmr vdd 0 chop_lv

* The held loop has no DC path through Cfb, so its differential output would
* sit wherever the offsets put it. 100 Gohm across each Cfb closes the loop
* at DC and leaves it unchanged above about 8 Hz.
Rdcp   fp    vgp   100G
Rdcn   fn    vgn   100G
.ends held_loop

* crux_opamp with its two CM control nets brought out; keep the instances
* in step with spice/crux_opamp.spice
.subckt crux_opamp_open vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcm VDD VSS
+ cmod cmol cm1d cm1l
xpair  vgp vgn s1 dp1 dn1 ota_pair
xs1    s1 dp1 dn1 d1p d1n cm1l ibo nb ibr en enb VDD VSS ota_stage1
xchout d1p d1n m1p m1n p1 p1b p2 p2b VSS VDD vcm VDD VSS chop_lv
xs2    m1p m1n lp ln cm1d cmol vcm ibo nb en enb VDD VSS ota_stage2
xout   m1p m1n lp ln outp outn rst rstb nb en enb VDD VSS ota_out
xcmfb  outp outn vcm cmod nb en VDD VSS ota_cmfb
xrrl   outp outn d1n d1p p1 p1b p2 p2b rrst rrstb rs rsb ibr VDD VSS rrl
.ends crux_opamp_open

* --------------------------------------------------------------------------
* Loop probes
* --------------------------------------------------------------------------

* Every loop is broken at one net and measured by double injection: a run
* with a series voltage and a run with a shunt current at the same place,
* combined as T = (Tv Ti - 1) / (Tv + Ti + 2), so no break needs to be of
* high impedance. Ammeters Vd* sit on the driver side, Vl* on the load side.
Vsup   vdd   0     {vdd}
xamp   dop don lfp lfn dcmo lcmo dcm1 lcm1 vdd held_loop

* differential loop, at the opamp outputs
Vdp    dop   jop   0
Vdn    don   jon   0
Vxp    mfp   jop   dc 0 ac 0.5
Vxn    mfn   jon   dc 0 ac 0.5 180
Ixp    0     mfp   dc 0 ac 0
Ixn    0     mfn   dc 0 ac 0
Vlp    mfp   lfp   0
Vln    mfn   lfn   0

* output CM loop, at the ota_cmfb output
Vdc    dcmo  jcmo  0
Vxc    mcmo  jcmo  dc 0 ac 0
Ixc    0     mcmo  dc 0 ac 0
Vlc    mcmo  lcmo  0

* first-stage CM loop, at its control node
Vd1    dcm1  jcm1  0
Vx1    mcm1  jcm1  dc 0 ac 0
Ix1    0     mcm1  dc 0 ac 0
Vl1    mcm1  lcm1  0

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

* The bench sets every off gate equal to its source, so only the on
* switches carry a margin that can fail.
let vgs_on_p1 = v(xamp.gp1) - v(xamp.inp)
let vth_on_p1 = @m.xamp.xchv.xmp1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vgs_on_n1 = v(xamp.gn1) - v(xamp.inn)
let vth_on_n1 = @m.xamp.xchv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let out_diff = v(dop) - v(don)
print vgs_on_p1 vth_on_p1 vgs_on_n1 vth_on_n1 > op.txt
print out_diff > dc.txt

set wr_singlescale
set wr_vecnames

* differential loop
ac dec 20 10 100meg
let tv = -(v(jop) - v(jon)) / (v(mfp) - v(mfn))
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter @ixn[acphase] = 180
ac dec 20 10 100meg
let ti = -(i(vdp) - i(vdn)) / (i(vlp) - i(vln))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata loop_diff.dat tre tim
alter ixp acmag = 0
alter ixn acmag = 0

* output CM loop
alter vxc acmag = 1
ac dec 20 10 100meg
let tv = -v(jcmo) / v(mcmo)
alter vxc acmag = 0
alter ixc acmag = 1
ac dec 20 10 100meg
let ti = -i(vdc) / i(vlc)
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata loop_cm.dat tre tim
alter ixc acmag = 0

* first-stage CM loop
alter vx1 acmag = 1
ac dec 20 10 100meg
let tv = -v(jcm1) / v(mcm1)
alter vx1 acmag = 0
alter ix1 acmag = 1
ac dec 20 10 100meg
let ti = -i(vd1) / i(vl1)
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let tre = real(t)
let tim = imag(t)
wrdata loop_cm1.dat tre tim
.endc

.end
