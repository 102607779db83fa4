.. Written by scripts/record_modes.tcl from the runs of make modes; do not edit.

===================
Mode-change record
===================

1. Results
==========

Each mode change was run once on the schematic at tt (1.8 V, 27 C) with +30 mV at the input,
2.5 V of common mode unless stated, and is judged by the rule in the table below.

.. list-table::
   :header-rows: 1

   * - Mode
     - Stimulus
     - Expected
     - Seen
     - Result
     - Run
   * - pd_short
     - PD high for 1 us, 108 us after the release
     - READY falls, rst_bias is held for at least 20 us and READY stays low for at least 90 us after the pulse, then the output returns within 0.1 % of full scale
     - READY fell at 110.0 us and rose again 90.9 us after the pulse, rst_bias held 23.4 us after it, output error 0.000 % in the first period
     - pass
     - runs/modes_final/spec/mode_pd_short/tt
   * - pd_long
     - PD high for 50 us, 108 us after the release
     - as for the 1 us pulse
     - READY fell at 110.0 us and rose again 91.3 us after the pulse, rst_bias held 23.8 us after it, output error 0.000 % in the first period
     - pass
     - runs/modes_final/spec/mode_pd_long/tt
   * - supply_ramp
     - VDD from 0 to 1.8 V in 20 us with PD low
     - the power-on reset holds the sequencer, rst_bias is held for at least 20 us after the ramp, READY rises once and the output is within 0.1 % of full scale of its settled value when it does
     - READY rose once, 107.5 us after the start of the ramp, rst_bias fell 20.0 us after its end, output error 0.000 % in the first period against the settled 0.6000 V
     - pass
     - runs/modes_final/spec/mode_supply_ramp/tt
   * - cm_small
     - both inputs 0.1 V up in 100 ns while awake
     - no restart, READY stays high and the output returns within 0.1 % of full scale
     - READY never fell, output back within 0.1 % of full scale 5.0 us after the step, vgp and vgn moved by 110 mV
     - pass
     - runs/modes_final/spec/mode_cm_small/tt
   * - cm_ramp
     - both inputs from 0 to 5 V in 10 us while awake
     - the range detector drops READY, the wake-up repeats and the output returns within 0.1 % of full scale once READY is high again
     - READY fell once, first 2.2 us into the ramp, rose again 140.0 us after it, output error 0.000 % in the first period
     - pass
     - runs/modes_final/spec/mode_cm_ramp/tt
   * - overload
     - 300 mV differential for 100 us while awake
     - the output-range check drops READY during the overload and holds it low to its end, then READY rises once with the output within 0.1 % of full scale
     - READY fell once, first 4.3 us into the overload, low at its end, rose again 87.5 us after it, output error 0.000 % in the first period
     - pass
     - runs/modes_final/spec/mode_overload/tt
   * - overload_transistor
     - as overload, with the transistor sequencer
     - as for overload
     - no single run folder
     - not run
     - -
   * - clock_stop
     - CLK held low for 20 us, 20 us after READY
     - the missing-clock detector drops READY while the output is still within 0.1 % of full scale, and READY rises once with a settled output after CLK returns
     - READY fell 3.2 us after CLK stopped, output error 0.000 % in the period before, rose again 91.5 us after CLK returned, output error 0.000 % in the first period
     - pass
     - runs/modes_final/spec/mode_clock_stop/tt
