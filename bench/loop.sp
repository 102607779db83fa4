* crux-shunt loop gains with the choppers held in phase 1

.include ../spice/crux_opamp.spice
.include held.inc

.param vcm=2.5

* shunt at the common mode through 10 ohm per side
Vinp   inps  0     {vcm}
Vinn   inns  0     {vcm}
Rinp   inps  inp   10
Rinn   inns  inn   10

xchv   inp inn cp cn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb 0 chop_hv
xcap   cp cn fp fn vgp vgn 0 cap_bridge
xpr    vgp vgn vref rst rstb ibp vdd 0 pseudo_res
xamp   vgp vgn outp outn p1 p1b p2 p2b rst rstb rrst rrstb en enb ibo vcmr vdd 0
+      cmod cmol cm1d cm1l crux_opamp_open
Coutp  outp  0     20p
Coutn  outn  0     20p

* differential loop opened between the outputs and CH_fb
Lbp    outp  fbp   1G
Lbn    outn  fbn   1G
Cip    fbp   injp  1
Cin    fbn   injn  1
Vip    injp  0     dc 0 ac 0.5
Vin    injn  0     dc 0 ac 0.5 180
xchfb  fbn fbp fp fn p1 p1b p2 p2b rst rstb vcmr vdd 0 chop_lv

* output and first-stage CM loops, opened at the control nets
Lcmo   cmod  cmol  1G
Ccmo   cmol  injc  1e-21
Vcmo   injc  0     dc 0 ac 1
Lcm1   cm1d  cm1l  1G
Ccm1   cm1l  inj1  1e-21
Vcm1   inj1  0     dc 0 ac 1

* Each run opens one loop. A closed break has its inductor shorted and its
* injection capacitor made negligible.
Rbp    outp  fbp   1m
Rbn    outn  fbn   1m
Rcmo   cmod  cmol  1m
Rcm1   cm1d  cm1l  1m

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

.control
op
let vgs_on_p1 = v(gp1) - v(inp)
let vth_on_p1 = @m.xchv.xmp1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vgs_on_n1 = v(gn1) - v(inn)
let vth_on_n1 = @m.xchv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vgs_off_p2 = v(gp2) - v(inp)
let vgs_off_n2 = v(gn2) - v(inn)
let vgs_off_r = v(gr) - v(inn)
print vgs_on_p1 vth_on_p1 vgs_on_n1 vth_on_n1 vgs_off_p2 vgs_off_n2 vgs_off_r > op.txt

set wr_singlescale
set wr_vecnames

* differential loop
alter rbp = 1e15
alter rbn = 1e15
ac dec 20 10 100meg
let t = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
let tre = real(t)
let tim = imag(t)
wrdata loop_diff.dat tre tim
alter rbp = 1m
alter rbn = 1m
alter cip = 1e-21
alter cin = 1e-21

* output CM loop
alter rcmo = 1e15
alter ccmo = 1
ac dec 20 10 100meg
let t = -v(cmod) / v(cmol)
let tre = real(t)
let tim = imag(t)
wrdata loop_cm.dat tre tim
alter rcmo = 1m
alter ccmo = 1e-21

* first-stage CM loop
alter rcm1 = 1e15
alter ccm1 = 1
ac dec 20 10 100meg
let t = -v(cm1d) / v(cm1l)
let tre = real(t)
let tim = imag(t)
wrdata loop_cm1.dat tre tim
.endc

.end
