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
     - 303 to 533
     - 208.3
   * - dowtap
     - hold (five corners)
     - 5
     - 372 to 414
     - 32.9
   * - dowtap
     - ripple (five corners in both ranges)
     - 10
     - 514 to 735
     - 101.3
   * - dowtap
     - stab (five corners in both ranges)
     - 10
     - 23 to 54
     - 6.1
   * - dowtap
     - start (five corners, two ramps)
     - 10
     - 28 to 64
     - 7.5
   * - dowtap_array
     - hold on the extracted array, staircase (five corners)
     - 5
     - 227 to 244
     - 19.7
   * - all
     -
     - 71
     -
     - 375.7

The table is the output of ``python3 measure/cpu_time.py build/signoff`` after ``.ci/run`` on a clean clone of
commit e5f2172 with an empty HOME on the 8-core development machine. Both configurations ended in SIGNOFF OPEN
and both planted faults were caught; the run took 3,410 s of wall time. The planted faults add about 6
core-minutes to the table. The whole sign-off misses the aim of 200 core-minutes and is listed in
signoff/pending with its three attempts.

Since the last landing the channel's testbenches simulate the extracted array (its cost against the
schematic was not measured on an idle machine), and the hold testbench of the channel writes the staircase and one
pass of steps (52 chips) in place of the staircase and two passes (68 chips). The drawn array's own hold
testbench wrote the staircase alone (35 chips) in that run; since then it writes the same staircase and pass of
steps as the channel's, because the held-error figure is defined with the steps, and its five runs took 380
to 401 s of CPU each, 32.5 core-minutes, in a ``signoff run signoff/dowtap_array.toml`` after commit 78dac3b,
which brings the whole sign-off to about 389 core-minutes.

The previous landing's run, ``.ci/run`` on a clean clone of commit 733dc04, took 2,937 s on 8 cores and 311.8
core-minutes: correlation 157.8, channel hold 32.6, ripple 80.3, stability 3.9, start-up 5.4 and the drawn
array's hold 31.8, all on the array's schematic with estimated wire loads.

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
