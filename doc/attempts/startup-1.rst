Start-up, attempt 1: cascode-gate sink from vcb
===============================================

Cause
-----

The conveyor's PMOS cascode gate vpc is a long diode (MPBC) fed by MNBC, which mirrored the keep-on diode
vnk. The keep-on and mid-scale feeds reach vnk and vnf through cascodes whose gates are on vpc, so the three
lines have a state with no current: vpc at vdda, MPKNC and MPMFC off, vnk and vnf at vssa, and the sinks at iin
off. In a copy of the start-up run at ss_cold with the 100 us ramp (run.sp of ``signoff sim`` at commit
8d8b84c with the conveyor's nodes saved), vpc stayed within 0.27 V of vdda and vnk under 0.07 V up to 80 us.
The loop then regenerated once subthreshold current had grown with the supply: vnk rose from 0.07 to 0.28 V
and vpc fell from 0.59 to 0.28 V within 0.4 us, the sinks turned on, and iin fell from 0.76 V until the run
stopped at 84.4 us (vdda 0.91 V).

Change
------

MNBC takes its gate from vcb (the MCB diode, fed from ibconv without a cascode), at 1 um by 8 um, so vpc
depends on no current that it cascodes (commit d4a87b9).

Result
------

The start-up run at ss_cold with the 100 us ramp got through the ramp: the conveyor followed the bias block
into regulation near vdda = 0.5 V. It then stopped at 120.13 us, at the return to the fast range, for the
reason given in startup-2.rst. The other nine start-up runs read as before (ready_us 0.505 to 1.025 us with
the 1 us ramp, 0 with the 100 us ramp).

The write of a 2 FS step with one cell on the bus (conveyor testbench of this study, not kept, fast range)
left more at 18.75 ns at ss_cold:

.. list-table::
   :header-rows: 1

   * - corner
     - before, % of the step
     - attempt 1, % of the step
   * - tt
     - -0.48
     - -0.37
   * - ss_cold
     - 1.52
     - 2.58
   * - ff_hot
     - -1.11
     - -1.03
   * - sf_hot
     - -0.09
     - -0.02
   * - fs_cold
     - -0.53
     - -0.41

The step on the bus reaches vpc through MPKC's gate-drain capacitance, and MNBC carried it into vcb, which
sets vref, the regulating amplifier's reference, through MNFC and MNKC. A 15 um by 15 um MIM capacitor on vcb,
one on vpc, or both took ss_cold to 2.07, 1.95 and 1.72 %, still above 1.52 %. The change was replaced by
attempt 2.
