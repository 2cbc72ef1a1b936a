CI time
=======

Each testbench runs as one ngspice process on one core, and ``signoff run`` runs as many of them at once as
the machine has cores. The times below are the wall time of single runs of the schematic on the 8-core
development machine, with eight runs sharing it.

Times of the testbenches
------------------------

The correlation and hold runs are from ``make test`` on a clean clone at commit c4ca0bb. That run was stopped
after 36 minutes, once its correlation and hold runs had given their figures, to free the machine; the
start-up and stability times are from ``signoff sim`` runs of the same testbenches at every corner made
next, and the ripple time from a run of the final ripple testbench at tt.

.. list-table::
   :header-rows: 1

   * - testbench
     - runs in a whole sign-off
     - minutes a run
     - core-minutes
   * - corr, fast range (five corners, eight mismatch samples)
     - 13
     - 11 to 12.5
     - about 155
   * - corr, slow range (five corners, eight mismatch samples)
     - 13
     - 15 to 17
     - about 210
   * - corr, 60 Mchip/s (five corners)
     - 5
     - about 13 (estimated: 22 with the first-cut cells)
     - about 65
   * - hold (five corners)
     - 5
     - 15.6 to 16.7
     - 81
   * - ripple (five corners, both ranges)
     - 10
     - 15.5 (tt, fast range)
     - about 150
   * - stab (five corners, both ranges)
     - 10
     - 1.4 to 6.7
     - 47
   * - start (five corners, two ramps)
     - 10
     - 0.3 to 2.1 (five of the ten stop early)
     - 14

The whole sign-off comes to about 750 core-minutes, or about 95 to 100 minutes on 8 cores. That misses
the aim of 200 core-minutes by a factor of four, and it would not finish within the CI limit of 120 minutes
on a 2-core machine. The cost lies in the device count of the whole channel (about 1,300 PSP transistors
with the 51 control-line buffers) and in the 48 chips that every correlation run needs, and it is listed in
signoff/pending.

What was done for time
----------------------

The transient step follows the chip (``tc/50``), KLU solves the matrix, ``xtrtol`` keeps the truncation
tolerance at 7 where the event-driven sequencer would cut it to 1, and ``reltol`` is 1e-3 with ``chgtol``
1e-13. Together these took a 30 ns stretch of the channel from 539 s to 58 s of CPU. Halving the cell and
steer device counts took a unit testbench of the cell from 1110 s to 659 s. A truncation tolerance of 20
halved the correlation run again, but the ripple testbench then stopped with a time step too small, so it
was not kept.
