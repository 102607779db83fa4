.. ==========================================================================
.. datasheet.rst : crux-shunt datasheet
.. ==========================================================================

======================================================
crux-shunt: chopper instrumentation amplifier, SKY130
======================================================

1. Description
==============

crux-shunt is a capacitively coupled chopper instrumentation amplifier, delivered as a hard macro on
SKY130. It reads the drop across a milliohm shunt in a processor supply rail for on-die power telemetry,
with a gain of 20 and an untrimmed input offset of at most 50 uV at a common mode anywhere from 0 to 5 V.
The input capacitors block the common mode, so every active circuit runs from one supply of 1.62 to
1.98 V. The amplifier powers down between telemetry windows and wakes into a defined, settled state,
which it flags with READY.

A floating chopper of g5v0d10v5 NMOS switches in isolated p-wells, driven through capacitors, chops the
input at 100 kHz. A bridge of MIM units (20 Cin units to one Cfb unit per side) sets the gain. A
three-stage nested-Miller opamp, demodulated after its first stage, integrates the error into 20 pF per
output, and an AC-coupled ripple-reduction loop (RRL) cancels the first-stage offset. The RRL samples
its integrator at mid half-period and holds it, so that its own mismatch leaves no offset. A small
synthesised sequencer divides the 1.6 MHz clock into the chopping phase and runs the wake-up sequence.
A range detector on the opamp inputs repeats that sequence when a common-mode step drives them out of
the first stage's window. The design follows *Capacitively-Coupled Chopper Amplifiers* (Fan, Makinwa,
Huijsing), chapters 4 to 6.

2. Block diagram
================

The signal path and its control are shown below. The drawn core ``crux_front`` holds the input
chopper, the capacitor bridge and the input pair.

.. code-block:: text

               +-------------------- crux_front (drawn) -----------+
    INP --10R--+                  cap_bridge                    crux_opamp
               |  +----------+   Cin 20u   vgp  +----------+ +------+ +--------+ +--------+
    shunt      +--| chop_hv  |---||------+--o--| ota_pair |-|stage1|-| CH_out |-|stage2, |-+-> OUTP
               |  |(floating)|---||---+  |     +----------+ +------+ +--------+ |out,CMFB| |
    INN --10R--+  +----------+        |  |  vgn      ^          ^              +--------+ +-> OUTN
                     ^ h1 h2 hr       |  +-pseudo_res (vref, reset, clamps), cm_det       |
                     |                +--||--Cfb 1u--+--CH_fb (chop_lv, reset to vcm)-----+
                     |                                 rrl (sampled hold) <--Cs-- OUTP/OUTN
               clk_drv <-- seq (CLK 1.6 MHz, PD)      bias <-- IBIAS (1 uA from outside)

3. Ports
========

The macro has the ports in the table below, in the order of its subcircuit.

=======  =========  ===============  ==========================================================
Port     Direction  Level            Function
=======  =========  ===============  ==========================================================
INP      in         -0.03 to 5.03 V  shunt high side, 10 ohm source
INN      in         -0.03 to 5.03 V  shunt low side, 10 ohm source
OUTP     out        VDD/2 +- 0.3 V   differential output, 20 pF to VSS, VSS in power-down
OUTN     out        VDD/2 +- 0.3 V   differential output, 20 pF to VSS, VSS in power-down
CLK      in         0/VDD            1.6 MHz clock, keeps running in power-down
PD       in         0/VDD            power-down, active high, asynchronous
READY    out        0/VDD            high once the output has settled after PD is released
IBIAS    in         up to VDD        1 uA sourced into the pin while awake, open in power-down
VDD      supply     1.62 to 1.98 V   single supply
VSS      supply     0 V              ground and substrate
=======  =========  ===============  ==========================================================

4. Operating conditions
=======================

Every figure of section 5 holds over the conditions in the table below.

==============================  ====================  ==============================================
Condition                       Range                 Note
==============================  ====================  ==============================================
Supply VDD                      1.62 to 1.98 V
Temperature                     0 to 100 C
Input common mode               0 to 5 V              INP and INN together
Differential input              -30 to +30 mV         full scale, output +-0.6 V
Source resistance               10 ohm per side
Load                            20 pF per output      to VSS
Clock                           1.6 MHz, 0/VDD        divided by 16 into the 100 kHz chopping phase
Bias current                    1 uA into IBIAS       from an external PMOS mirror
==============================  ====================  ==============================================

The corners of the sign-off are tt (typical process, 1.8 V, 27 C), ss_cold (slow process, 1.62 V, 0 C,
high resistance and capacitance) and ff_hot (fast process, 1.98 V, 100 C, low resistance and
capacitance).

