* ==========================================================================
* crux_shunt_cosim.spice : top level with the sequencer in Icarus
* ==========================================================================

* crux_core comes from crux_shunt.spice, which the deck must include too.

.subckt crux_shunt_cosim INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
xcore  INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
+      sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl crux_core
xlogic sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl VSS logic_cosim
.ends crux_shunt_cosim

* --------------------------------------------------------------------------
* Gate netlist through d_cosim
* --------------------------------------------------------------------------

* Same ports as the converted gate netlist, so either can sit behind clk_drv.
.subckt logic_cosim clk rst ch rst_bias rst_hv rst_rrl ready smp vddl vss

* input load of the cells (14 flop clocks, 3 inverters)
Cin_clk  clk  vss  25f
Cin_rst  rst  vss  7f

* The model keeps running while the header is off, so its outputs are
* gated by vddl and its flops held in reset, as in the unpowered cells.
* An unknown output sits at mid-supply so that it shows in the waveforms.
.model logic_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)

* The delay is the flops' clock to output at tt, and the cells in Icarus
* get only 10 ps. Keep it well above picoseconds, since a short delay
* makes d_cosim truncate nearly every step and a step that then fails
* leaves ngspice behind Icarus time (a time reversal error).
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"] delay=0.3n

asense  [clk rst vddl]  [d_clk d_rst d_awake]  logic_sense
agates  [d_clk d_rst d_awake]  [d_ch d_rst_bias d_rst_hv d_rst_rrl d_ready d_smp]  logic_gates
adrive  [d_ch d_rst_bias d_rst_hv d_rst_rrl d_ready d_smp]  [ch rst_bias rst_hv rst_rrl ready smp]  logic_drive

.ends logic_cosim
