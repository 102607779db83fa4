* loop_ac.sp : held loop, bridge division, loop gain and noise floor
* ==========================================================================

* Kit header, cells and the schematic front leaves are prepended by
* scripts/model_bench.tcl, which also sets vcm.

.include ../held.inc

* --------------------------------------------------------------------------
* Signal path, input chopper left out
* --------------------------------------------------------------------------

* The kit gives an on g5v0d10v5 switch negative thermal noise, so the
* shunt drives the Cin plates through its 10 ohm alone.
Vinp   inps  0     dc {vcm} ac 0
Vinn   inns  0     dc {vcm} ac 0
Rinp   inps  cp    10
Rinn   inns  cn    10

xcap   cp cn fp fn vgp vgn 0 cap_bridge
xpr    vgp vgn vref rst rstb ibp vdd 0 pseudo_res
xpair  vgp vgn s1 dp1 dn1 ota_pair
xamp   s1 dp1 dn1 dop don p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcmr vdd 0 crux_opamp
Coutp  dop   0     20p
Coutn  don   0     20p

* --------------------------------------------------------------------------
* Loop break at the outputs, double injection
* --------------------------------------------------------------------------

Vdp    dop   jop   0
Vdn    don   jon   0
Vxp    mfp   jop   dc 0 ac 0
Vxn    mfn   jon   dc 0 ac 0
Ixp    0     mfp   dc 0 ac 0
Ixn    0     mfn   dc 0 ac 0
Vlp    mfp   lfp   0
Vln    mfn   lfn   0

xchfb  lfn lfp fp fn p1 p1b p2 p2b rst rstb vcmr vdd 0 chop_lv

* 100 Gohm across each Cfb gives the held loop a DC path and leaves it
* unchanged above about 8 Hz.
Rdcp   fp    vgp   100G
Rdcn   fn    vgn   100G

.option itl1=5000 itl2=500

.control
op
let vout_cm = (v(dop) + v(don)) / 2
let vref_dc = v(vref)
print vout_cm vref_dc > op.txt

* opamp DC gain: the series source at the break moves the output by 0.2 V
* each way, with tight tolerances because vg moves by microvolts
option reltol=1e-7 vntol=1e-12
alter vxp dc = 0.1
alter vxn dc = -0.1
op
let vod = v(dop) - v(don)
let vg = v(vgp) - v(vgn)
print vod vg > dc_low.txt
alter vxp dc = -0.1
alter vxn dc = 0.1
op
let vod = v(dop) - v(don)
let vg = v(vgp) - v(vgn)
print vod vg > dc_high.txt
alter vxp dc = 0
alter vxn dc = 0
option reltol=1e-4 vntol=1e-6
op

set wr_singlescale
set wr_vecnames

* bridge: shunt drive, loop closed
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter @vinn[acphase] = 180
ac lin 2 1k 1.01k
let gre = real(v(vgp) - v(vgn))
let gim = imag(v(vgp) - v(vgn))
let cre = real(v(cp) - v(cn))
let cim = imag(v(cp) - v(cn))
let fre = real(v(fp) - v(fn))
let fim = imag(v(fp) - v(fn))
wrdata bridge_input.dat gre gim cre cim fre fim
alter vinp acmag = 0
alter vinn acmag = 0

* bridge and loop gain: series voltage at the break
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter @vxn[acphase] = 180
ac lin 2 1k 1.01k
let gre = real(v(vgp) - v(vgn))
let gim = imag(v(vgp) - v(vgn))
let cre = real(v(cp) - v(cn))
let cim = imag(v(cp) - v(cn))
let fre = real(v(fp) - v(fn))
let fim = imag(v(fp) - v(fn))
wrdata bridge_feedback.dat gre gim cre cim fre fim

ac dec 20 10 100meg
let tvre = real(-(v(jop) - v(jon)) / (v(mfp) - v(mfn)))
let tvim = imag(-(v(jop) - v(jon)) / (v(mfp) - v(mfn)))
wrdata loop_voltage.dat tvre tvim
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter @ixn[acphase] = 180
ac dec 20 10 100meg
let tire = real(-(i(vdp) - i(vdn)) / (i(vlp) - i(vln)))
let tiim = imag(-(i(vdp) - i(vdn)) / (i(vlp) - i(vln)))
wrdata loop_current.dat tire tiim
alter ixp acmag = 0
alter ixn acmag = 0

* input-referred noise, 10 ohm sources included
alter vinp acmag = 1
noise v(dop,don) vinp dec 40 1k 1meg
setplot previous
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc
.end
