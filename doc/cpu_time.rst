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
took 51.5 minutes of wall time and 362 minutes of user CPU. The run of commit ca28248, with the model,
the sequencer's bench and flow, the range detector's ``cm_step`` and three faults, took 44 minutes of
wall time on a clean clone. Its summed run time, estimated from the file times of its run folders, is
about 316 minutes: ``dc`` 161, ``wake`` 55, ``cmrr`` 52, ``typ`` 35, ``cm_step`` 7, ``rrl`` 5 and every
other bench under 2 (faults not counted).

The run of commit cfd4d0d, with the missing-clock detector, the output-range check and the parked HV
lines, passed on a clean clone in 82 minutes of wall time. It shared the 8 cores with up to four
mode-change runs of ``make modes`` for most of that time, so its file-time estimate of about
606 minutes summed (``dc`` 364, ``typ`` 79, ``cmrr`` 77, ``wake`` 42 and more) overstates the cost of
the circuit and is not compared with the runs above.

4. Attempts on the summed run time
==================================

The summed run time has stayed above its 200 minutes in three recorded attempts, listed below with what
each changed. The figures of the third come from hand runs of the first 40 us of ``wake`` at tt (the
deck of ``signoff sim ... wake --corner tt --at vcm=0``, shortened, one run beside five others on this
8-core machine).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 1. ``set xtrtol=7`` in the co-simulated benches
     - 1.6 times fewer time points in ``dc`` and ``cmrr``, adopted (section 1)
   * - 2. clock edges of 20 ns, and a smooth clock without breakpoints
     - 9597 and 3941 time points against 8742 in a 30 us window of ``dc``, the analysis no faster
       (section 1), not adopted
   * - 3. ``.option bypass=1``, Gear integration, and the transistor sequencer without its step limit
     - 7854 points in 103.6 s, 6401 points in 117.4 s, and 4829 points in 95.7 s, against 7851 points in
       104.8 s as it stands. Only the last is faster, by 9 %, and it loses sequencer counts (design note 26).
       None adopted

The profile of that window (``rusage all``, 25 us) shows why the time step is not the lever. The device
load takes 64 % of the analysis, the matrix factor 21 % and the solve 7 %, over 5461 circuit equations at
3.1 Newton iterations per time point. Of the 1030 transistors about 580 are the kit cells of the
sequencer, which make a ``wake`` or ``typ`` time point about four times as costly as one of ``dc``.
The 45 ``dc`` runs (five samples at three corners and three common modes) each need about 100 us to
READY and two plateaus that settle to 5 uV in 58 us each, and in the run of commit 98c46ca every plateau
of every sample reached that tolerance only in its last one or two periods. Neither the count nor the length of
the runs can therefore shrink without weakening a row, so the sign-off stays above 200 minutes of summed
run time. Divided over 2 cores, the 377 minutes of that run would take about 190 minutes of wall time,
above CI's 120.
