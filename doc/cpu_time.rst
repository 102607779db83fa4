.. ==========================================================================
.. cpu_time.rst : simulation time of the benches and of CI
.. ==========================================================================

=====================
crux-shunt CPU time
=====================

1. Simulation rate
==================

The whole amplifier is simulated in ngspice with one thread per run, ``reltol=1e-4`` and a 100 ns
step limit. The table below lists the runs that were timed on this 8-core machine while other
simulations shared it, so the wall times are upper bounds. Every run is of the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Sequencer
     - Simulated (us)
     - CPU (s)
   * - ``typ`` at tt, t_stop 165 us (before the benches were shortened)
     - transistors
     - 165
     - 1257
   * - ``wake`` at tt, vcm 0 and 5 V in parallel, t_stop 170 us
     - transistors
     - 170
     - 1432 each
   * - ``dc`` at tt, cut to 40 us
     - transistors
     - 40
     - 338
   * - ``dc`` at tt, cut to 40 us
     - Icarus through ``d_cosim``
     - 40
     - 107

The transistor sequencer is about 60 % of the device evaluations, and the 1.6 MHz clock edges set most
of the time steps. Co-simulating the same gate netlist in Icarus through ``d_cosim`` runs ``dc`` 3.2
times faster. ``dc`` and ``cmrr`` therefore use ``spice/crux_shunt_cosim.spice``, while ``wake`` and
``typ`` keep the transistor sequencer, whose leakage and edges are counted in the supply currents.

A 15 us window after the release was also run with other settings. ``reltol=1e-3`` took 64 % of the
time of ``reltol=1e-4``, and a 100 ns step limit in place of 10 ns took 84 %. The step limit was
raised. The tolerance was kept, because the offset allocation holds 5 uV for the numerical floor.

2. Timed sign-off runs
======================

The first whole ``signoff run`` of the configuration (a clean clone under ``.ci/run``) timed every
run. The table below lists one run of each bench, as wall time with up to eight runs sharing the
eight cores, from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Sequencer
     - Simulated (us)
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
   * - ``dc``
     - ``d_cosim``
     - 120
     - 326
     - 303
     - 332
   * - ``cmrr``
     - ``d_cosim``
     - 125
     - 315
     - 312
     - 306
   * - ``typ``
     - transistors
     - 90
     - 882
     -
     -
   * - ``wake``
     - transistors
     - 135
     - 925
     -
     -
   * - ``noise``, ``loop``, ``gm1``
     - none
     - ``.noise`` and ``.ac``
     - 9, 11, 1
     -
     -

The configuration asks for 3 ``typ``, 45 ``dc``, 15 ``cmrr``, 6 ``wake`` and 9 small-signal runs, about
6 CPU-hours in all. In that first run the ``typ`` and ``wake`` runs at ss_cold and ff_hot were not
simulated, because the sequencer was given as a plain netlist, which signoff takes at one corner only.

3. Whole CI run
===============

The first whole run of ``.ci/run`` on 8 cores took 55 minutes of wall time and 351 minutes of CPU,
without the four ``wake`` and two ``typ`` runs named above. The second, with every run, took 56
minutes of wall time and 402 minutes of CPU, because the ``typ`` runs at ss_cold and ff_hot overlap
``dc`` and the six ``wake`` runs overlap each other at the end. This is above the 30-minute aim and
within the 120 minutes that CI allows. The remaining levers are a shorter ``wake``, whose transistor
sequencer dominates the last 20 minutes, and the co-simulated sequencer in ``typ``.
