CI time
=======

Each testbench runs as one ngspice process on one core, and ``signoff run`` runs as many of them at once as
the machine has cores. Every deck prints ngspice's ``rusage``, and every post prints the CPU time of its run
as ``cpu_s``. The table below is the output of ``python3 measure/cpu_time.py build/signoff`` over the runs of
``make test`` on a clean clone of commit 7fc2ce2 on the 8-core development machine, which stopped after the
channel's configuration (its verdict was FAIL, because the pending list did not yet hold the ripple and
pm_loops rows); the drawn array's configuration was then run on its own in the working tree.

Times of the testbenches
------------------------

.. list-table::
   :header-rows: 1

   * - configuration
     - testbench
     - runs
     - CPU seconds a run
     - core-minutes
   * - dowtap
     - corr (five corners in both ranges, 16 mismatch runs, 60 Mchip/s)
     - 31
     - 275 to 489
     - 197.1
   * - dowtap
     - hold (five corners)
     - 5
     - 518 to 572
     - 44.9
   * - dowtap
     - ripple (five corners in both ranges)
     - 10
     - 12 to 712 (12 s: the run at sf_hot in the fast range that reached no operating point)
     - 89.1
   * - dowtap
     - stab (five corners in both ranges)
     - 10
     - 41 to 274
     - 24.4
   * - dowtap
     - start (five corners, two ramps)
     - 10
     - 30 to 68
     - 8.0
   * - dowtap
     - all
     - 66
     -
     - 363.6

The channel's specification took 2,912 s of wall time on 8 cores.

The last whole run, ``.ci/run`` on a clean clone of commit 1e2ccb3 with an empty HOME, ended in SIGNOFF OPEN for
both configurations, caught both planted faults and took 4,840 s of wall time on 8 cores. Its runs sum to
524.3 core-minutes (``measure/cpu_time.py``): correlation 269.5, channel hold 57.0, ripple 108.4, stability
26.1, start-up 7.2 and the drawn array's hold 56.1. Its first twelve minutes shared the machine with five
other runs, so its correlation runs took 331 to 763 s against 275 to 489 s in the run above, and the channel's
specification took 3,685 s; the fault run took 390 s and the array's configuration 13 minutes. The planted fault of the channel (one more
correlation run at tt) and the drawn array's configuration (DRC, LVS, extraction, five hold runs on the
extracted array and the layout fault) come on top. The array's configuration, run on its own in the working tree at commit 1e2ccb3, took 13 minutes of
wall time for its specification: DRC 11 s, LVS 8 s, extraction 8 s, five hold runs of 693 to 725 s of CPU
(59.3 core-minutes) and 34 s for the layout fault. The whole sign-off is therefore about 430 core-minutes.

The whole sign-off misses the aim of 200 core-minutes by about a factor of two, and it is listed in
signoff/pending. It fits CI's 120 minutes on 8 cores, but not on 2. A correlation run costs 400 to 450 s of
CPU, against 11 to 17 minutes in the first channel, from half the transistors (no interlocks), xtrtol 20 and
the slow range started in its own range. Nine tenths of a run is device evaluation, and the sharp edges of the
logic's switching load set a third of its time points (doc/design_notes.rst, testbenches and time).

Where a correlation run spends its time
---------------------------------------

A copy of the correlation run at tt in the fast range (commit e4087bf, the sign-off's deck with ``rusage all``,
run alone) took 349 s of CPU: 61 s for the operating point and 288 s for the transient. The operating point
fails Newton, both gmin stepping methods and source stepping before ngspice's transient fallback finds it,
and it does so twice (9,753 iterations). The transient took 13,600 time points (2,328 rejected) and 46,239
iterations, 5.6 ms each, of which 90 % is device evaluation. Over the 32 measured chips the accepted points
gather at the eight clock edges of each chip, 15 to 24 points an edge, against 2 to 3 points in each 0.6 ns
between them, so the clock's edges set about two thirds of the points.

Trials on the same copy, each against the run above:

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - operating point from source stepping and the transient fallback alone (``optran 0 0 1``)
     - 4,358 in place of 9,982 iterations for the operating point, 28 s in place of 45 s; the measured peak
       moved by 0.04 % of 16 a and psr_db by 0.03 dB, because the start differs, so it was not kept
   * - transient fallback alone (``optran 0 0 0``)
     - fails with a time step too small
   * - ``out_undef=0`` on the sequencer's bridges, so that the control lines start low
     - the operating point still needs the fallback
   * - abstol 1e-10 and vntol 1e-5
     - 11,322 accepted points against 11,284, no saving
