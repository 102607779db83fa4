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

11. Kit flip-flops miscount at the default transient tolerance
==============================================================

The converted sequencer counted wrongly in ngspice at the default ``trtol`` with 2, 5 and 10 ns step
limits and 2 ns clock edges (scratch runs of the converted netlist, tt). ``.option trtol=1`` counts
correctly and is faster than a 0.2 ns step limit. ngspice already uses ``trtol=1`` whenever XSPICE
devices are present, as in ``dc`` and ``cmrr`` with the co-simulated sequencer.

12. Skew between the HV and CH_fb phase drivers
===============================================

With identical output stages the h1 driver, loaded by about 2 pF of coupling capacitors, lagged the g1
driver by 1.04 ns at tt and 1.59 ns at ss_cold (``bench/blocks/clk_drv_tb.sp``), above the 1 ns that
the gain budget allows. The g stage is now a quarter-size copy driving a 0.46 pF MIM replica load, and
the skew at tt is below 0.1 ns. ss_cold has not been run on this revision.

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
bench (second sign-off run, schematic). The post script stopped at the missing READY edge, and signoff
then discarded every figure of those runs, so the wake-up time and both supply currents went
unmeasured as well. The post script now prints every figure that does not need READY and leaves out
only the READY error, whose row then fails for want of a value. The missing READY itself is open
(``signoff/pending``); note 11 gives the likely cause.
