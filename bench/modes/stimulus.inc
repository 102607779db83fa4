* ==========================================================================
* stimulus.inc : supply, bias, clock and loads of the mode-change runs
* ==========================================================================

* As bench/stimulus.inc, with a supply ramp from v_start over t_ramp and a
* clock that stops at t_clock_stop and runs again at t_clock_resume, all set
* by the deck.

* supply with ammeter
Vsup   vsup  0     pwl(0 {v_start} {t_ramp} {vdd})
Vidd   vsup  vdd_m 0

* bias mirror, reference branch on its own bench supply
Vbref  vbref 0     {vdd}
Iref   bref  0     1u
XMbr   bref  bref  vbref vbref sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
XMbo   ibd   bref  vsup  vsup  sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
Vib    ibd   ibias 0

* 1.6 MHz clock, 2 ns edges, 200 ohm source; the gate closes in a low phase
Vclk   clkf  0     pulse(0 {vdd} 0 2n 2n 310.5n 625n)
Vgate  gate  0     pwl(0 1 {t_clock_stop} 1 {t_clock_stop+2n} 0 {t_clock_resume} 0 {t_clock_resume+2n} 1)
Bclk   clks  0     v = v(clkf) * v(gate)
Rclk   clks  clk   200

* power-down through 1 kohm
Rpd    pds   pd    1k

* shunt through 10 ohm per side
Rinp   inps  inp   10
Rinn   inns  inn   10

* loads
Coutp  outp  0     20p
Coutn  outn  0     20p
Cready ready 0     20f

.save v(outp) v(outn) v(ready) v(pd) i(vidd) i(vib) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
.save v(xdut.xcore.vref) v(xdut.xcore.cm_trip) v(clk)
