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
     - 169 to 444
     - 153.5
   * - dowtap
     - hold (five corners)
     - 5
     - 265 to 305
     - 24.0
   * - dowtap
     - ripple (five corners in both ranges)
     - 10
     - 316 to 550
     - 68.4
   * - dowtap
     - stab (five corners in both ranges)
     - 10
     - 12 to 29
     - 3.1
   * - dowtap
     - start (five corners, two ramps)
     - 10
     - 16 to 34
     - 4.1
   * - dowtap
     - logic_power (tt, both ranges)
     - 2
     - 431 to 451
     - 14.7
   * - dowtap_array
     - hold on the extracted array (five corners)
     - 5
     - 255 to 279
     - 22.4
   * - all
     -
     - 73
     -
     - 290.2

The table is the output of ``python3 measure/cpu_time.py build/signoff`` after ``.ci/run`` on a clean clone of
commit 379ec09 with an empty HOME on the 8-core development machine. Both configurations ended in SIGNOFF OPEN
and both planted faults were caught; the run took 2,923 s of wall time. It misses the aim of 200 core-minutes
and is listed in signoff/pending with its three attempts.

Earlier runs of the same circuits and testbenches: ``.ci/run`` on a clean clone of commit 83cbe6f took 2,776 s
and 256.7 core-minutes (4.7 more for the circuit fault's correlation run; the layout fault is caught by LVS
without a simulation), on commit 098cc79 2,536 s and 244.2, on commit d831ae2 2,997 s and 283.2, and on commit
1268113 3,209 s and 304.6, with the same figures. The testbenches' CPU time varies by up to 25 % from run to
run of the same files; the cause was not looked into.

The previous landing's run, ``.ci/run`` on a clean clone of commit e5f2172, took 3,410 s on 8 cores and 375.7
core-minutes: correlation 208.3, channel hold 32.9, ripple 101.3, stability 6.1, start-up 7.5 and the drawn
array's hold 19.7 (with the staircase alone). The two runs differ in the logic_power testbench, the sequencer,
which drives the same lines, and the stand-in's capacitors, which do not explain why the other testbenches
took less CPU time in the run of commit d831ae2; the cause was not looked into. No other simulation ran on
the machine during that run.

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
