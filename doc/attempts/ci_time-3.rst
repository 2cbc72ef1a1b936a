CI time, attempt 3: fewer time points at the clock edges
========================================================

Change
------

The same copy of the correlation run as in attempt 1 was run with a print step of tc/10 in place of tc/50, and
separately with the sequencer's clock-to-output delay moved from 150 ps to 190 ps, so that its output ramps
start where the clock's ramp ends and share a breakpoint with it. A third run left the stand-in for the
logic's clock load out (logic = 0), only to learn its cost.

Result
------

.. list-table::
   :header-rows: 1

   * - run
     - CPU s
     - time points
     - peak gain
     - lag error %
   * - as signed off
     - 289
     - 13,719
     - 0.9873
     - 1.27
   * - print step tc/10
     - 315
     - 13,475
     - 0.9868
     - 1.32
   * - clock-to-output 190 ps
     - 327
     - 14,036
     - 0.9867
     - 1.33
   * - no clock load (not a candidate)
     - 213
     - 10,353
     - 0.9881
     - 1.19

The print step does not set the step here, because the truncation bound already holds it near 0.2 ns between
edges, and the shared breakpoint saved nothing (both ran on a loaded machine, so their CPU seconds read high).
The clock load's edges cost a quarter of the run: its four buffers switch at both clock edges, and each edge
rings the 2 nH supply wire against the decoupling. That load carries the logic's coupling (F8) and stays, and
the logic's routed power report, which sizes it, comes with the OpenROAD flow.
