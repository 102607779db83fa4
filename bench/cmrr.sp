* crux-shunt CMRR: wake at 0 V, power down, common mode to 5 V, wake again

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include ../spice/crux_shunt_cosim.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt_cosim

.param vcm_low=0
.param vcm_high=5
.param t_release=2u
.param t_first=105u
.param t_ramp=107u
.param t_second=119u
.param t_stop=222u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0 {t_first} 0 {t_first+2n} {vdd} {t_second} {vdd} {t_second+2n} 0)
Vinp   inps  0     pwl(0 {vcm_low} {t_ramp} {vcm_low} {t_ramp+10u} {vcm_high})
Vinn   inns  0     pwl(0 {vcm_low} {t_ramp} {vcm_low} {t_ramp+10u} {vcm_high})

.save v(xdut.rst_bias)
* Co-simulated sequencer: reltol 1e-3 and xtrtol 14 halve the time points of
* the 1e-4 and 7 that the transistor-sequencer benches keep; offset, gain and
* ripple of two mismatch draws moved by at most 0.03 uV, 0.003 % and 0.04 mV
* (doc/cpu_time.rst section 5).
.option reltol=1e-3
.tran 100n {t_stop}

.control
set xtrtol=14
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let rst_bias = v(xdut.rst_bias)
wrdata cmrr.dat vout v(ready) rst_bias
.endc

.end
