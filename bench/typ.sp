* crux-shunt typical run: wake at 2.5 V common mode, then a 20 mV step

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include ../spice/crux_shunt_cosim.spice
.include stimulus.inc

* The sequencer is co-simulated here as in dc; wake runs its kit cells.
xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt_cosim

.param vcm=2.5
.param vstep=20m
.param t_release=2u
.param t_step=105u
.param t_stop=166u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     pwl(0 {vcm} {t_step} {vcm} {t_step+100n} {vcm+vstep/2})
Vinn   inns  0     pwl(0 {vcm} {t_step} {vcm} {t_step+100n} {vcm-vstep/2})

* reltol 1e-3 and xtrtol 14 as in dc (doc/cpu_time.rst section 5).
.option reltol=1e-3
.tran 100n {t_stop}

.control
set xtrtol=14
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
wrdata typ.dat vout v(ready)
.endc

.end
