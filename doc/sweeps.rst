.. ==========================================================================
.. sweeps.rst : mismatch sweep and corner crossings
.. ==========================================================================

======================
crux-shunt long sweeps
======================

1. Mismatch sweep
=================

``make mc`` runs ``dc`` at tt and a 2.5 V common mode for 30 mismatch draws beyond the five of CI
(samples 60001 to 60030 of ``signoff sim --seed 6``). The run of commit 36d88a7 simulated the extracted
``crux_front`` inside the schematic of the rest of the amplifier, with the sequencer co-simulated in
Icarus. No value missed its limit. The table below gives the worst figure of each row, and
``doc/mc_record.rst`` lists every draw.

=============  ==========  ============================  ==============
Row            Limit       Worst of 30 (sample)          Range
=============  ==========  ============================  ==============
offset         50 uV       6.08 uV (60004)               0.08 to 6.08
gain_error     0.5 %       0.129 % (60009)               0.010 to 0.129
=============  ==========  ============================  ==============

2. Corner crossings
===================

``make crossings`` runs each block's shortest bench at four corners that the specification's ranges
allow but the locked corners do not reach (``bench/crossings.toml``). The table below defines them.

=========================  =======  ======  ======  ===============
Corner                     Process  VDD     Temp    Resistors, caps
=========================  =======  ======  ======  ===============
ss_cold_high_supply        ss       1.98 V  0 C     high
ff_hot_low_supply          ff       1.62 V  100 C   low
ss_cold_fast_passives      ss       1.62 V  0 C     low
ff_hot_slow_passives       ff       1.98 V  100 C   high
=========================  =======  ======  ======  ===============

The first run of ``gm1``, ``loop``, ``rrl`` and ``noise`` (commit 36d88a7, schematic) found two
failures. The ``noise`` bench found no operating point at any crossing (note 27), and the ``rrl`` bench
read a Gm5 range of 0 mV at ff_hot_slow_passives because its search ended at the sweep (note 28). Both
benches were mended and run again on commit 98c46ca, the noise bench at the three locked corners as well.
The whole amplifier's ``typ`` (transistor sequencer, extracted ``crux_front``) ran at the four crossings
on commit 98c46ca; a first attempt that shared the machine with the sign-off run timed out after 45
minutes a run and was repeated alone. The table below gives the figures after the fixes, from the
schematic except for the extracted front end in ``typ``.

====================================  ==========  =======================  =======================  =======================  =======================
Row (bench)                           Limit       ss_cold_high_supply      ff_hot_low_supply        ss_cold_fast_passives    ff_hot_slow_passives
====================================  ==========  =======================  =======================  =======================  =======================
first_stage_gm (gm1), uS              >= 170      221.7                    180.8                    183.6                    192.5
phase_margin (loop), deg              >= 55       87.2                     87.1                     87.2                     86.9
stability_cm_out (loop), deg          >= 55       69.3                     65.7                     66.0                     68.9
stability_cm_stage1 (loop), deg       >= 55       96.9                     96.1                     95.5                     98.5
switch_bias_loop (loop), mV           >= 0        431                      186                      128                      463
rrl_tau (rrl), us                     <= 16       13.0                     10.8                     9.1                      14.9
rrl_damping (rrl), %                  <= 25       8.7                      11.7                     15.3                     5.8
rrl_headroom (rrl), mV                >= 0        134                      153                      118                      177
function (typ), V/V                   19.9-20.1   19.992                   19.984                   19.973                   19.989
noise (noise), nV/rtHz, estimate      <= 60       29.1                     36.4                     30.3                     35.1
switch_bias_noise (noise), mV         >= 0        464                      213                      159                      492
====================================  ==========  =======================  =======================  =======================  =======================

The noise figures are estimates from ``.noise`` on the held loop with the switch on-resistance noise
added, as in the sign-off.
