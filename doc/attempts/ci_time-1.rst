CI time, attempt 1: looser truncation or relative tolerance
===========================================================

Change
------

A copy of the correlation run at tt in the fast range (the run.sp that ``signoff sim`` wrote at commit
8d8b84c, nominal sample, run alone with ``rusage all``) was run with one option changed at a time: xtrtol 40 in
place of 20, reltol 2e-3 in place of 1e-3, and reltol 2e-3 with the trapezoidal method in place of gear.

Result
------

.. list-table::
   :header-rows: 1

   * - run
     - CPU s
     - time points
     - peak gain
     - lag error %
     - psr dB
   * - as signed off (xtrtol 20, reltol 1e-3, gear)
     - 289
     - 13,719
     - 0.9873
     - 1.27
     - 11.92
   * - xtrtol 40
     - 238
     - 10,319
     - 0.9861
     - 1.39
     - 11.95
   * - reltol 2e-3
     - 233
     - 10,318
     - 0.9861
     - 1.39
     - 11.95
   * - reltol 2e-3, trapezoidal
     - 201
     - 8,495
     - 0.9867
     - 1.33
     - 11.91
   * - trapezoidal alone
     - 285
     - 13,920
     - 0.9864
     - 1.36
     - 11.94

Both tolerances scale the same truncation bound, so xtrtol 40 and reltol 2e-3 give the same points. They save
18 to 31 % of a run but move the peak by 0.06 to 0.12 % of 16 a and the lag error by up to 0.12 points. The
worst mismatch sample of the sign-off reads a lag error of 2.89 % against 3 %, and the truncation tolerance
was admitted at 20 only with chip-end outputs within 0.1 % of the peak, so neither was taken.
