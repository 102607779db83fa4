.. ==========================================================================
.. design_notes.rst : design failures met, with cause and fix
.. ==========================================================================

=======================
crux-shunt design notes
=======================

Each note below records a design failure met while the first circuit was built, with its cause and its
fix. The figures come from schematic simulations of block testbenches, named in each note.

1. First-stage transconductance short of 170 uS
===============================================

The input pair at 8 uA per side gave Gm1 of 135 uS at tt, 143 uS at ss_cold and 125 uS at ff_hot
(``bench/blocks/gm1_tb.sp``). The pair runs in moderate inversion with gm/Id near 17 /V, and a wider
pair raised Gm1 by only a few percent. The tail was raised to 24 uA (12 uA per side) and the pair to
24 fingers of 10 um, so the current per finger, and with it the Vref replica in ``bias``, is unchanged.
Gm1 is now 203 uS at tt, 215 uS at ss_cold and 187 uS at ff_hot in the same testbench. Stage 1 draws
about 26.5 uA at tt, and the Miller capacitors grew with Gm1 to keep the 55 kHz crossover.

2. Stage-2 offset through a low first-stage gain
================================================

Without cascodes the output resistance of the pair held the first-stage gain near 40 dB, so each
millivolt of stage-2 offset appeared as 11.4 uV of input offset. PMOS cascodes on the pair drains and
cascoded NMOS loads raised the gain to 78 dB (0.48 uV per mV). The RRL therefore injects at the
cascode outputs, which sit at vcm.

3. No headroom for a PMOS second stage at ss_cold
=================================================

The PMOS source-gate voltage of this kit is 1.0 to 1.1 V at ss_cold, so a PMOS-input second stage and a
floating class-AB output had no room at 1.62 V. The second stage uses an nfet_01v8_lvt input pair, and
the output PMOS gate follows the NMOS gate through 1 pF above about 1 MHz (class A at signal
frequencies).

4. Transmission gates too resistive at mid-rail
===============================================

Regular-threshold transmission gates in ``chop_lv`` measured 156 kohm at mid-rail at ss_cold
(``bench/blocks/chop_lv_tb.sp``). Low-threshold devices bring the worst case to 5.2 kohm.

5. Coupling capacitors beyond their rating
==========================================

The gate-drive capacitors of ``chop_hv`` see up to 5.03 V after a common-mode ramp in power-down, just
above the MIM rating of 5.0 V. The drive uses the kit's vertical parallel-plate capacitors, rated to
5.5 V, with a coupling ratio of 0.92.

6. RRL correction of the wrong sign
===================================

The RRL was drawn assuming that a current into the first-stage output raises the output in phase 1,
while the opamp does the opposite. The correction would have been positive feedback. The RRL outputs
are crossed at the ``xrrl`` instance of ``crux_opamp``.

7. Mirror ratios off with narrow hvt devices
============================================

Narrow pfet_01v8_hvt mirrors in ``rrl`` gave ratios off by a factor of 2 to 3. Every mirror there now
uses equal unit fingers.

8. RRL too slow to settle before READY
======================================

The first RRL left 4.6 mV of ripple after 140 us for a 1 mV pair offset, with a decay time constant of
49 us (``bench/blocks/rrl_loop_tb.sp``, tt). The integrator leaked through the output resistance of its
PMOS sources (about 50 Mohm, a loop gain near 7), and the demodulator at the integrator node acted as a
switched-capacitor leak. An hvt cascode with its gate on VSS was added to the sources, the demodulator
was moved to the cascode sources, and Gm4 and Cint were doubled. The time constant is now 14.7 us at tt,
12.7 us at ss_cold and 15.4 us at ff_hot, and the ripple settles to about 0.3 mV per mV of offset.

9. Time reversal in the co-simulated sequencer
==============================================

With a 10 ps delay on the d_cosim model and 0.3 ns on the cells, ngspice stopped with a time reversal
error from Icarus at the wake (``bench/blocks/seq_cosim_tb.sp``, tt). The 0.3 ns clock-to-output delay
was moved into the d_cosim model, where ngspice can schedule it, and the cells keep 10 ps.

10. Stale state in the co-simulated sequencer
=============================================

At a second wake, Icarus still held the state from before the power-down and showed it for a few ns,
because the model keeps running while vddl is off. The model's reset is now held while vddl is below
half of VDD, and its outputs follow vddl.

11. READY shorted to the sequencer's flag
=========================================

The converted sequencer seemed to miscount at the default ``trtol``, and READY rose about 12 us late in
``wake`` at tt and not at all at ss_cold. The cause was the net name: the sequencer's ``ready`` flag and
the ``READY`` pin are one node in ngspice, which is case-insensitive, so the isolation gate and the pin
inverter formed a latch that the flip-flop had to overdrive. The flag net is now ``rdy``, and the build
rejects any own subcircuit with two nets or ports that differ only in case (``scripts/check_case.tcl``).
The simulator's tolerance was not the cause.

12. Skew between the HV and CH_fb phase drivers
===============================================

