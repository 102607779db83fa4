.. ==========================================================================
.. cpu_time.rst : simulation time of the benches and of CI
.. ==========================================================================

===================
crux-shunt CPU time
===================

1. Simulation rate
==================

The whole amplifier is simulated in ngspice with one thread per run. The benches with the transistor
sequencer (``typ``, ``wake``) use ``reltol=1e-4``; the co-simulated ``dc``, ``cmrr`` and ``cm_step``
use ``reltol=1e-3`` and ``xtrtol=14`` since section 5 (with no mismatch ``dc`` read 0.01 uV at tt at
1e-4). The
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

The transistor sequencer of ``wake`` (and of ``typ`` until section 5) needs a 10 ns step limit (design
note 26), which costs about 1.6 times the time points of those benches.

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

5. A slower machine
===================

The machine that runs CI now (8 cores, AMD EPYC at 2.0 GHz) is slower per core than the one of the
sections above. Two lone ``dc`` runs side by side on it (``signoff sim signoff/crux_shunt.toml dc
--corner tt --samples 0 --at vcm=2.5``, extracted core) took 6.9 minutes on the tree of commit ca28248
and 11.8 minutes on the tree of commit 752ae75, with 35341 and 45591 time points. The clean-clone
``.ci/run`` of commit b88e479 on it ran 174 minutes of wall time and 1305 minutes of user CPU, and
crux_shunt ended SIGNOFF FAIL only because runs passed their budgets (``typ`` 45 minutes, every ``dc``
and ``cmrr`` run 15 minutes). With raised budgets the run of commit 752ae75 took 45 to 52 minutes for a
``typ`` run and 20 to 24 minutes for a ``dc`` run under full load, and it was stopped unfinished.

The table below gives a 40 us window of ``dc`` at tt (the deck of the run above with ``.tran 100n 40u``
and ``rusage all``, run by hand in ngspice, four runs at a time; the second block of rows ran beside a
different set of runs, so its times compare only with each other).

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Analysis (s)
   * - as in commit 752ae75 (``reltol=1e-4``, ``xtrtol=7``)
     - 9765
     - 126.8
   * - ``reltol=1e-3``
     - 4539
     - 80.5
   * - detector stack feeding its timer without a switch
     - 9386
     - 119.8
   * - both
     - 4373
     - 61.2
   * - ``reltol=1e-3`` (again, other load)
     - 4539
     - 93.2 (user)
   * - ``reltol=1e-3``, no switch (again)
     - 4373
     - 79.2 (user)
   * - ``reltol=1e-3``, ``xtrtol=14``
     - 3462
     - 76.8 (user)
   * - ``reltol=1e-3``, ``xtrtol=14``, no switch
     - 3402
     - 57.9 (user)
   * - ``reltol=1e-3``, ``xtrtol=14``, no switch, reset NMOS W 2 L 0.15, options set in the deck
     - 2972
     - 63.4 (user)

Three changes were adopted. The missing-clock detector's stacks feed their timers directly and its
reset NMOS are wider and shorter (design note 47). ``dc``, ``cmrr``, ``cm_step`` and ``typ`` set
``reltol=1e-3`` and ``xtrtol=14`` in their decks. ``typ`` co-simulates the sequencer as ``dc`` does,
since at ``reltol=1e-4`` with the 10 ns step limit its kit cells took 45 to 52 minutes a run under
full load; ``wake`` keeps them at every corner and both common modes. ``wake`` stays at
``reltol=1e-4``: at ``reltol=1e-3`` its transistor sequencer never released ``rst_bias`` in two runs at
tt and 0 V (``signoff sim ... wake --corner tt --at vcm=0``, with the detector before and after note 47).

The table below compares the full ``dc`` deck at both tolerances on the same netlist (tt, 2.5 V, mismatch
samples 1 and 2, ``signoff sim ... dc --corner tt --samples 2 --at vcm=2.5``, extracted core, the two
pairs run side by side beside six other runs). The samples differ from those of earlier records,
because removing two devices shifts the draws of the devices after them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 1, 1e-4 / 1e-3
     - Sample 2, 1e-4 / 1e-3
   * - offset (signed, uV)
     - -2.179 / -2.154
     - 0.530 / 0.533
   * - gain error (%)
     - 0.0391 / 0.0402
     - 0.0210 / 0.0235
   * - ripple (mV)
     - 0.672 / 0.633
     - 0.726 / 0.701
   * - time points
     - 40294 / 16423
     - 40252 / 16421
   * - run time (s)
     - 769 / 341
     - 793 / 356

The same looser tolerance on the tree of commit 752ae75 (reltol only, xtrtol 7) moved the offset of the
same two draws by 0.026 and 0.005 uV and took 506 to 582 s against 980 s. With the new settings, single
runs beside about eight others took 328 s for ``cmrr`` at tt (174.9 dB with no mismatch), 359 and 367 s
for ``cm_step`` at ss_cold (both rows met) and 187 s for ``typ`` at tt (step gain 20.0009).

The clean-clone ``.ci/run`` of commit 0abf92b (clone beside the project, empty HOME, a bare
environment) passed on this machine with both configurations at SIGNOFF PASS in 89.9 minutes of wall
time and 587.7 minutes of user CPU. One hand run of ``mode_clock_stop`` (design note 41) used one core
beside it for most of that time. The table below gives each bench's runs, summed and longest run time
from the file times of its run folders, and the budget a run now has, twice the longest run rounded
up. The run itself had the looser budgets of that commit (``typ`` 20, ``dc`` and ``cmrr`` 25, ``cm_step``
25, ``rrl`` 15, ``wake`` 70 minutes).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed (min)
     - Longest run (min)
     - Budget a run (min)
   * - ``dc``
     - 45
     - 289
     - 7.2
     - 15
   * - ``wake``
     - 6
     - 195
     - 33.1
     - 69
   * - ``cmrr``
     - 15
     - 87
     - 6.5
     - 13
   * - ``rrl``
     - 3
     - 19
     - 8.0
     - 18
   * - ``cm_step``
     - 2
     - 15
     - 7.9
     - 16
   * - ``typ``
     - 3
     - 13
     - 4.7
     - 10
   * - ``model``, ``seq_flow``
     - 3, 1
     - about 8, 2.6
     - 2.5, 2.6
     - 6, 6
   * - ``noise``, ``loop``, ``gm1``, ``seq_tb``, ``front``
     - 3, 3, 3, 1, 45
     - under 1 each
     - 0.4, 0.3, 0.1, under 0.1, 0.5
     - 1, 1, 1, 1, 2

The run of commit 056cf82, with budgets at twice the longest runs above, passed on a clean clone in
86.7 minutes of wall time and 632.7 minutes of user CPU, with both configurations at SIGNOFF PASS
and no run out of its budget; its longest ``wake`` run took 34.0 minutes and its longest ``rrl`` run
8.7, so those two budgets now come from it (69 and 18 minutes).

The ``wake`` runs start after ``dc`` and ``cmrr`` in signoff's order of rows and end last, so the
transistor sequencer's 33 to 34 minutes form the tail of the run. The summed run time stays near three times
the 200 minutes that the specification aims at (``cpu_budget`` in ``signoff/pending``).
