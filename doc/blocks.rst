.. ==========================================================================
.. blocks.rst : leaf cells, their ports and the top-level wiring
.. ==========================================================================

=====================
crux-shunt leaf cells
=====================

1. Top level
============

``spice/crux_shunt.spice`` joins the leaves as shown below. Subcircuit port order is the order
given in each table. Net names are lower case inside the macro.

.. code-block:: spice

   xclk   CLK PD ch rst_bias rst_hv rst_rrl rdy smp cm_trip vddl sclk srst p1 p1b p2 p2b g1 g1b g2 g2b
   +      h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb READY VDD VSS clk_drv
   xseq   sclk srst ch rst_bias rst_hv rst_rrl rdy smp vddl VSS seq
   xbias  IBIAS en enb vref vcm ibo ibp VDD VSS bias
   xfront INP INN h1 h2 hr hrb fp fn vgp vgn s1 dp1 dn1 VSS crux_front
   xpr    vgp vgn vref rst rstb ibp VDD VSS pseudo_res
   xdet   vgp vgn OUTP OUTN vref vcm ibp rst en enb cm_trip VDD VSS cm_det
   xamp   s1 dp1 dn1 OUTP OUTN p1 p1b p2 p2b rst rstb rrst rrstb rs rsb en enb ibo vcm VDD VSS crux_opamp
   xchfb  OUTN OUTP fp fn g1 g1b g2 g2b rst rstb vcm VDD VSS chop_lv

``crux_front`` is the drawn core. It holds ``chop_hv``, ``cap_bridge`` and ``ota_pair``, and the whole
amplifier simulates its extracted layout. The sequencer's ready flag is ``rdy``, because ngspice would
join a net ``ready`` to the ``READY`` pin.

2. Chopping phases and polarity
===============================

The chopping phase ``ch`` from ``seq`` is split by ``clk_drv`` into non-overlapping phases. While
``p1`` is high the input chopper connects INP to ``cp`` and INN to ``cn``, ``CH_fb`` connects OUTN to
``fp`` and OUTP to ``fn``, and the opamp gain from vgp - vgn to OUTP - OUTN is positive. While ``p2`` is
high every chopper is crossed and the opamp gain is negative. The closed-loop gain from INP - INN to
OUTP - OUTN is then +20 in both phases.

The table below lists the control nets. The logic-driven nets swing on ``vddl``, except the four HV
lines, whose output stages sit on VDD so that they can be parked high in power-down.

========  ==========  =====================================================================
Net       Domain      Function
========  ==========  =====================================================================
vddl      gated       logic supply, switched off by the header in power-down
p1, p2    vddl        free-running non-overlapping phases (CH_out, RRL demodulator)
p1b, p2b  vddl        complements of p1 and p2 for transmission gates
g1, g2    vddl        gated phases, both low while rst_bias is high (CH_fb)
g1b, g2b  vddl        complements of g1 and g2
h1, h2    VDD         HV coupled gate drive, same timing as g1 and g2 through matched drivers
hr, hrb   VDD         HV reset drive and its complement; hr follows rst_hv
rst       VDD         zero-differential reset, high while rst_bias is high and in power-down
rstb      VDD         complement of rst
rrst      VDD         RRL integrator reset, high while rst_rrl is high and in power-down
rrstb     VDD         complement of rrst
rs, rsb   vddl        RRL hold strobe and its complement, high from count 1 to 4 of each half-period
en, enb   VDD         enable (PD low) and its complement
========  ==========  =====================================================================

3. Leaves
=========

Each leaf is an xschem schematic in ``xschem/``. The ports are listed in subcircuit order.

============  ==========================================================================================
Leaf          Ports
============  ==========================================================================================
crux_front    INP INN h1 h2 hr hrb fp fn vgp vgn s dp dn VSS
chop_hv       INP INN cp cn h1 h2 hr hrb gp1 gp2 gn1 gn2 gr grb VSS
cap_bridge    cp cn fp fn vgp vgn VSS
pseudo_res    vgp vgn vref rst rstb ibp VDD VSS
ota_pair      vgp vgn s dp dn
ota_stage1    set by the opamp, inside ``crux_opamp``
chop_lv       a b ya yb c1 c1b c2 c2b r rb vr VDD VSS
ota_stage2    set by the opamp, inside ``crux_opamp``
ota_out       set by the opamp, inside ``crux_opamp``
ota_cmfb      set by the opamp, inside ``crux_opamp``
rrl           outp outn ip in p1 p1b p2 p2b rrst rrstb rs rsb ibr VDD VSS
bias          IBIAS en enb vref vcm ibo ibp VDD VSS
cm_det        vgp vgn outp outn vref vcm ibp rst en enb cm_trip VDD VSS
clk_drv       CLK PD ch rst_bias rst_hv rst_rrl rdy smp cm_trip vddl sclk srst p1 p1b p2 p2b g1 g1b g2 g2b
              h1 h2 hr hrb rst rstb rrst rrstb rs rsb en enb READY VDD VSS
============  ==========================================================================================

``chop_lv`` connects ya to a and yb to b while c1 is high, ya to b and yb to a while c2 is high, and
both outputs to vr while r is high. Where it has no reset, r is tied to VSS and rb to VDD.