5. Electrical characteristics
=============================

The table below gives every row of the sign-off with its limit and its worst figure at each corner,
over every mismatch sample and common mode that the row runs. Its figures come from the clean-clone CI
run of commit 0abf92b, on the current circuit (``doc/cpu_time.rst`` section 5). Rows marked stretch
gate nothing. The
source column says where each figure comes from. "Extracted core" means the whole amplifier with the
drawn ``crux_front`` as its extracted layout and every other block as schematic. "Schematic" means
block or loop benches on the schematic leaves, which bias inner nets of the front end or avoid the kit's
negative noise of an on g5v0d10v5 switch. "Model" means the real-number model with parameters from
block simulations at the same corner. In ``dc``, ``cmrr``, ``cm_step`` and ``typ`` the synthesised
sequencer is co-simulated in Icarus through ideal XSPICE bridges, while ``wake`` simulates its kit cells
as transistors. The noise is an estimate from the white floor of ``.noise`` on the unchopped loop with the
input switches' on-resistance noise added, because ngspice has no periodic noise analysis.

.. include:: datasheet_rows.rst

The five mismatch samples of the table understate the spread. Over the 30 further draws of ``make mc``
(tt, 2.5 V common mode, extracted core, run of commit 36d88a7, on the detector before design note 47,
``doc/mc_record.rst``) the worst ``offset`` is 6.08 uV and the worst ``gain_error`` 0.129 %, 2.6 and
3.2 times the worst of the table at tt.

The ``ripple`` row is the sum of the amplitudes of the 100 kHz and 200 kHz tones of the differential
output over one chopping period, at zero input and after each full-scale step (``scripts/post_dc.tcl``).
It is not the peak deviation of the output. In the table's run it misses its 2 mV stretch target at
ss_cold, with 2.115 mV for mismatch sample 3 at 2.5 V common mode. At full scale the output carries a short spike at each
chopping edge, and its peak deviation from the period mean fails the 2 mV stretch target. In ``dc`` at
tt, 2.5 V common mode and nominal mismatch (``signoff sim --samples 0``, commit 5c80c29, extracted core)
the peak deviation is 13.6 mV at +30 mV and at -30 mV, and the output stays more than 2 mV from the
mean for about 1.1 us of each period (read off the run's output waveform over the last whole period of
each plateau). At zero input it is 0.08 mV, and the ``ripple`` figure of the same run is 0.43 mV. The
spike carries almost no net area, so the tones stay small (design note 46).

The drawn core is also judged alone on its extracted layout (``signoff/crux_front.toml``): zero DRC
errors, an LVS match, and the row ``front_offset``, the input-referred offset that clock coupling and
charge injection put on vgp and vgn, at 0, 2.5 and 5 V for five mismatch samples at tt, ss_cold and
ff_hot. In the clean-clone CI run of commit 0abf92b the verdict is SIGNOFF PASS and ``front_offset``
reads 1.07 to 1.86 uV against its 50 uV limit (extracted layout; worst at ff_hot, 0 V, sample 3).

6. Typical curves
=================

Each curve below comes from one bench run at tt of the sign-off run of commit ca28248 and names the
bench. The plots are made by ``scripts/plot_curves.tcl`` from the run folders (``make plots`` runs the
same benches anew with ``signoff sim``).

.. figure:: typ_step.png

   Step response, 20 mV at a 2.5 V common mode, after a wake-up (``typ`` at tt, extracted core).

.. figure:: wake_ready.png

   Wake-up with +30 mV held through power-down, PD released at 20 us, READY and the analog reset
   (``wake`` at tt and 0 V common mode, extracted core).

.. figure:: loop_gain.png

   Loop gain of the differential loop at gain 20 into 20 pF per output, choppers held in phase 1
   (``loop`` at tt, schematic).

.. figure:: model_spectrum.png

   Output spectrum of a one-second record (model, parameters from the block simulations at tt).

.. figure:: crux_front_layout.png

   Layout of the drawn core ``crux_front`` (``make layout``, Magic).

7. Power-down and wake-up
=========================

With PD high the bias is cut and IBIAS is left open, the header in ``clk_drv`` switches the logic
supply off, the outputs are clamped to VSS and READY is low. The reset switches hold vgp and vgn at
Vref, which collapses to VSS, and the RRL integrator is shorted. CLK keeps running, so only always-on
gate capacitance toggles.

