CI time
=======

Each testbench runs as one ngspice process on one core, and ``signoff run`` runs as many of them at once as
the machine has cores. Every deck prints ngspice's ``rusage``, and every post prints the CPU time of its run
as ``cpu_s``.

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
     - 252 to 379
     - 157.8
   * - dowtap
     - hold (five corners)
     - 5
     - 346 to 424
     - 32.6
   * - dowtap
     - ripple (five corners in both ranges)
     - 10
     - 420 to 557
     - 80.3
   * - dowtap
     - stab (five corners in both ranges)
     - 10
     - 15 to 33
     - 3.9
   * - dowtap
     - start (five corners, two ramps)
     - 10
     - 18 to 45
     - 5.4
   * - dowtap_array
     - hold on the extracted array (five corners)
     - 5
     - 360 to 403
     - 31.8
   * - all
     -
     - 71
     -
     - 311.8

The table is the output of ``python3 measure/cpu_time.py build/signoff`` after ``.ci/run`` on a clean clone of
commit 733dc04 with an empty HOME on the 8-core development machine. Both configurations ended in SIGNOFF OPEN
and both planted faults were caught. The run took 2,937 s of wall time: the channel's specification 2,186 s,
its fault 294 s, and the drawn array's configuration about 8 minutes (DRC 12 s, LVS 7 s, extraction 7 s,
specification 415 s, layout fault 22 s). The fault runs add about 5 core-minutes to the table.

The stability runs fell from 26 to 4 core-minutes once the held gates were tied through 10 MOhm in place of
1 GOhm, because the operating point no longer needs the transient fallback there, and the hold runs from 57 to
33 core-minutes with the new conveyor and the read. The whole sign-off still misses the aim of 200
core-minutes, about 160 minutes on 2 cores, and is listed in signoff/pending.

The previous landing's run, ``.ci/run`` on a clean clone of commit 1e2ccb3, took 4,840 s on 8 cores and 524.3
core-minutes: correlation 269.5, channel hold 57.0, ripple 108.4, stability 26.1, start-up 7.2 and the drawn
array's hold 56.1. A correlation run costs 250 to 380 s of CPU. Nine tenths of it is device evaluation, and
the clock's edges set most of its time points (below).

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
