* crux-shunt CMRR: wake at 0 V, power down, common mode to 5 V, wake again

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include ../spice/crux_shunt_cosim.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt_cosim

.param vcm_low=0
.param vcm_high=5
.param t_release=2u
.param t_first=60u
.param t_ramp=62u
.param t_second=75u
.param t_stop=125u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0 {t_first} 0 {t_first+2n} {vdd} {t_second} {vdd} {t_second+2n} 0)
Vinp   inps  0     pwl(0 {vcm_low} {t_ramp} {vcm_low} {t_ramp+10u} {vcm_high})
Vinn   inns  0     pwl(0 {vcm_low} {t_ramp} {vcm_low} {t_ramp+10u} {vcm_high})

.tran 100n {t_stop}

.control
set wr_singlescale
set wr_vecnames
run
linearize v(outp) v(outn) v(ready)
let vout = v(outp) - v(outn)
wrdata cmrr.dat vout v(ready)
.endc

.end
