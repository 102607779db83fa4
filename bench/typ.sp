* crux-shunt typical run: wake at 2.5 V common mode, then a 20 mV step

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt

.param vcm=2.5
.param vstep=20m
.param t_release=2u
.param t_step=105u
.param t_stop=166u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     pwl(0 {vcm} {t_step} {vcm} {t_step+100n} {vcm+vstep/2})
Vinn   inns  0     pwl(0 {vcm} {t_step} {vcm} {t_step+100n} {vcm-vstep/2})

* A 10 ns step limit, because after a step of 60 to 80 ns onto a clock
* breakpoint the trapezoidal rule flips the transistor flip-flops of the
* sequencer before their clock moves, and the counter loses counts.
.tran 100n {t_stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
wrdata typ.dat vout v(ready)
.endc

.end
