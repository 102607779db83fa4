* crux-shunt wake-up: +30 mV held through power-down, release, settle

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt

.param vcm=2.5
.param vin=30m
.param t_release=20u
.param t_stop=135u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     {vcm+vin/2}
Vinn   inns  0     {vcm-vin/2}

.save v(xdut.rst_bias) v(xdut.xcore.rst)
* A 10 ns step limit, because after a step of 60 to 80 ns onto a clock
* breakpoint the trapezoidal rule flips the transistor flip-flops of the
* sequencer before their clock moves, and the counter loses counts.
.tran 100n {t_stop} 0 10n

* Raw points, no linearize: the supply current is mostly nanosecond edges,
* and the chopping spikes would alias into the period means.
.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let isup = i(vidd) + i(vib)
let vgdiff = v(xdut.xcore.vgp) - v(xdut.xcore.vgn)
let rst_bias = v(xdut.rst_bias)
let rst = v(xdut.xcore.rst)
wrdata wake.dat vout vocm v(ready) isup vgdiff rst_bias rst
.endc

.end