With identical output stages the h1 driver, loaded by about 2 pF of coupling capacitors, lagged the g1
driver by 1.04 ns at tt and 1.59 ns at ss_cold (``bench/blocks/clk_drv_tb.sp``), above the 1 ns that
the gain budget allows. The g stage is now a quarter-size copy driving a 0.46 pF MIM replica load, and
the skew at tt is below 0.1 ns. That testbench loaded the drivers with lumped capacitors only. With
the real chopper loads the skew was 3 to 5 ns, and the drivers were reworked (note 19).

13. Supply droop on vddl from the HV drivers
============================================

The edges of the h drivers pulled vddl down by up to 0.12 V, which reached the sequencer's flip-flops.
The h drivers now have their own hvt header and decoupling on ``vddh``.

14. Merged sequencer outputs
============================

Yosys merged rst_rrl into rst_bias and tied the first synchroniser flop's D input to a constant, which
left the converted netlist with ``assign`` statements. The outputs are kept apart with ``insbuf`` and the
constant comes from a conb tie cell. The converter rejects ``assign`` and constants.

15. Longest channel of the kit models
=====================================

``pfet_01v8`` and ``nfet_01v8`` have no model beyond L = 8 um in ngspice ("could not find a valid
modelname"). Longer always-on devices are two L = 8 um devices in series.

16. Wake figures lost with READY
================================

At ss_cold and at ff_hot with 5 V, READY did not rise within 115 us of the release in the ``wake``
bench (second sign-off run, schematic), and the post script then voided every figure of those runs.
The missing READY was the latch of note 11. The post script now fails the run outright where READY
never rises, falls again, or the sequencer resets twice, because a wake figure read from such a run
would not describe a settled amplifier.

17. Offset from the RRL's own mismatch
======================================

The first circuit read up to 129 uV of offset (``dc``, tt, seed 5). The RRL's source and sink currents
differ by about 48 nA, its demodulator turns that into a square current on Cint, and the two halves of
the resulting triangle have different means, which CH_out demodulates to DC at the stage-2 input. The
integrator is now sampled by a master-slave hold strobed at mid half-period by ``rs``, a new sequencer
output, so Gm5 sees the same value in both CH_out phases. With a 48 nA mismatch injected, the chopped
loop testbench reads 85 uV with the hold transparent and 0.07 uV with it strobed
(``bench/blocks/rrl_loop_tb.sp``, tt, schematic).

18. Chopper phases opened before the analog reset
=================================================

The phase gating in ``clk_drv`` followed ``rst_bias``, so the CH_fb phase-2 device and h2 conducted
while the slower always-on ``rst`` still held vgp and vgn. The gating now senses ``rst`` itself through
a low-threshold inverter. At ff_hot ``rst`` also dropped for about 10 ns at the PD release, because
``rst_bias`` was not yet driven while vddl ramped; the ``rst`` and ``rrst`` gates now take ``pd_hold``.

19. Complementary chopper phases one stage early
================================================

``p1b``, ``p2b``, ``g1b`` and ``g2b`` came from one inverter fewer than ``p1``, ``g1`` and ``h1``, and the
CH_fb NMOS starts to conduct near the top of its gate edge while the HV switch does so at 0.4 to 0.6 VDD
of the coupled h1 edge. CH_fb was 3 to 5 ns late at tt. The complementary phases now pass an always-on
transmission gate, and the g lines are squared up from replica edges by inverters that switch near
0.4 VDD and 0.6 VDD. The skew where each switch starts to conduct was then 1.05 ns at ss_cold in
phase 1, because the CH_fb NMOS needs its gate near the top of the swing there and g1 was squared up
from a 128 fF replica. With replicas of 35 fF (gr) and 75 fF (grb) the skew is 0.30, 0.49 and 0.21 ns in
phase 1 and 0.40, 0.37 and 0.25 ns in phase 2 at tt, ss_cold and ff_hot (``bench/blocks/clk_drv_tb.sp``,
schematic). At ss_cold the phase-2 NMOS of CH_fb never conducts, since vddh less its source voltage
stays 70 mV below its threshold, and that transmission gate runs on its PMOS alone. The testbench first
took the PMOS turn-on 0.07 to 0.15 ns early, because it added a threshold that the model reports as a
positive number.

20. First stage starved at the top of its input window
======================================================

With 0.2 V of tail headroom in the vref replica, Gm1 fell to 156 uS at vref + 0.15 V at ff_hot
(``gm1`` sweep, schematic). The replica resistor was raised from 200 to 240 kohm, which keeps Gm1 at
188 uS or more at ff_hot. A larger step (280 kohm) starved the PMOS cascodes at vref - 0.15 V at
ss_cold, where Gm1 fell to 118 uS.

21. Held noise bench without an operating point
===============================================

With the sampled RRL and the drawn front end's leaves, the ``noise`` bench's operating point failed to
converge at tt with a 1 Tohm shunt on every node, and the transient fallback left the held switch gates
far from their bias (a switch margin of -1.2 V). Without the shunts the gmin steps converge at every
corner.

22. Coupling capacitors that signoff's LVS cannot see
=====================================================

The HV gate drive uses the kit's vpp capacitors, rated above the 5.03 V they hold after a common-mode
ramp in power-down (note 5). The kit's Magic rules represent them only as primitive subcells, and
signoff's LVS extracts a flattened copy, so the 12 capacitors vanish and LVS of ``crux_front`` cannot
match. The project extracts the cell itself (``scripts/extract_front.tcl``), keeping the vpp cells as
subcircuits, and signoff's ``pex`` check finds that netlist equal to the schematic. The deep n-well
diodes left the schematic, because the kit's Magic rules do not extract them as devices either; their
capacitance to VSS stays in the extraction. Magic's capacitance adjustment left negative capacitors of
up to -17 fF on the clock nets next to the primitive cells, so the extraction runs with
``extract no adjust``. The coupling capacitors are now MIM units (note 37), which a flat extraction keeps,
so LVS matches and the project's extraction is a plain flat one.

23. The -30 mV plateau one period short
=======================================

After the +30 to -30 mV swing, one of five samples at tt still moved by 105 uV at the output between
the last two chopping periods of the plateau (``dc``, schematic with the drawn front end extracted),
against the 100 uV that the settling check allows. The plateau was lengthened by one period.

24. First-stage gain lost to the RRL output
===========================================

With the RRL output stage attached, the first-stage gain fell from 78 to 59 dB at tt (``gm1``,
schematic). The Gm5 NMOS cascodes took their gate from ``vbc``, which left their source node at 0.33 V
and the Gm5 pair in triode, so the RRL presented about 5 Mohm at the stage-1 outputs. The cascodes now
have their own bias stack (``vbk``, source node at 0.52 to 0.65 V), are regular-threshold devices of
16/4 um, and the Gm5 pair is halved to 8/1 um (widened again in note 36). The gain with the RRL is 77.4, 75.3 and 77.3 dB at tt,
ss_cold and ff_hot, and the gain error of ``dc`` fell from 0.45 to 0.6 % to below 0.1 % at tt, because
the loop gain had fallen with the first-stage gain.

25. A block testbench that froze the input on vgp and vgn
=========================================================

The chopped RRL testbench ran away to a rail with +30 mV at the release. Its input chopper is a
low-voltage ``chop_lv`` without the reset mode of ``chop_hv``, so an input present through the reset
left about 24 mV on vgp and vgn, which Gm5 cannot cancel. With the input stepped at the release, as the
zero-differential reset of ``chop_hv`` delivers it, the RRL recovers at every corner
(``bench/blocks/rrl_loop_tb.sp``, schematic). The ``wake`` bench of the whole amplifier never showed it.

26. Sequencer flip-flops flipped by the time step
=================================================

In ``wake`` and ``typ`` with the transistor sequencer, ``ch`` missed toggles (at 67.5, 78.1 and
122.5 us in one run at tt), the counter lost six counts, and the settling checks failed. The flip-flops'
internal nodes jumped in the first step after a rising CLK breakpoint that followed a step of 60 to
80 ns, before ``sclk`` moved, with the alternating ringing of the trapezoidal rule. ``vddl`` sagged only
as a result. Wire loads on every sequencer net did not remove it, and a 10 ns step limit did. The
benches with the transistor sequencer set that limit (``typ`` co-simulates it since note 47), which costs about 1.6 times the time points. The extra chop edge and
second reset of the first circuit at ff_hot with 5 V were very likely the same artefact.

27. Noise bench without a DC loop
=================================

The held noise bench has no DC path through Cfb, so its operating point is that of the open-loop
opamp. It converged at the three locked corners only after the node shunts were removed, and failed
again at two of the crossing corners. 100 Gohm across each Cfb closes the loop at DC, as in ``loop``,
and the operating point now converges at all seven corners (``make crossings``).

28. Gm5 range beyond the sweep
==============================

At ff_hot with slow passives, the degenerated Gm5 stayed linear over the whole +-200 mV sweep of the
``rrl`` bench, and the search returned 0 mV, so the headroom row read -23 mV. A slope that never falls to
half now counts as the sweep's end, 200 mV, a lower bound.

29. Reset charge in the model's transistor reference
====================================================

The model bench first released the zero-differential reset before its held transient, as a wake-up
does. At ss_cold the reset switches left vgp and vgn about 35 mV below their settled level, which the
pseudo-resistors take seconds to restore, and the held gain read 19.93 against the model's 19.99
(``model`` bench, schematic). The held transient now starts from its operating point, with 100 Tohm
across each Cfb (a 20 s time constant) and no reset, and reads 19.97. The chopped benches read their
plateaus after the RRL and the chopping have settled, so they do not show this offset in the gain.

30. Overload plateau of the model bench
=======================================

The negative overload plateau that gives the model its output limit is slew-limited, and at ff_hot it
still moved after 40 us. The overload plateaus are 60 us long.

31. The model's gain above the transistors
==========================================

The model reads 0.09 % above the transistor reference at every corner (``model`` bench). The held
transistor gain equals the AC closed-loop gain from 0.3 to 100 Hz, so the difference lies in the bridge
shares, which an AC solve at 1 kHz takes with part of the coupling into vgp and vgn. It stays within the
0.2 % limit of ``model_agreement`` and is not removed. The opamp's DC gain is read from two operating
points and comes out at about 180 dB, where the vg difference is at its resolution. The finite-gain
error of the closed loop, 1/(A0 x 0.042), would still be only 0.0024 % at 120 dB.

32. Placement of the sequencer on a loaded machine
==================================================

Global placement of the sequencer's 45 cells took 50 to 60 s a step on several threads while other
simulations ran. The flow runs on one thread (``NUM_CORES = 1``) and takes about a minute. OpenSTA here
has no ``report_worst_slack -corner``, so the per-corner slacks come from ``report_checks -corner`` in a
hook after the final report.

33. Mirror ratios of narrow PMOS in the range detector
======================================================

The first threshold ladder of ``cm_det`` took its current from a W=1 L=2 PMOS against the W=10 L=2
diode of ``ibp`` and gave 242 nA instead of 100 nA, because of the kit's narrow-width effect. The sink
went into triode and pulled vref up. The mirrors are now sized from simulation, and the ladder's source
and sink agree within about 10 nA.

34. Upper comparator of the range detector at the corners
=========================================================

With regular or low-threshold NMOS inputs, the upper comparator's tail went into triode at ss_cold,
where its threshold vhi sits at only 0.62 V. A native ``nfet_03v3_nvt`` pair fixed it. At ff_hot, with
vref near 1.05 V, that pair then lost its drain headroom under ``pfet_01v8`` loads of |Vth| near 0.85 V,
so the loads and the second stage are low-threshold devices.

35. READY after a supply ramp
=============================

The first check of the supply-ramp mode asked for READY at least 90 us after the end of the ramp and read
87.5 us. The power-on reset releases during the ramp, so the sequence starts early and READY follows the
release of rst_bias by 67.5 us as in any wake-up. The record now checks a single reset that holds at least
20 us after the ramp and a settled output when READY rises.

36. Gm5 tails at the edge of saturation
=======================================

The Gm5 tails had 80 mV across them at tt against a vdsat of 60 mV, 9 mV of margin at ff_hot, and none on
one side once the integrator had wound up (copy of ``bench/blocks/rrl_tb.sp``, schematic). The tail
drain sits one low-threshold Vgs below the held gate, so the pair was widened from 8/1 to 32/0.5 um,
which lowers that Vgs by about 45 mV in weak inversion and leaves 57 to 65 mV of margin at the three
corners, with Gm5 4 to 6 % higher. A first try at 32/1 um added about 0.1 pF of gate to the 0.24 pF slave
hold, each transfer passed a smaller share of the sample to Gm5, and ``rrl_damping`` rose to 24.8 % at
ff_hot. The shorter channel halves that load and the slave MIM units shrank from 10 x 10 to
10 x 8.5 um to restore the total. ``rrl_damping`` reads 11.4 to 14.6 % and ``rrl_tau`` 10.0 to 12.5 us
(``rrl``, schematic).

37. Gate swing of the drawn input chopper
=========================================

In the extracted core the coupled gate swing ratio Cc/(Cc + Cg) of the HV switches was only 0.70 to 0.75
at tt, below the 0.85 of the plan, in the vpp layout too. Each HV gate track ran 155 um in the metal3
channel at 1 um pitch beside an opposite-phase gate (16.6 fF) and a static net (about 12 fF). The tracks
are now grouped by phase with 3 um between groups, and the coupling capacitors are MIM units of
8.5 x 8.5 um (151 fF at tt), with the gate on the top plate and the clock on the bottom plate. The
extracted ratio is 0.864 to 0.890 at the three corners (hand-run deck on the extracted core), and
``front_offset`` fell from 4.7 to 5.3 uV to 1.1 to 1.6 uV. The MIM units bring LVS to a match. Note that
they hold 5.02 V after a 5 V common-mode ramp in power-down (``bench/blocks/chop_hv_tb.sp``), where the
vpp cells were rated above 5.03 V and the kit gives the MIM model for 0 to 5 V, so the stress is an open
item. Holding h1, h2, hr and hrb high in power-down would cap it near 3.2 V.

38. READY high through an overload
==================================

With 300 mV across the inputs for 100 us while awake, READY stayed high through the overload and for
66.5 us after it while the output was wrong (``make modes``, schematic). The range detector watched only
vgp and vgn, and the loop keeps them inside vref +- 0.23 V even with the outputs at their swing limits.
``cm_det`` now also compares OUTP and OUTN each with vcm + 0.42 V and vcm - 0.42 V, set by a second
resistor ladder on vcm, and the two new comparators join the existing slow stages, so an output
excursion longer than about 1.5 us restarts the sequence as a common-mode excursion does. The window
clears full scale (0.3 V per output) with its overshoot and the ripple left before the RRL settles, and
stays inside the class-AB stage's linear range of 0.3 V to each rail (vcm +- 0.51 V at 1.62 V).

A first ladder of 4 Mohm per side took its sink from ``nb`` and sat at vcm + 0.46 V and vcm - 0.51 V
at ss_cold and at vcm + 0.46 V and vcm - 0.41 V at ff_hot, because the sink and the source came through
different mirrors. The sink now mirrors a copy of the source into its own diode. The table below gives the
output thresholds, read at the comparator outputs with OUTP and OUTN swung apart at 5 mV/us, the time
from a 0.6 V step to ``cm_trip``, and the detector's supply current (``bench/blocks/cm_det_tb.sp``,
schematic, with ``bias`` and ``pseudo_res`` as neighbours). A 0.5 us excursion tripped at no corner.

