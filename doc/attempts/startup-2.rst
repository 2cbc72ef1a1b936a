Start-up, attempt 2: cascode-gate sink on its own diode
=======================================================

Change
------

MNBC keeps its size (8 um by 4 um, 2.5 uA) and takes its gate from a diode of its own, MNBD (two units of
MNBC's size), which MPBN feeds with 5 uA straight from ibconv (commit a8ba276). vpc then depends on no current
that it cascodes, and nothing that the bus moves reaches vcb or vref. vpc is within 10 mV of its former value
at the five corners in both ranges (operating point of the bias block and conveyor with the bus held at
0.45 V).

Result
------

In the start-up run at ss_cold with the 100 us ramp, the conveyor follows the bias block into regulation as
vdda passes about 0.5 V, with no snap. The run now stops at 120.12 us, 0.12 us after the range returns to
fast, with a time step too small at iin. The testbench's light is 10 uA in both ranges, which is 4 FS in the
slow range, while the sinks at iin carry 3 FS. Through the 10 us in the slow range iin rises to 0.69 V and n1
sits at vssa, and at the return to the fast range iin falls by 0.46 V in about 60 ns, which the solver did not
follow. At the five corners an operating point with 10 uA in the slow range puts iin at 0.48 to 0.79 V with n1
at vssa, and one with 7 uA (2.8 FS) keeps the loop in regulation. A copy of the start-up run at ss_cold with
the 100 us ramp and the light at 7 uA finishes with ready_us 0, range_slow_us 0.266 and range_fast_us 0.260.
The same copy with the conveyor of commit 8d8b84c still stops at 84.4 us, because the light is off during the
ramp.

.. list-table::
   :header-rows: 1

   * - figure
     - where
     - before
     - attempt 2
   * - start.ready_us, 1 us ramp
     - five corners
     - 0.507 to 1.025
     - 0.51 to 1.025
   * - start.ready_us, 100 us ramp
     - ss_cold
     - stops at 84.4 us
     - stops at 120.12 us
   * - start.ready_us, 100 us ramp
     - other four corners
     - 0
     - 0
   * - stab.pm_conv_deg, fast
     - five corners
     - 69.47 to 75.47
     - 69.51 to 75.54
   * - stab.pm_conv_deg, slow
     - five corners
     - 59.33 to 90.38
     - 59.34 to 90.41
   * - corr.psr_db
     - tt and ss_cold, both ranges
     - 11.918 to 12.017
     - 11.922 to 12.017
   * - corr.lag_err_pct, fast
     - tt / ss_cold
     - 1.269 / 2.992
     - 1.318 / 3.003
   * - corr.lag_err_pct, slow
     - tt / ss_cold
     - 0.766 / 3.992
     - 0.769 / 3.823
   * - corr.power_mw, fast
     - tt
     - 1.352
     - 1.359
   * - 2 FS step at 18.75 ns, fast, % of the step
     - tt / ss_cold / ff_hot / sf_hot / fs_cold
     - -0.48 / 1.52 / -1.11 / -0.09 / -0.53
     - -0.46 / 1.57 / -1.09 / -0.13 / -0.51

The correlation runs are at 40 Mchip/s without mismatch, and the step is from the conveyor testbench of this
study (not kept). The conveyor's gain is unchanged to five digits and its mid-scale offset moves by at most
0.12 % of FS. Part of the old tail at ss_cold was offset by the step on vpc, which reached the keep-on sink
through MNBC's gate and vnk. Without that path the tail is 0.05 points larger, and a capacitor on vbd or vpc
does not bring it back (1.57 and 1.60 to 1.63 %).
