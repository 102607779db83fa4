* crux-shunt common-mode step while awake: READY drops and the wake-up repeats

.include ../spice/crux_opamp.spice
.include ../spice/crux_shunt.spice
.include ../spice/crux_shunt_cosim.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt_cosim

.param vcm=2.5
.param vin=30m
.param dvcm=0.4
.param t_release=2u
.param t_step=125u
.param t_edge=100n
.param t_stop=260u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     pwl(0 {vcm+vin/2} {t_step} {vcm+vin/2} {t_step+t_edge} {vcm+dvcm+vin/2})
Vinn   inns  0     pwl(0 {vcm-vin/2} {t_step} {vcm-vin/2} {t_step+t_edge} {vcm+dvcm-vin/2})

.save v(xdut.rst_bias) v(xdut.xcore.vref) v(xdut.xcore.cm_trip)
* Co-simulated sequencer: reltol 1e-3 and xtrtol 14 halve the time points of
* the 1e-4 and 7 that the transistor-sequencer benches keep; offset, gain and
* ripple of two mismatch draws moved by at most 0.03 uV, 0.003 % and 0.04 mV
* (doc/cpu_time.rst section 5).
.option reltol=1e-3
.tran 100n {t_stop}

* Raw points, no linearize, as in dc.
.control
set xtrtol=14
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let vg_cm = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2 - v(xdut.xcore.vref)
let rst_bias = v(xdut.rst_bias)
let cm_trip = v(xdut.xcore.cm_trip)
wrdata cm_step.dat vout v(ready) rst_bias vg_cm cm_trip
.endc

.end
