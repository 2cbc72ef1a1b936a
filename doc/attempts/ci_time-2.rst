CI time, attempt 2: a clock without breakpoints
===============================================

Change
------

The same copy of the correlation run as in attempt 1 took its clock from a 160 MHz sine about 0.6 V, crossing
the bridge threshold at the trapezoid's mid-edge, in place of the pulse source with 0.2 ns edges, so that the
clock adds no breakpoints of its own. The sequencer's outputs keep their 0.2 ns ramps.

Result
------

The run took 252 s of CPU and 9,632 time points against 289 s and 13,719, with a peak gain of 0.9862 against
0.9873, a lag error of 1.38 % against 1.27 % and psr 11.92 dB. The saving is 13 %, but the clock's edge also
drives the stand-in for the logic's clock load, so the slower edge changes the supply current that carries the
logic's coupling onto the analog supply (design review F8). It was not taken.
