* crux-shunt offset, gain and ripple: wake at 0 mV, then +30 and -30 mV

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include ../spice/crux_shunt_cosim.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt_cosim

.param vcm=2.5
.param vfs=30m
.param t_release=2u
.param t_plus=105u
.param t_minus=165u
.param t_stop=234u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     pwl(0 {vcm} {t_plus} {vcm} {t_plus+200n} {vcm+vfs/2} {t_minus} {vcm+vfs/2} {t_minus+400n} {vcm-vfs/2})
Vinn   inns  0     pwl(0 {vcm} {t_plus} {vcm} {t_plus+200n} {vcm-vfs/2} {t_minus} {vcm-vfs/2} {t_minus+400n} {vcm+vfs/2})

.save v(xdut.rst_bias)
* Co-simulated sequencer: reltol 1e-3 and xtrtol 14 halve the time points of
* the 1e-4 and 7 that the transistor-sequencer benches keep; offset, gain and
* ripple of two mismatch draws moved by at most 0.03 uV, 0.003 % and 0.04 mV
* (doc/cpu_time.rst section 5).
.option reltol=1e-3
.tran 100n {t_stop}

* Raw points, no linearize: the chopping spikes are nanoseconds wide and
* a resampled grid would alias them into the period means.
.control
set xtrtol=14
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let rst_bias = v(xdut.rst_bias)
wrdata dc.dat vout v(ready) rst_bias
.endc

.end
