* ==========================================================================
* crux_shunt.spice : chopper instrumentation amplifier, top level
* ==========================================================================

.subckt crux_shunt INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
xcore INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
+     sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl crux_core
xseq  sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl VSS seq
.ends crux_shunt

* --------------------------------------------------------------------------
* Everything but the sequencer
* --------------------------------------------------------------------------

.subckt crux_core INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
+     sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl

* clock drivers and isolation
xclk  CLK PD ch rst_bias rst_hv rst_rrl rdy smp cm_trip vddl sclk srst p1 p1b p2 p2b g1 g1b g2 g2b
+     h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb READY VDD VSS clk_drv

* references
xbias IBIAS en enb vref vcm ibo ibp VDD VSS bias

* drawn front end: input chopper, bridge and input pair
xfront INP INN h1 h2 hr hrb fp fn vgp vgn s1 dp1 dn1 VSS crux_front
xpr   vgp vgn vref rst rstb ibp VDD VSS pseudo_res

* range of the virtual grounds and the outputs, restarts the sequencer
xdet  vgp vgn OUTP OUTN vref vcm ibp rst en enb cm_trip VDD VSS cm_det

* opamp and feedback chopper
xamp  s1 dp1 dn1 OUTP OUTN p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcm VDD VSS crux_opamp
xchfb OUTN OUTP fp fn g1 g1b g2 g2b rst rstb vcm VDD VSS chop_lv

.ends crux_core
