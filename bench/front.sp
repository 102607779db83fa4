* crux-shunt drawn front end: chopping-phase offset on the virtual grounds

.param vcm=2.5
.param vdiff=1m
.param rsrc=10
.param rdrv=100
.param ibias=1u
.param t_release=2u
.param t_meas=10u
.param t_step=30u
.param t_stop=50u

* ------------------------------------------------------------------
* shunt: shorted until t_step, then a small differential input
* ------------------------------------------------------------------
vinp inps 0 pwl(0 {vcm} {t_step} {vcm} {t_step+100n} {vcm+vdiff/2})
vinn inns 0 pwl(0 {vcm} {t_step} {vcm} {t_step+100n} {vcm-vdiff/2})
rinp inps inp {rsrc}
rinn inns inn {rsrc}

* ------------------------------------------------------------------
* 1.8 V phases with 2 ns edges through the driver resistance
* ------------------------------------------------------------------
vh1  h1s  0 pulse(0 {vdd} {t_release+0.1u} 2n 2n 4.9u 10u)
vh2  h2s  0 pulse(0 {vdd} {t_release+5.1u} 2n 2n 4.9u 10u)
vhr  hrs  0 pwl(0 0 0.5u 0 {0.5u+2n} {vdd} {t_release} {vdd} {t_release+2n} 0)
vhrb hrbs 0 pwl(0 0 {t_release+50n} 0 {t_release+52n} {vdd})
rh1  h1s  h1  {rdrv}
rh2  h2s  h2  {rdrv}
rhr  hrs  hr  {rdrv}
rhrb hrbs hrb {rdrv}

* ------------------------------------------------------------------
* front end, pseudo-resistors and the Cfb plates at VCM
* ------------------------------------------------------------------
xdut inp inn h1 h2 hr hrb fp fn vgp vgn s dp dn 0 crux_front

vdd  vdd  0 {vdd}
vref vref 0 0.5
vrst rsts 0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
vrsb rsbs 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})
rrst rsts rst  {rdrv}
rrsb rsbs rstb {rdrv}
ipr  ibp  0    {ibias}
xpr  vgp vgn vref rst rstb ibp vdd 0 pseudo_res

vcmf vcmf 0 {vdd/2}
rfp  vcmf fp 1k
rfn  vcmf fn 1k

* ------------------------------------------------------------------
* stage-1-like load: PMOS tail and diode NMOS loads
* ------------------------------------------------------------------
itail tb 0 24u
xmtb  tb tb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4
xmt   s  tb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4
xmlp  dp dp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2
xmln  dn dn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2

.save v(vgp) v(vgn) v(h1)
.tran 2n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vd = v(vgp) - v(vgn)
wrdata front.dat vd v(h1)
.endc

.end
