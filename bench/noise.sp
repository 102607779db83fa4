* crux-shunt input noise: unchopped loop in phase 1 plus switch resistance

.include ../spice/crux_opamp.spice
* The schematic leaves of the front end, because the kit gives an on
* g5v0d10v5 switch negative noise and the drawn cell holds the switches.
.include ../build/xschem/chop_hv.spice
.include ../build/xschem/cap_bridge.spice
.include ../build/xschem/ota_pair.spice
.include held.inc

.param vcm=2.5

* signal path with the input chopper left out, because the kit gives an on
* g5v0d10v5 switch negative thermal noise
Vinp   inps  0     dc {vcm} ac 1
Vinn   inns  0     {vcm}
Rinp   inps  cp    10
Rinn   inns  cn    10
xcap   cp cn fp fn vgp vgn 0 cap_bridge
xpr    vgp vgn vref rst rstb ibp vdd 0 pseudo_res
xpair  vgp vgn s1 dp1 dn1 ota_pair
xamp   s1 dp1 dn1 outp outn p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcmr vdd 0 crux_opamp
Coutp  outp  0     20p
Coutn  outn  0     20p
xchfb  outn outp fp fn p1 p1b p2 p2b rst rstb vcmr vdd 0 chop_lv

* The held loop has no DC path through Cfb, so the operating point is that
* of an open-loop opamp and often fails to converge. 100 Gohm across each
* Cfb closes it at DC and adds about 0.1 nV/rtHz at 100 kHz.
Rdcp   fp    vgp   100G
Rdcn   fn    vgn   100G

* held input chopper at the same common mode, about 1 uA through each
* on-switch from a node 0.1 V below
Vswp   swps  0     {vcm}
Vswn   swns  0     {vcm}
Rswp   swps  inp   10
Rswn   swns  inn   10
xchv   inp inn swcp swcn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb 0 chop_hv
Vlow   swlo  0     {vcm-0.1}

Rlp    swcp  swlo  100k
Rln    swcn  swlo  100k

* More Newton iterations for the operating point; the gmin steps then find
* it at every corner.
.option itl1=5000 itl2=500

.control
op
let vgs_on_p1 = v(gp1) - v(inp)
let vth_on_p1 = @m.xchv.xmp1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vgs_on_n1 = v(gn1) - v(inn)
let vth_on_n1 = @m.xchv.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let ron_p = (v(inp) - v(swcp)) / ((v(swcp) - v(swlo)) / 100k)
let ron_n = (v(inn) - v(swcn)) / ((v(swcn) - v(swlo)) / 100k)
* The bench sets every off gate equal to its source, so only the on
* switches carry a margin that can fail.
print vgs_on_p1 vth_on_p1 vgs_on_n1 vth_on_n1 ron_p ron_n > op.txt

set wr_singlescale
set wr_vecnames
noise v(outp,outn) vinp dec 40 1k 1meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc

.end