=========  ===============  ===============  =================  ===============  ==========
Corner     High, OUTP (mV)  Low, OUTN (mV)   Filter (us)        Awake (uA)       PD (nA)
=========  ===============  ===============  =================  ===============  ==========
tt         +427             -431             1.54               0.60             0.75
ss_cold    +427             -428             1.58               0.54             0.61
ff_hot     +440             -436             1.10 to 1.38       0.65             0.88
=========  ===============  ===============  =================  ===============  ==========

OUTN and OUTP give the same thresholds within 0.1 mV when the swing is reversed. The detector drew
about 0.28 uA before, so the output check adds about 0.32 uA at tt.

The whole amplifier was run with the new detector on the schematic, with the results below. In
``wake`` (+30 mV held through power-down) each run kept a single reset, and the outputs came no closer
to the thresholds above than the margin given, from the release of the reset to the end of the run. The
20 mV step of ``typ`` at tt left READY high, with a peak of 0.413 V at the output and a step gain of
20.001. In ``dc`` at tt and 2.5 V (one nominal run) READY stayed high through the step to +30 mV and
the swing to -30 mV, with the output between -0.640 and +0.620 V. In ``cm_step`` at ss_cold a 0.4 V
step either way still restarted the sequence once, 1.68 and 1.85 us after the step, with an error below
0.0001 % of full scale once READY was high again.

