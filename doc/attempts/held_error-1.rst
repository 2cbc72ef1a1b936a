Held error, attempt 1
=====================

Change
------

The amplifier's differential loop was made faster and the summing nodes were lightened (commit 5bca102):

- Output devices of the amplifier widened by half (NMOS 36 um, PMOS 108 um, L 0.4 um). The replicas were
  kept, so the quiescent current rose from 60 to 90 uA a side.
- Miller capacitors from 14 um to 12.5 um square (0.3 to 0.24 pF), nulling resistors from 2.6 to 3.9 kOhm.
- The cmi's sense pair and its vsum side from 20 um by 2 um to 5 um by 0.5 um, which takes about 0.19 pF of
  gate capacitance off each summing node.

Measured
--------

Hold testbench, fast range, schematic, ``signoff sim`` at commit 5bca102, against commit 8d8b84c:

========  ===========  ==========
corner    err_pct      before
========  ===========  ==========
tt        2.98         7.37
ss_cold   6.67         9.58
ff_hot    4.57         10.01
sf_hot    4.82         9.65
fs_cold   2.52         7.70
========  ===========  ==========

The gain error at tt fell from +5.28 to +1.74 %. At ss_cold the gain error is +3.81 % and the residual after
the fitted line 3.52 %.

Stability testbench, five corners and both ranges: pm_amp 59.6 to 75.3 degrees (58.1 before, at fs_cold in
the fast range), pm_amp_cm 61.7 to 74.1 degrees (62.1 before, at ss_cold in the fast range), pm_loops 59.3
degrees (unchanged, the conveyor in the slow range).

In a step testbench (the stability testbench's held array with a 9 uA differential step at the summing nodes,
half at the make and the rest at the break, read 5.75 ns after the break) the error fell from 3.30 to 1.71 % of
FS at tt, from 3.28 to 1.55 % at ss_cold and from 3.70 to 2.02 % at ff_hot.

Correlation testbench at commit 5bca102, without mismatch: power 1.440 mW (fast) and 0.437 mW (slow) at tt,
against 1.35 and 0.404 mW before. At tt psr_db is 11.99 dB (fast) and 11.97 dB (slow) and lag_err_pct 1.17 %
and 0.58 %. In the fast range psr_db is 11.83 to 12.00 dB at the other four corners and lag_err_pct at most 2.10 %
(ss_cold and ff_hot). The slow range was run at tt only.

The row is met at tt and fs_cold and missed at ss_cold, ff_hot and sf_hot.