When PD falls, the logic supply and the bias come up within 2 us, and the sequencer's reset is released
through a two-flop synchroniser. The zero-differential reset holds both Cin input plates on INN, the
Cfb output plates at VCM and the differential output at zero for two chopping periods, and is released
in the middle of a half-period, so that the input arrives as an ordinary step. READY rises nine
chopping periods after the reset, about 91 us after PD falls, when the output has settled to within a
small fraction of 0.1 % of full scale. Every settling figure of this datasheet (``wake_up``,
``ready_error`` and the 0.1 % statements of sections 7 and 8) is read on the output averaged over one
chopping period, as ``scripts/post_wake.tcl`` does, and not on its instantaneous value, which carries
the spikes at the chopping edges (section 5). A PD pulse of any length restarts the whole sequence, and so does
a supply ramp with PD low, through the power-on reset in ``clk_drv``.

In power-down the four HV drive lines are parked at VDD, so the gate coupling capacitors of the input
chopper carry the common mode less VDD. At the release the lines fall and a short pulse on h1
restores the switch gates before the reset phase begins.

While awake, three supervisors drop READY and restart the whole wake-up sequence. The table below lists
them with their thresholds (schematic, ``bench/blocks/cm_det_tb.sp`` and
``bench/blocks/clk_drv_tb.sp``). Each restart holds the sequencer's reset for at least 130 ns.

=====================  ==========================================  ==========================
Supervisor             Condition                                   Time to trip
=====================  ==========================================  ==========================
Virtual-ground range   vgp or vgn outside vref +- 0.23 V            about 1.5 us
Output range           OUTP or OUTN outside vcm +- 0.265 VDD        1.1 to 1.9 us
Missing clock          no CLK edge                                  2.5 to 5.8 us
=====================  ==========================================  ==========================

The output check is ignored while the zero-differential reset is held, because the outputs rise from
VSS with vcm after the release. A condition that persists holds READY low, and READY rises once the
wake-up has completed with the condition cleared.

8. Restrictions of use
======================

CLK must keep running while the amplifier is awake. If it stops, READY falls 3.2 us later (tt,
schematic, ``make modes``), while the output is still within 0.1 % of full scale, and the wake-up repeats from the
first CLK edge after the clock returns.

The input common mode may move while the amplifier is awake only within the first stage's window. A
step couples through Cin onto vgp and vgn almost in full. A step of 0.1 V moves them by 110 mV and the
output is back within 0.1 % of full scale after 5 us with READY high. Where vgp or vgn leaves
vref +- 0.23 V for about 1.5 us, the range detector drops READY and repeats the wake-up, and the output
is valid again when READY rises, about 93 us later (0.4 V steps at ss_cold in ``cm_step``). After a
0-to-5 V ramp in 10 us the first repeated wake-up drove the output out of its window, so the wake-up ran
twice and READY rose 140 us after the ramp, with the output settled (tt, schematic, ``make modes``). The cause of
that excursion is an open item in ``signoff/pending``.

A differential input beyond the full scale of +-30 mV drives the outputs out of the output window.
After 100 us at 300 mV, READY fell 4.3 us into the overload, stayed low to its end and rose again
87.5 us after it, with the output within 0.1 % of full scale (tt, schematic, ``make modes``).

The coupling capacitors of the input chopper's gate drive are single MIM units. While awake, the units
of the phase that is off hold the input voltage, up to 5.015 V at a common mode of 5 V with full scale,
15 mV beyond the 0 to 5 V over which the kit gives the MIM model. In power-down they hold at most
2.86 V after a 5 V common-mode ramp (``bench/blocks/chop_hv_tb.sp``, schematic, design note 40).

9. Model and sequencer
======================

The real-number model (``model/crux_shunt.sv``) holds the sequencer's RTL, a behavioural clock driver
with the power-on reset, and the analog path in discrete time: bridge shares, first-stage Gm1 and offset,
a two-pole opamp, both choppers, the sampled RRL, the output limit and seeded input noise at the
estimated white floor. The ``model`` bench simulates the blocks at the corner being judged, writes the
parameters, runs the model in Icarus, and compares its closed-loop gain with a held transistor run in the
same bench. The model is linear inside its output limit, so its INL shows only that limit and not the
devices' own nonlinearity. Its one-second record is in ``doc/model_record.rst``.

The sequencer passes its self-checking testbench and reset test in Icarus (``seq_tb``) and the stock
OpenROAD flow for sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners and a 5 % derate (``seq_flow``). Their figures are rows of the table in section 5.

10. Sign-off status
===================

The sign-off runs in CI on every landing (``make test``). What is not met is listed in
``signoff/pending``, each item with its reason. The mode changes of ``make modes`` are recorded in
``doc/modes.rst``, run on the schematic at tt with the supervisors of section 7 built. The runs of the
PD pulses, the supply ramp and the small common-mode step were made before the restart stretch was
added, which none of them triggers. The summed run time of a whole sign-off is recorded in
``doc/cpu_time.rst``.
