* crux-shunt mode change: a 0 to 5 V common-mode ramp in 10 us while awake

.include ../../spice/crux_opamp.spice
.include ../../spice/crux_shunt.spice
.include ../../spice/crux_shunt_cosim.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt_cosim

.param vcm=0
.param vin=30m
.param t_release=2u
.param v_start={vdd}
.param t_ramp=1n
.param t_clock_stop=1
.param t_clock_resume=2
.param t_event=110u
.param t_end=120u
.param t_stop=340u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     pwl(0 {vcm+vin/2} {t_event} {vcm+vin/2} {t_end} {vcm+5+vin/2})
Vinn   inns  0     pwl(0 {vcm-vin/2} {t_event} {vcm-vin/2} {t_end} {vcm+5-vin/2})

.save v(xdut.rst_bias)
.tran 100n {t_stop}

.control
set wr_singlescale
set wr_vecnames
run
let vout = v(outp) - v(outn)
let vg_cm = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2 - v(xdut.xcore.vref)
let rst_bias = v(xdut.rst_bias)
let cm_trip = v(xdut.xcore.cm_trip)
wrdata modes.dat vout v(ready) rst_bias vg_cm cm_trip
.endc

.end