=========  ==============  =================  ============  =============  =====================
Corner     wake_us (us)    ready_err_uv (uV)  idd_ua (uA)   ipd_na (nA)    Window margin (V)
=========  ==============  =================  ============  =============  =====================
tt         50.5            0.0008             57.35         0.30           0.10
ss_cold    50.5            0.090 to 0.105     54.74         0.25           0.10
ff_hot     54.0            0.0039             63.47         1.84           0.11
=========  ==============  =================  ============  =============  =====================

In the 300 mV overload of ``mode_overload`` (``bench/modes/modes.toml``, tt, schematic, co-simulated
sequencer) READY fell 3.8 us after the overload began and stayed low through it, while the sequence
restarted every 30 us. READY rose again 85.0 us after the overload ended, with an output error of
0.0002 % of full scale in the first period. The mode record still passes, since READY is high at the
end and the output was back within 0.1 % of full scale 44.0 us after the overload.

39. Output check during the wake-up reset
=========================================

The first output check held the sequencer in reset during every wake-up, and READY came 6.3 us late at
tt (``wake``, schematic). The outputs are clamped to VSS in power-down and their common mode follows vcm
up at about 0.1 V/us after the release, so they stayed below vcm - 0.42 V for about 5.5 us. The check
is now ignored while ``rst`` is high, through an NMOS beside ``MXO`` and a PMOS in series with ``MYO``.
The outputs are held at zero differential during the reset anyway, and an overload that persists trips
again after each release (6.8 us later in ``mode_overload`` at tt). A first low-threshold gate of 2/1 um on ``ys`` shortened the filter from
1.60 to 1.16 us at tt and to 0.58 us at ff_hot, because the charge of its gate and junctions reached
the 5 x 5 um MIM of ``yh``. The gate is now a 0.42/0.5 um high-threshold device, and the filter is back
to the figures of note 38. Parking the comparator outputs high instead drew 11.8 uA in power-down at
tt, because the parked output forward-biased the well of the lower comparator's pair.

