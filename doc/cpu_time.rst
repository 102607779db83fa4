.. ==========================================================================
.. cpu_time.rst : simulation time of the benches and of CI
.. ==========================================================================

===================
crux-shunt CPU time
===================

1. Simulation rate
==================

The whole amplifier is simulated in ngspice with one thread per run and ``reltol=1e-4``, which the
offset allocation needs for its 5 uV numerical floor (with no mismatch ``dc`` reads 0.01 uV at tt). The
1.6 MHz clock sets the time step. In a 30 us window of ``dc`` at tt (co-simulated sequencer, schematic,
one run alone on this 8-core machine), 70 % of the time points lie within 3 ns after a CLK edge, about
30 points an edge, although only one CLK edge in 16 moves the chopper. The table below lists the
settings that were tried on that window.

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Analysis (s)
     - Adopted
   * - as before (ngspice lowers ``trtol`` to 1 for any XSPICE device)
     - 8742
     - 24.2
     - no
   * - ``set xtrtol=7``, the default of every other bench
     - 5496
     - 17.4
     - yes, ``dc`` and ``cmrr``
   * - 20 ns CLK edges in place of 2 ns
     - 9597
     - 26.3
     - no
   * - a smooth clock without breakpoints (tanh of a sine, 2 ns edges)
     - 3941
     - 15.4
     - no, no faster

The transistor sequencer of ``typ`` and ``wake`` needs a 10 ns step limit (design note 26), which costs
about 1.6 times the time points of those two benches.

2. Timed sign-off run
=====================

The ``.ci/run`` of commit 98c46ca on a clean clone, with an empty HOME, took 51.5 minutes of wall time
on 8 cores. The table below gives the summed and longest run time of each bench of
``signoff/crux_shunt.toml``, taken from the run folders, with up to eight runs sharing the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated (us)
     - Summed (min)
     - Longest run (min)
     - Budget a run (min)
   * - ``dc``
     - 45
     - 234
     - 188.8
     - 5.4
     - 15
   * - ``wake``
     - 6
     - 135
     - 74.9
     - 13.6
     - 45
   * - ``cmrr``
     - 15
     - 222
     - 55.3
     - 4.2
     - 15
   * - ``typ``
     - 3
     - 166
     - 49.0
     - 17.0
     - 45
   * - ``rrl``
     - 3
     - 60
     - 7.8
     - 3.1
     - 10
   * - ``noise``, ``loop``, ``gm1``
     - 9
     - ``.noise`` and ``.ac``
     - 1.0
     - 0.2
     - 5

The summed run time of the whole sign-off is 377 minutes, above the 200 minutes that keep it within
CI's 120 minutes on a 2-core machine. The settled-state rule roughly doubled the length of ``dc`` and
``cmrr``, and ``dc`` alone takes half of the time. The drawn core's configuration took under a minute.
signoff dispatches the runs in the order of the rows of the locked limits, so the ``wake`` runs start
after ``dc`` and ``cmrr`` and leave a tail of about 12 minutes.

3. Whole CI runs
================

The first circuit's whole ``.ci/run`` took 55 minutes of wall time and 351 minutes of CPU, and 56 and
402 minutes with every run. The run of commit 98c46ca, with the settled benches and the extracted core,
took 51.5 minutes of wall time and 362 minutes of user CPU.
