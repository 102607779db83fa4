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
     - ``seq_tb`` (Icarus, the sequencer inside the model's top) checks a one-clock PD pulse, PD during
       the reset and during the READY count, 20 and 50 us of PD, and a 20 us supply ramp with PD low,
       against an independent count of the sequence. ``cmrr`` wakes twice with a power-down between.
       PD pulses and the supply ramp on the transistors are runs of ``make modes`` (``doc/modes.rst``).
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
       co-simulate the gate netlist through ``d_cosim`` (3.2 times faster), with ``set xtrtol=7``.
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
     - ``make layout`` prints every extracted coupling from the clock, HV gate and Cfb plate nets of
       ``crux_front`` to vgp and vgn with their difference (``scripts/vg_coupling.tcl``), and the row
       ``front_offset`` of ``signoff/crux_front.toml`` reads the chopping-phase part of vgp - vgn on
       the extracted cell. ``dc`` and ``cmrr`` simulate the extracted cell inside the amplifier.
   * - R10
     - A common-mode rise while awake lifts vgp and vgn, and the pseudo-resistors alone take
       milliseconds to pull them back.
     - likely miss in use
     - Clamps in ``pseudo_res`` both ways (vref - 0.5 V to vref + 0.4 V).
     - ``bench/blocks/pseudo_res_tb.sp`` prints the clamp currents. The range detector ``cm_det`` drops
       READY and repeats the reset when vgp or vgn leaves vref +- 0.23 V: rows ``cm_restart`` and
       ``cm_step_error`` (``cm_step``, +-0.4 V at ss_cold) and the 0.1 V step and 0-to-5 V ramp of
       ``make modes`` (``doc/modes.rst``).
   * - R11
     - READY stays high if CLK stops while awake.
     - margin risk
     - A missing-clock detector in ``clk_drv`` restarts the sequence 2.5 to 5.8 us after the last CLK
       edge (design notes 41 and 47).
     - ``bench/blocks/clk_drv_tb.sp`` prints the timeout. ``make modes`` stops CLK for 20 us after
       READY: READY falls 3.4 us later (design note 41) with the output within 0.1 % of full scale and rises once after
       the clock returns (``doc/modes.rst``).
   * - R12
     - Halving the capacitor that sets the bandwidth can raise the phase margin, so the planted
       compensation fault might catch nothing.
     - margin risk
     - The fault is chosen so that ``pm_deg`` falls below 55 degrees.
     - ``fault_compensation`` in ``signoff/crux_shunt.toml`` swaps the sizes of Cm1 and Cm2 in
       ``ota_out`` (``tests/faults/compensation_swap.patch``). The ``loop`` bench then reads a phase
       margin of -2.8 degrees at tt, and the ``faults`` check of ``signoff run`` must see the row fail.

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
     - ``loop`` holds rrst high. The ``rrl`` bench runs the chopped loop with a 1 mV first-stage offset
       and the RRL released; own rows ``rrl_tau`` (at most 16 us) and ``rrl_damping`` (the time
       constants of two consecutive periods agree within 25 %, which ringing breaks) at every corner.

3. Review of the first circuit
=============================

The first whole circuit was read as netlists and waveforms, with a few short runs in scratch copies. The
cases below were each shown on that circuit. The table gives the fix that the design now carries and the
bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - The RRL's own source and sink mismatch (about 48 nA) is chopped into a triangle on Cint, whose
       half-period means differ, and CH_out turns it into DC: 129 uV at tt, seed 5.
     - high
     - The integrator is sampled at mid half-period by a master-slave hold strobed by ``rs`` from the
       sequencer, so Gm5 sees one value from one mid half-period to the next. Gm5 is cascoded.
     - ``bench/blocks/rrl_loop_tb.sp`` with a 48 nA mismatch injected (85 uV with the hold
       transparent, 0.07 uV strobed, tt); ``dc`` at every corner with 5 samples; ``make mc``.
   * - C2
     - The sequencer's ``ready`` flag and the ``READY`` pin are one SPICE node, which made a latch
       that held READY low at ss_cold.
     - high
     - The flag net is ``rdy``. The build runs ``scripts/check_case.tcl`` on every netlist and fails on
       two nets or ports of one subcircuit that differ only in case.
     - ``tests/check_case.test``; ``wake`` at every corner.
   * - C3
     - The wake-up figure could not say "not settled", and an extra chop edge and a second reset at
       ff_hot with 5 V put a reset into the final window.
     - high
     - The lost counts came from the trapezoidal rule flipping the transistor flip-flops after a long
       step onto a clock breakpoint; ``typ`` and ``wake`` now set a 10 ns step limit (design note 26).
       The post script fails on a second reset, a READY that falls again, or an output that never
       settles, and reads its final window two periods after READY.
     - ``wake`` at every corner; ``tests/post.test`` and ``tests/measure.test`` (never-settling
       records, second reset).
   * - C4
     - CMRR was read before READY at unequal delays, and moving one window by 5 us changed it by
       25 dB.
     - high
     - Both wakes are read over the chopping period that starts at their own READY, after a settling
       check against the period before.
     - ``cmrr`` at every corner with 5 samples.
   * - C5
     - The supply current was averaged on a resampled grid that drops nanosecond edges.
     - high
     - ``wake`` writes the simulator's own points and averages them by the trapezoid rule.
     - ``wake``; ``tests/post.test`` (a known pulse train on the supply).
   * - C6
     - DC plateaus were read while the loops still settled.
     - medium
     - Every plateau is read in whole chopping periods counted from READY, once two consecutive period
       means agree within 5 uV at the input; a plateau that still moves fails the run.
     - ``dc``, ``typ``, ``cmrr``; ``tests/measure.test`` (drifting plateau).
   * - C7
     - The analog reset opened after the chopper phases had started.
     - medium
     - The phase gating in ``clk_drv`` senses the always-on ``rst`` itself, and ``rst``/``rrst`` are
       held through the vddl ramp by ``pd_hold``. The reset check of ``wake`` is read after ``rst`` falls.
     - ``bench/blocks/clk_drv_tb.sp`` prints the release order; ``wake`` prints ``vg_first_mv``.
   * - C8
     - The complementary CH_fb phases came one stage early, so CH_fb conducted up to 2 ns before the
       HV switches.
     - medium
     - Every phase, complementary ones too, passes the same number of stages, squared up from replica
       edges; skew is taken where each switch starts to conduct.
     - ``bench/blocks/clk_drv_tb.sp`` with the real chopper loads at tt, ss_cold and ff_hot; ``dc``
       gain error.
   * - C9
     - Uncascoded Gm5 outputs cut the first-stage gain from 79 to 57 dB.
     - medium
     - Gm5 is cascoded, and the Gm1 bench includes the RRL output stage.
     - ``gm1`` prints ``a1_db`` with the RRL attached.
   * - C10
     - The first stage starved inside the clamp window (Gm1 88 uS at vref + 0.18 V).
     - medium
     - vref sits 0.24 V below the supply less the pair's source-gate voltage, and the clamps act from
       about vref + 0.3 V up and from vref - 0.2 V down (pseudo-resistors).
     - ``gm1`` sweeps vgp/vgn over vref +- 0.15 V and prints the lowest Gm1 (own row
       ``first_stage_gm``); ``bench/blocks/pseudo_res_tb.sp`` prints the clamp onsets.
   * - C11
     - A common-mode loop probe assumed a high-impedance break and could hide a second crossing.
     - medium
     - Every loop is probed by double injection, and a loop gain that rises above 1 after the
       crossover fails.
     - ``loop`` at every corner; ``tests/measure.test`` (loop gain returning above 1).
   * - C12
     - Each input step re-excited the RRL.
     - medium
     - Part of the C1 redesign; the ripple stretch row is read after each full-scale step as well.
     - ``dc`` ripple figure; ``rrl`` bench (``gm4_headroom_mv`` after a full-scale swing).
   * - C13
     - Measurement tests let slips through, and the netlist converter accepted an open pin.
     - medium
     - Known-answer tests for each named slip, tests of every post script, and a converter that
       rejects any open cell pin.
     - ``tests/measure.test``, ``tests/post.test``, ``tests/gl2spice.test``.
   * - C14
     - Checks and records that could not fail or were out of date.
     - low
     - ``switch_bias_loop`` and ``switch_bias_noise`` read the on-switches only, since the bench sets
       the off gates equal to their sources. The held loop is closed at DC through 100 Gohm across
       each Cfb. Notes 11 and 16 no longer blame the simulator's tolerance.
     - ``loop`` prints ``out_diff_mv``; ``doc/design_notes.rst``.

4. Review of the revised plan
=============================

The revised plan was read once more against the cases above. The table lists what changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D1
     - Slowing the RRL to cut its offset leaves a decaying correction at READY.
     - high
     - The hold of C1 keeps Cint and Gm5, so tau_RRL stays near 11 us.
     - Own row ``rrl_tau`` (``rrl`` bench, at most 16 us) at every corner; ``wake``.
   * - D2
     - The settled-state rule broke the CPU budget.
     - high
     - Plateaus last only as long as the settling check needs, and the co-simulated benches run at
       ``reltol=1e-3`` and ``xtrtol=14``, which moved offset and gain error by at most 0.03 uV and
       0.003 % in two mismatch draws.
     - ``doc/cpu_time.rst`` records every whole CI run. The clean-clone run of 0abf92b took 588 minutes
       of user CPU and 90 minutes of wall time against the 200-minute budget (``cpu_budget`` in
       ``signoff/pending``).
   * - D3
     - Four time constants fail the 5 uV check after a full-scale swing.
     - medium
     - The -30 mV plateau of ``dc`` is long enough for the check at every corner, and a plateau that
       still moves fails the run.
     - ``dc`` at every corner; ``rrl`` bench (``gm4_headroom_mv``).
   * - D4
     - Separately extracted cells cannot see the couplings that set offset and gain.
     - high
     - One drawn cell ``crux_front`` holds the chopper, the bridge and the pair, extracted with
       coupling capacitance and simulated inside every transient bench of the whole amplifier.
     - ``signoff run signoff/crux_front.toml`` (row ``front_offset``); ``dc`` and ``cmrr``.
   * - D5
     - Clamps next to the Gm1 window add noise or let the pair starve.
     - medium
     - The up clamp starts near vref + 0.3 V and the down side is the pseudo-resistors' own
       conduction below vref - 0.2 V; the noise bench includes the clamps.
     - ``noise`` at ff_hot; ``bench/blocks/pseudo_res_tb.sp``; ``cm_step`` for the range detector that catches a kick out of the window.

5. Review of the supervision additions
======================================

The HV lines parked high in power-down, the missing-clock detector and the output-range check were
reviewed as a plan by a reviewer who had no part in them, with single-device runs of the kit's models
and hand calculations. The table below lists the findings and one more from the overload runs (V5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - V1
     - An output window of vcm +- 0.42 V made as a bias current across poly follows the sheet
       resistance and its temperature coefficient, and a full-scale step with ripple before the RRL
       settles could trip it and loop the wake-up.
     - likely miss in use
     - The window is a divider ratio of VDD, vcm +- 0.265 VDD (design note 42).
     - ``bench/blocks/cm_det_tb.sp`` at the three corners and the four crossings; ``wake`` at every
       corner fails on a second reset.
   * - V2
     - The h1 pulse at the release might not lift the HV gates above threshold at ss_cold, leaving the
       first phases short of gate drive.
     - margin risk
     - None needed. The gates sit within 4.8 mV of their inputs before ``rst_hv`` rises and the first
       h1 and h2 phases reach the same level as later ones (design note 40).
     - ``bench/blocks/clk_drv_tb.sp`` at tt, ss_cold and ff_hot.
   * - V3
     - A supply ramp with PD low gives no release edge, so the priming does not run and the reset gate
       might keep its parked level.
     - likely miss in use
     - None needed at tt and ss_cold. READY rose once, 110 us after the start of the ramp, with the
       output settled.
     - ``mode_supply_ramp`` of ``make modes`` at tt, and once at ss_cold outside the record.
   * - V4
     - Parking changes nothing while awake. At 5 V common mode the units of the phase that is off
       hold the input, up to 5.015 V.
     - margin risk
     - Two MIM units in series per gate would halve it. Not built.
     - ``bench/blocks/chop_hv_tb.sp``; ``coupling_cap_stress`` in ``signoff/pending``.
   * - V5
     - The output check is ignored while ``rst`` is high, so an overload trip ended after about 2 ns
       and the restart depended on the race through the sequencer's flops.
     - margin risk
     - A pulse stretcher in ``clk_drv`` holds ``srst`` for 133 to 200 ns (design note 43).
     - ``bench/blocks/clk_drv_tb.sp`` (2 ns trip); ``mode_overload_transistor`` of ``make modes``
       (transistor sequencer, ``doc/modes.rst``).