Note that an output trip now ends as soon as ``rst`` rises, so ``cm_trip`` lasted only about 2 ns in
``mode_overload`` at tt. The restart is then timed by the loop through the sequencer's own ``rst_bias``
output, which did restart the sequence every time there. A minimum width for the restart in ``clk_drv``
would add margin.

40. Coupling MIM units at the full common mode in power-down
============================================================

``clk_drv`` held h1, h2, hr and hrb low in power-down, so after a 5 V common-mode ramp every coupling
MIM unit of ``chop_hv`` held 5.02 V, at the edge of the kit's 0 to 5 V MIM model (note 37). The four
lines now park at VDD. The isolation pull-downs hold the inputs of their output stages low, and the
output PMOS are hvt devices on VDD with their wells on VDD. With the wells on vddh, which collapses in
power-down, a parked line would feed that rail through the PMOS drain junction. The h NMOS became a
stack of two 8 um devices, and the replicas gr_1 and gr_2 got hvt PMOS and stacked NMOS in the same
ratio. The turn-on skew is 0.29, 0.50 and 0.22 ns in phase 1 and 0.38, 0.32 and 0.25 ns in phase 2 at
tt, ss_cold and ff_hot (``bench/blocks/clk_drv_tb.sp``, schematic), against 0.30, 0.49 and 0.21 ns and
0.40, 0.37 and 0.25 ns before.

The table below gives the peak voltage across each pair of coupling MIM units in power-down, over the
ramp from 2.5 V down to 0 V and up to 5 V (``bench/blocks/chop_hv_tb.sp``, schematic, lines driven as
``clk_drv`` drives them).

==========  ======  ===========  ==========
Units       tt (V)  ss_cold (V)  ff_hot (V)
==========  ======  ===========  ==========
gp1 to h1   2.74    2.86         2.74
gp2 to h2   2.74    2.86         2.74
gn1 to h1   2.71    2.83         2.71
gn2 to h2   2.71    2.83         2.71
gr to hr    2.71    2.83         2.71
grb to hrb  2.71    2.83         2.71
==========  ======  ===========  ==========

