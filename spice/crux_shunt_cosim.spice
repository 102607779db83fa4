* ==========================================================================
* crux_shunt_cosim.spice : top level with the sequencer in Icarus
* ==========================================================================

* crux_core comes from crux_shunt.spice, which the deck must include too.

.subckt crux_shunt_cosim INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
xcore  INP INN OUTP OUTN CLK PD READY IBIAS VDD VSS
+      sclk srst ch rst_bias rst_hv rst_rrl ready vddl crux_core
xlogic sclk srst ch rst_bias rst_hv rst_rrl ready vddl VSS logic_cosim
.ends crux_shunt_cosim

* --------------------------------------------------------------------------
* Gate netlist through d_cosim
* --------------------------------------------------------------------------

* Same ports as the converted gate netlist, so either can sit behind clk_drv.
.subckt logic_cosim clk rst ch rst_bias rst_hv rst_rrl ready vddl vss

* input load of the cells (13 flop clocks, 3 inverters)
Cin_clk  clk  vss  23f
Cin_rst  rst  vss  7f

* The outputs follow vddl, because the model keeps running while the
* header is off and the cells it replaces would then be unpowered.
.model logic_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)

* Clock to output of the flops at tt. It must stay near 1 ns or less but
* not shrink to picoseconds: a short delay truncates almost every step,
* and a step that then fails takes ngspice back behind Icarus time.
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"] delay=0.3n

asense  [clk rst vddl]  [d_clk d_rst d_awake]  logic_sense
agates  [d_clk d_rst d_awake]  [d_ch d_rst_bias d_rst_hv d_rst_rrl d_ready]  logic_gates
adrive  [d_ch d_rst_bias d_rst_hv d_rst_rrl d_ready]  [ch rst_bias rst_hv rst_rrl ready]  logic_drive

.ends logic_cosim