``chop_hv`` brings the HV gate nodes out as ports (gp1 and gp2 in the INP well, gn1, gn2, gr and grb
in the INN well) only so that the small-signal benches can bias them. They connect to nothing else, and
inside ``crux_front`` they are internal nets. The ``loop`` and ``noise`` benches therefore use the
schematic leaves of the front end.

The bias sinks ``ibo`` and ``ibp`` pull 1 uA each out of a diode-connected PMOS in the receiving
block. ``rrl`` takes its 1 uA sink ``ibr`` from inside ``crux_opamp``, and sources or sinks its
correction currents at ``ip`` and ``in``, the first-stage output nodes ahead of ``CH_out``.

``cm_det`` watches two pairs of nets. It compares vgp and vgn each with vref + 0.23 V and
vref - 0.23 V (thresholds from a resistor ladder on vref, about 115 nA), and OUTP and OUTN each with
0.765 and 0.235 of VDD, which is vcm +- 0.265 VDD (a divider of 13.6 Mohm from VDD to VSS with its
midpoint on vcm, about 130 nA). Either
pair asserts ``cm_trip`` once its excursion lasts about 1.5 us, so that the chopping spikes never trip
it. The two low comparators share the slow stage on ``xl`` through series NMOS, and the two high
comparators share the stage on ``yh`` through parallel PMOS. ``clk_drv`` takes ``cm_trip`` into the
sequencer's asynchronous reset beside PD and the power-on reset, without switching off ``vddl``, so
READY falls and the whole wake-up sequence repeats. The output comparators are ignored while ``rst`` is
high, because the outputs rise from VSS with vcm during the reset.

The output window is wider than full scale (0.3 V per output) with its step overshoot and the chopping
ripple left before the RRL has settled, and narrower than the linear range of the class-AB stage, which
needs 0.3 V to each rail (vcm +- 0.51 V at 1.62 V). As a ratio of VDD it is the same at every process,
resistor and temperature corner, and it widens with the supply as the linear range does. Each output
carries one NMOS and one PMOS gate of W=1 L=1 um, the same on both sides. A header on ``enb`` and a
footer on ``en`` open the divider in power-down. The detector draws about 0.5 uA awake and is parked
low in power-down. The window, filter time and current are measured by ``bench/blocks/cm_det_tb.sp``.

In power-down ``clk_drv`` holds the inputs of the h1, h2, hr and hrb output stages low, so the four
lines park at VDD and each coupling MIM unit carries its common mode less VDD instead of the full
common mode. At the release all four lines fall, h1 is pulsed high from about 100 to 220 ns and hrb
rises at the end of that pulse. This primes the cross-coupled restorers of ``chop_hv``, so gp2, gn2 and
gr sit on their inputs before ``rst_hv`` rises and the first reset and chopping phases get the full
gate swing. The delays come from an always-on chain of long-channel inverters started by ``en``.

``clk_drv`` also detects a missing clock. Two timers on ``vddl`` charge a 0.8 pF MIM unit from a stack
of long PMOS, one while CLK is low and one while it is high, and each is cleared in the other level.
When either passes its inverter threshold, ``clk_lost`` restarts the sequence in the same way as
``cm_trip``, so READY falls and the wake-up repeats once CLK returns. The timeout is about 3.5 us at tt,
5.8 us at ss_cold and 2.5 us at ff_hot (``bench/blocks/clk_drv_tb.sp``, schematic, run by hand at each
corner on the netlist of commit 0abf92b, design note 41). Each stack conducts
all the time while awake, into its timer or through the timer's reset, and nothing flows in power-down
(design note 47).

``cm_trip`` and ``clk_lost`` reach the sequencer through a restart stretch on VDD. Their NOR drives an
hvt PMOS of 8 um that charges a 12 x 12 um MIM unit (``trip_hold``) within a nanosecond, and three L 8
NMOS in series discharge it once both inputs are low again. The sequencer's asynchronous reset is
``srst_n = nor(pd_hold, por, trip_hold)``, so ``srst`` lasts at least about 140 ns at tt (200 ns at
ss_cold, 130 ns at ff_hot) however short the trip, and ends that long after a longer trip has cleared.
Both inputs are low in power-down, where the stretch holds no charge and draws only leakage.

4. Sequencer
============

``seq`` is synthesised from ``rtl/seq.sv`` to sky130_fd_sc_hd cells on ``vddl``. Beside the ports of
the architecture it has ``rst_hv``, which is low during the asynchronous reset and the synchroniser,
rises once the reset is released, and falls with ``rst_bias``. The HV reset drive therefore first
sees ``hrb`` high, which sets the reset latch to a known state, before ``hr`` rises.

It also has ``smp``, the strobe of the RRL hold. ``smp`` rises on the clock edge where the 4-bit phase
counter becomes 1 or 9 and falls where it becomes 4 or 12, four clock cycles after each edge of ``ch``
and on the same edge as the release of ``rst_bias``. The RRL's master hold tracks while ``rs`` is high
and its slave takes the master's value while ``rs`` is low, so the RRL output stage sees the integrator
as it stood in the middle of the half-period.