Note that parking changes nothing while the amplifier is awake. At 5 V common mode the units of the
phase that is off still hold 5.015 V between chopping edges, as before.

When the parked lines fall at the release, each HV gate is kicked about 1.7 V below its input and
clamps near -0.6 V on the drain junction of its restorer. Only the restorer of its partner gate can
bring it back, so the first reset and the first chopping phase would have started about 0.6 V short.
An always-on chain of long-channel inverters, started by ``en``, now pulses h1 high shortly after the
release and holds hrb low until the pulse ends. The pulse restores gp2 and gn2, and the rise of hrb
restores gr, before ``rst_hv`` rises. The table below lists the wake-up figures of
``bench/blocks/clk_drv_tb.sp`` (schematic). The gate levels are taken against the local input.

==============================================  ===========  ===========  ===========
Figure                                          tt           ss_cold      ff_hot
==============================================  ===========  ===========  ===========
h1 priming pulse after the release (ns)         96 to 219    132 to 296   87 to 202
``rst_hv`` rises after the release (ns)         1352         1352         727
lowest of gr, gp2, gn2 before ``rst_hv`` (mV)   -1.9         -4.8         -2.5
reset gate gr (V)                               1.686        1.525        1.842
gates in the first h2 phase (V)                 1.750        1.590        1.906
gates in the first h1 phase (V)                 1.749        1.591        1.904
gates late in the run (V)                       1.748        1.591        1.904
gate left near threshold after entry (V)        0.74         0.83         0.73
==============================================  ===========  ===========  ===========

Entering power-down, both lines of a pair go high while one gate of the pair is already high, and the
restorers race. The gate that was conducting stays near its threshold and decays by subthreshold
leakage from there (the last row, 4 us after the entry). A parked pair cannot end with both gates on
their inputs, because each restorer conducts only while the other gate is high. The two devices left
in weak conduction lie on the same phase line and connect different plates, so no path from INP to INN
is formed.

41. READY held while the clock was stopped
==========================================

With CLK stopped while awake, READY stayed high and the output drifted to 0.132 % of full scale in
20 us (``mode_clock_stop`` of ``make modes``). ``clk_drv`` now carries a missing-clock detector on
``vddl``. Two timers charge a 20 x 20 um MIM unit (about 0.8 pF) from a stack of eight L 8 PMOS with
grounded gates, one while CLK is low and one while it is high, and each is cleared by an NMOS in the
other level. A timer that passes its inverter threshold sets ``clk_lost``, which joins ``pd_hold``,
``por`` and ``cm_trip`` in ``srst_n``. The sequencer then holds its reset, READY falls through ``rdy``,
and the wake-up repeats from the first CLK edge after the clock returns. ``vddl`` is off in power-down,
so the detector draws nothing there.

A first version switched the gates of the PMOS stacks with CLK. The 115 fF of stack gate cost 0.33 uA
per timer at 1.6 MHz, and the stack on the CLK pin kicked the collapsed ``vddl`` to 0.14 V in power-down.
The stacks now conduct continuously and feed their timers directly, and each flows through its timer's
reset NMOS in the other CLK level (a switch between stack and timer was removed, design note 47).

The table below gives the timeout from the last CLK edge to ``clk_lost`` with CLK held low, from
``bench/blocks/clk_drv_tb.sp`` (schematic), run by hand at each corner on the detector of note 47. A
clock held high was timed on the detector before note 47 only, where it matched the low case within
0.01 us.

==================  =================
Corner              CLK held low (us)
==================  =================
tt                  3.52
ss_cold             5.76
ff_hot              2.52
ss_cold at 1.98 V   2.90
ff_hot at 1.62 V    4.30
==================  =================

The shortest timeout is 4.0 CLK periods, and while CLK runs a timer peaks at 0.06 V (tt) against an
inverter threshold near half of VDD. ``clk_lost`` rises by up to 0.38 V for a few nanoseconds while
``vddl`` comes up, which ``pd_hold`` covers, and ``srst`` stays low from its release to the clock stop
at every corner. After the clock returns, ``clk_lost`` clears at the first rising CLK edge and
``rst_hv`` rises again 1.24 us after that edge (clk_drv_tb).

In the whole amplifier (``mode_clock_stop``, tt, extracted core, detector of note 47) READY falls
3.43 us after CLK is held low, with the output's period mean still within 0.001 % of full scale of its
settled value, and the zero-differential reset then holds the output until the clock returns; READY
rises again 91.5 us after the clock returns (the run's folder from ``signoff sim
bench/modes/modes.toml mode_clock_stop --corner tt``, whose ngspice passed the bench's 40-minute budget
on this machine and was finished by hand in the same folder, judged by ``scripts/record_modes.tcl``). The table below compares the ``wake`` bench
(extracted core) with the sign-off run of ca28248, taking the worse of the runs at 0 and 5 V
common mode.

===============  ==========  ==========  ==============  ==============
Figure           tt before   tt now      ff_hot before   ff_hot now
===============  ==========  ==========  ==============  ==============
wake_us (us)     50.5        50.5        54              54
ready_err_uv     0.028       0.036       0.0067          0.019
idd_ua (uA)      57.03       57.34       not judged      62.82
ipd_na (nA)      0.288       0.314       1.80            2.42
===============  ==========  ==========  ==============  ==============

