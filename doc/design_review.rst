.. ==========================================================================
.. design_review.rst : review findings, fixes and covering runs
.. ==========================================================================

======================
crux-shunt plan review
======================

1. Findings
===========

The plan was read against the specification by reviewers who had no part in it, and each finding was
worked through with numbers before the plan was fixed. The table below lists every finding with the case
that fails, its severity, the fix that the design carries, and the bench or run that covers it now. A
finding with no covering run says so. Every figure in the tables comes from a schematic simulation of the bench
named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Wake at ss_cold with +30 mV present. The reset stores one phase's charge on Cin, which leaves
       about 25 mV between vgp and vgn and clips the outputs.
     - likely miss
     - Zero-differential reset: both Cin plates on INN (``chop_hv`` reset switches), Cfb plates at
       vcm (``CH_fb`` reset), differential output held at zero, vgp and vgn at vref. All are released
       together in the middle of a chopping half-period.
     - ``wake`` (+30 mV through power-down, vcm 0 and 5 V, every corner) prints ``vg_first_mv``,
       ``vout_max_v`` and ``vout_min_v`` beside ``wake_us``.
   * - R2
     - A short power-down or a supply ramp does not reset the sequencer, so READY is high at once.
     - likely miss
     - Reset asserted by PD or the always-on power-on reset, released through a two-flop
       synchroniser once vddl is up.
     - ``cmrr`` wakes twice with a power-down between, and ``bench/blocks/seq_cosim_tb.sp`` shows the
       sequence again after a second power-down. PD pulses of 1 and 50 us after READY and the supply
       ramp are not run yet (``mode_changes`` in ``signoff/pending``).
   * - R3
     - The bench mirror's reference branch was fed from the measured supply, so the power-down
       current read above 1.16 uA.
     - blocks a row
     - The mirror's reference has its own bench supply; currents are I(VDD) + I(IBIAS); ``bias``
       opens IBIAS in power-down.
     - ``wake`` prints ``ipd_na`` from a transient with CLK running (``bench/stimulus.inc``).
   * - R4
     - 6 uA per side gives at most 144 uS at 100 C, so the offset allocation summed to about 70 uV.
     - likely miss
     - 16 uA tail in the plan. The first circuit gave only 125 uS at ff_hot, so the tail is 24 uA
       (12 uA per side) and Gm1 is 187 uS there (``doc/design_notes.rst``, note 1).
     - ``bench/blocks/gm1_tb.sp`` at ss_cold and ff_hot; ``dc`` offset at ff_hot.
   * - R5
     - Always-on logic and minimum-length PMOS leak past the power-down budget at ff_hot.
     - likely miss
     - Drivers on the gated vddl, always-on pull-downs, own long-channel always-on gates, hvt or
       L >= 0.5 um wherever VDD is held off.
     - ``wake`` ``ipd_na`` at every corner; block currents from ``bench/blocks/clk_drv_tb.sp`` and
       ``bench/blocks/bias_tb.sp``.
   * - R6
     - CI time rested on an unmeasured simulation rate.
     - margin risk
     - One ``dc`` and one ``cmrr`` run timed at tt and ss_cold before the benches were fixed.
     - ``doc/cpu_time.rst``. The transistor sequencer made ``dc`` too slow, so ``dc`` and ``cmrr``
       co-simulate the gate netlist through ``d_cosim`` (3.2 times faster).
   * - R7
     - Skew between the input and feedback choppers adds 0.04 % of gain error per ns.
     - margin risk
     - chop_hv and CH_fb driven from the same gated phase through matched drivers.
     - ``bench/blocks/clk_drv_tb.sp`` prints the h1-to-g1 skew; ``dc`` gain error at every corner.
   * - R8
     - In ``.ac`` the floating chopper has no gate drive, so all four switches are off and the
       feedback factor is wrong.
     - blocks a row
     - ``loop`` and ``noise`` bias each on-phase HV gate through 1 Gohm and check the switch
       operating points.
     - ``loop`` and ``noise`` print ``switch_margin_mv``, held by the own rows ``switch_bias_loop`` and
       ``switch_bias_noise``.
   * - R9
     - Clock lines coupling unequally into vgp and vgn give 22 uV per 0.1 fF of imbalance.
     - likely miss after extraction
     - VSS shield around vgp and vgn, symmetric clock routes, an 11 uV budget line.
     - Not covered yet, because the core is not drawn (``layout``).
   * - R10
     - A common-mode rise while awake lifts vgp and vgn, and the pseudo-resistors alone take
       milliseconds to pull them back.
     - likely miss in use
     - Clamps in ``pseudo_res`` both ways (vref - 0.5 V to vref + 0.4 V).
     - ``bench/blocks/pseudo_res_tb.sp`` prints the clamp currents. The upward clamp passes only 3 nA
       at vref + 0.4 V at ss_cold, so a 0 to 5 V ramp in 10 us while awake would lift vgp to about
       vref + 0.6 V. The awake common-mode step and ramp are not run yet (``mode_changes``).
   * - R11
     - READY stays high if CLK stops while awake.
     - margin risk
     - CLK must run while awake (datasheet); a missing-clock detector is a later addition.
     - Not covered yet (``mode_changes``).
   * - R12
     - Halving the capacitor that sets the bandwidth can raise the phase margin, so the planted
       compensation fault might catch nothing.
     - margin risk
     - The fault is chosen so that ``pm_deg`` falls below 55 degrees.
     - Not covered yet, because the faults are not planted (``fault_compensation``).

2. Second reading
=================

A second reading of the plan found the cases below. They are listed with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - With one latch for both INN switches, both gates cannot be high at once, so reset leaves
       one Cin plate floating and it jumps by about 0.6 V at release after a common-mode rise.
     - likely miss
     - Two separate reset switches from INN to the plates with their own complementary latch
       (gr, grb). All four chopper gates are low in reset. ``seq`` raises ``rst_hv`` only after its
       synchroniser, so ``hrb`` is high first and restores the latch after power-up.
     - ``bench/blocks/chop_hv_tb.sp`` (reset after a 0 to 5 V ramp in power-down); ``wake`` and
       ``cmrr`` at vcm 0 and 5 V.
   * - S2
     - A supply-rail step of 0.4 V while awake kicks vgp and vgn past the pair's headroom and the
       output is wrong while READY stays high.
     - likely miss in use
     - A detector of vgp and vgn leaving the pair's range that drops READY and repeats the reset.
     - Not built yet, listed in ``signoff/pending``.
   * - S3
     - With the choppers held, the ripple loop becomes ordinary feedback and adds about 12 degrees
       of false phase margin in ``loop``.
     - margin risk
     - ``loop`` holds the RRL integrator in reset. A chopped transient row for the damping of both
       loops is still to come.
     - ``loop`` holds rrst high. ``bench/blocks/rrl_loop_tb.sp`` runs the chopped loop with a 1 mV
       offset and the RRL released, and shows no ringing at any corner (time constant 12.7 to 15.4 us).
       It is a block testbench, not a sign-off row yet (``rrl_damping``).
