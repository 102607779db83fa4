* crux-shunt mode change: a 300 mV differential overload, transistor sequencer

.include ../../spice/crux_opamp.spice
.include ../../spice/crux_shunt.spice
.include stimulus.inc

xdut   inp inn outp outn clk pd ready ibias vdd_m 0 crux_shunt

.param vcm=2.5
.param vin=30m
.param t_release=2u
.param v_start={vdd}
.param t_ramp=1n
.param t_clock_stop=1
.param t_clock_resume=2
.param t_event=110u
.param t_end=210u
.param t_stop=360u

Vpd    pds   0     pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
Vinp   inps  0     pwl(0 {vcm+vin/2} {t_event} {vcm+vin/2} {t_event+200n} {vcm+0.15} {t_end} {vcm+0.15} {t_end+200n} {vcm+vin/2})
Vinn   inns  0     pwl(0 {vcm-vin/2} {t_event} {vcm-vin/2} {t_event+200n} {vcm-0.15} {t_end} {vcm-0.15} {t_end+200n} {vcm-vin/2})

.save v(xdut.rst_bias)
* The 10 ns step limit of wake keeps the transistor flip-flops from
* losing counts after a long step onto a clock breakpoint.
.tran 100n {t_stop} 0 10n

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