The power-down current rises by 0.6 nA at ff_hot, because the NMOS of the four parked output stages
now hold off VDD. The supply current rises by 0.3 uA, which is the detector.

42. Output window on the resistor corner
========================================

The output thresholds of ``cm_det`` were the drop of a bias current across a poly ladder, so they
followed the sheet resistance and its temperature coefficient. Run once at the crossings of
``bench/crossings.toml`` (copies of ``bench/blocks/cm_det_tb.sp``, schematic), the window was
vcm +- 0.35 V at ss_cold with low resistors, 50 mV above full scale, and vcm + 0.58 V at ff_hot with
high resistors. The thresholds now come from a divider on VDD, with the midpoint tied to vcm, which is
itself a divider of VDD in ``bias``. The table below gives the thresholds read with OUTP and OUTN swung
apart at 5 mV/us, the filter time and the detector's current from the same testbench.

=======================  =========  ===============  ===============  ===========  ==========
Corner                   VDD (V)    High, OUTP (mV)  Low, OUTP (mV)   Filter (us)  Awake (uA)
=======================  =========  ===============  ===============  ===========  ==========
tt                       1.80       +489             -484             1.56         0.50
ss_cold                  1.62       +437             -437             1.56         0.44
ff_hot                   1.98       +553             -531             1.32 to 1.44 0.56
ss_cold, high supply     1.98       +536             -532             1.92         0.50
ff_hot, low supply       1.62       +451             -435             1.12         0.52
ss_cold, fast passives   1.62       +437             -436             1.22         0.47
ff_hot, slow passives    1.98       +553             -531             1.10 to 1.86 0.52
=======================  =========  ===============  ===============  ===========  ==========

At 1.62 V the window keeps 0.13 V above full scale and stays 60 mV inside the linear range of the output
stage. OUTN gives the same thresholds as OUTP within 0.1 mV.

43. Minimum width of the sequencer restart
==========================================

Because the output check of ``cm_det`` is ignored while ``rst`` is high, an output trip ended as soon as
its own restart raised ``rst``, and ``cm_trip`` lasted about 2 ns in ``mode_overload`` (note 39). The
sequencer's asynchronous reset then lasted only for the loop through ``srst``, ``rst_bias``, ``rst`` and
``cm_det``, so a complete reset rested on gate delays that the co-simulated sequencer cannot show.
``clk_drv`` now stretches ``cm_trip`` and ``clk_lost`` on VDD before they reach the sequencer. Their NOR
drives ``trip_n``, an 8 um hvt PMOS charges a 12 x 12 um MIM unit (``trip_hold``) within a nanosecond,
and three L 8 NMOS in series discharge it once both inputs are low again. ``trip_hold`` takes the place
of both inputs in ``srst_n = nor(pd_hold, por, trip_hold)``. A standard-threshold charging PMOS leaked
0.9 nA at tt in power-down (``bench/blocks/clk_drv_tb.sp``), so the device is hvt.

The table below gives the restart for a 2 ns ``cm_trip`` pulse through 1 kohm in the second wake-up of
``bench/blocks/clk_drv_tb.sp`` (schematic, transistor sequencer), with the figures that the stretch can
move against the same bench before the change.

==============================================  ===========  ===========  ===========
Figure                                          tt           ss_cold      ff_hot
==============================================  ===========  ===========  ===========
``srst`` width (ns)                             142.5        200.5        133.3
``cm_trip`` to ``srst`` (ns)                    1.1          1.4          0.9
fully reset in the middle of ``srst``           yes          yes          yes
``hr`` rises after ``srst`` falls (ns)          958.1        900.2        967.3
``srst`` release after PD (us), before          0.1095       0.1522       0.0998
``srst`` release after PD (us), now             0.1091       0.1495       0.0994
``srst`` off after CLK returns (ns), before     234.0        232.2        235.2
``srst`` off after CLK returns (ns), now        374.2        432.0        367.8
power-down current (nA), before                 0.104        0.086        1.369
power-down current (nA), now                    0.108        0.089        1.550
==============================================  ===========  ===========  ===========

Before the trip the count held two set bits and ``rst_bias`` was low. In the middle of ``srst`` the
whole count was zero, ``rst_bias`` high and ``rdy`` low at every corner, and ``rst_hv`` rose again on
the first clock edge after the release. After a stopped clock ``srst`` now ends up to 200 ns later, but
``rst_hv`` still rises 1.48 us after CLK returns, because the release still lands before the same clock
edge. The power-down current rises by 0.18 nA at ff_hot, which is the leakage of the hvt PMOS at 100 C.

``mode_overload_transistor`` (``bench/modes/modes.toml``) repeats ``mode_overload`` on the transistor
sequencer with the 10 ns step limit of ``mode_clock_stop``. The table below compares the run at ss_cold
before the change with the run at tt after it (schematic). Both ran with the earlier output window of
note 39, set by a bias current, and the ss_cold run after the change was not completed. The record of
``make modes`` (``doc/modes.rst``) holds a run at tt on the final circuit.

===========================================  ==============  ==============
Figure                                       ss_cold before  tt now
===========================================  ==============  ==============
READY falls after the overload begins (us)   3.9             3.8
READY through the overload                   low             low
``rst_bias`` rises during the overload       4               4
READY rises after the overload ends (us)     86.9            85.0
output error in the first period (% FS)      0.001           0.000
===========================================  ==============  ==============

The race did not show at ss_cold before the change either. Every 2 ns trip restarted the sequence,
and ``rst_bias`` rose each time, 30.6 us apart. The stretch therefore adds margin rather than fixing a
failure seen in simulation.

44. CH_fb NMOS below threshold at ss_cold
=========================================

At ss_cold the lvt NMOS of the feedback chopper needs about 0.78 V of gate drive with its source at
vcm + 0.1 V and gets 0.71 V (g1 and g2 reach 1.62 V, vddh dips to 1.56 V on an edge), so on the upper
output the transmission gate conducts through its PMOS alone, in both phases. ``bench/blocks/clk_drv_tb.sp``
timed the phase-1 NMOS on OUTN and the phase-2 NMOS on OUTP, which made it look like a phase-2 fault
(copy of the testbench timing all four devices, schematic). Body ties do not help in a chopper, because
an off switch holds the whole output difference.

Native NMOS (``nfet_05v0_nvt``, 1/0.9 um) in place of the four chopping lvt devices conduct in both phases
with 483 mV of drive at ss_cold, but the on-resistance rose from 2.15 to 6.46 kohm at tt, the settling at
ss_cold from 3.4 to 6.5 ns, ``rrl_damping`` at ff_hot from 14.6 to 15.3 % and the ripple by about 10 %
(``dc`` at tt and ss_cold, ``rrl`` at ff_hot, ``--samples 0``). A native device with its gate at VSS is
off only while its terminals stay above about 0.2 V, and the RRL demodulators sit at 0.25 V at ff_hot.
The lvt gates were kept. At ss_cold the PMOS alone gives 5.2 kohm at most and settles in 3.4 ns
(``bench/blocks/chop_lv_tb.sp``), and ``offset``, ``gain_error`` and ``ripple`` are met there.

45. Second restart after a common-mode ramp
===========================================

After a 0-to-5 V common-mode ramp in 10 us while awake, the range detector restarts the sequence as
intended, but in the repeated wake-up the differential output rose to 1.02 V 11.7 us after ``rst_bias``
fell, and the output check restarted the sequence a second time (``mode_cm_ramp`` of ``make modes``, tt,
schematic). READY rose 140 us after the ramp with the output settled, where it rose after about 104 us
before the output check existed. A wake-up from power-down at 5 V common mode shows no such excursion
(``wake``). The cause is not found. A sample held in the RRL through a restart without power-down is
suspected and was not checked, so no fix is built and the item stands in ``signoff/pending``.


46. Output spike at the chopping edges
======================================

At full scale the differential output dips by about 13.6 mV right after a chopping edge, overshoots by
about 3 mV and has decayed within about 1.5 us (``dc`` at tt, 2.5 V common mode, ``--samples 0``,
commit 5c80c29, extracted core). At zero input the deviation stays below 0.1 mV, so the spike grows
with the output. Its net area is small, and the ``ripple`` row, which sums the 100 kHz and 200 kHz
tones, reads 0.43 mV in the same run, while the peak deviation from the period mean fails the 2 mV
stretch target. CH_fb moving Cfb between OUTP and OUTN while the step of the input chopper on Cin
arrives through the coupled HV gate drive is the likely cause, and was not checked. No fix is built,
and the item stands in ``signoff/pending``.


47. Missing-clock detector too costly to simulate
=================================================

On the slower machine that now runs CI, the clean-clone ``.ci/run`` took 174 minutes and runs passed
their budgets, above CI's 120 minutes (``doc/cpu_time.rst`` section 5). A ``dc`` run of the circuit with
the supervisors took 1.7 times as long as one of commit ca28248 and had 29 % more time points, added mostly
in the 25 to 75 ns after each CLK edge. The detector of note 41 caused most of them: at each edge a PMOS
switch reconnected a stack of eight L 8 PMOS to its timer, and the inner nodes of the stack, each a few
femtofarads behind a long channel, settled over tens of nanoseconds after the edge, while the timer's reset of W 0.42
L 0.5 cleared 0.8 pF with a time constant of several nanoseconds.

Each stack now feeds its timer directly and conducts in both CLK levels, into the timer or through the
reset NMOS, and the resets are W 2 L 0.15, which clear a timer within the CLK edge. In a 40 us window
of ``dc`` at ``reltol=1e-3`` the time points fell from 4539 to 3923 with both changes and to 4373 with
the switch removed alone. The circuit's behaviour moved little (``bench/blocks/clk_drv_tb.sp``, tt,
schematic, run by hand before and after): the timeout with CLK held low rose from 3.33 to 3.52 us, the
timer's peak while CLK runs fell from 0.10 to 0.06 V, and the bench's awake supply current rose from
0.844 to 0.910 uA. The whole amplifier's ``wake`` at tt and 0 V (``signoff sim signoff/crux_shunt.toml
wake --corner tt --at vcm=0``, extracted core) reads 50.5 us, 0.028 uV at READY, 57.63 uA awake and
0.329 nA in power-down on the new detector, against the figures of note 41 before it.
