Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases was read from the plan and the
specification later. Each finding below is part of the circuits and testbenches. The last column names the
test or run that covers it and what it gave. Figures come from the schematic with estimated wire loads unless
a row says otherwise, and each names the run that made it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - F1
     - With the amplifier's output common mode at vdda/2 and the summing nodes at the write voltage, a DC
       current flows in each Rf that no block carries, the cmi saturates and the cells gain 1.5 to 4 % of error.
     - high
     - The amplifier's output common mode is vsum, from the bias block's replica of a writing cell, so no DC
       current flows in Rf.
     - Testbench ``op`` at tt (``signoff sim signoff/dowtap.toml op --corner tt``, both ranges). Fast: 1.96 uA
       in each Rf, cmi 20.5 uA into each summing node, summing-node common mode 0.57 mV above vsum. Slow:
       0.12 uA in each Rf, cmi 7.5 uA, 15.7 mV above vsum, which misses the 5 mV bound. The cmi current is the
       cells' own: the vsum replica has no memory cascode, so a held cell at vsum carries 2.5 uA (fast) more
       than its J. Open for the corner stage, listed in signoff/pending.
   * - F2
     - With one Rf in both ranges the slow range has a quarter of the swing, so the amplifier offset and the
       cmi imbalance are four times larger against its peak.
     - high
     - The range pin bypasses a 9 kOhm rppd segment with a switch at the summing-node end (dowtap_rf), Cf
       is kept, and the input pair is sized for sigma(Vos) near 1 mV.
     - The current-to-voltage stage mismatch run (8 seeds, both ranges) is not built yet; lag_error at slow
       covers it in part. Open for the corner stage.
   * - F3
     - In reset, in the first code period, after a stopped clock and across a range change, every q node
       floats and unwritten cells rail the amplifier.
     - high
     - clr closes S1 in every cell with its bus switch open. The sequencer asserts clr in reset, while en is
       low and across a range change, for 1024 clocks after the last cause (6.4 us at 160 MHz), and valid
       rises 16 chips after clr is released.
     - Testbench ``start`` prints the settling of J and vsum after start-up and after both range changes
       against the clear time (``clear_margin_us``). The reset testbench with gates started at 0 V and at
       vdda is not built yet. Open for the corner stage.
   * - F4
     - Supply ripple enters at write time and is summed through the code with a weight of 2.58 (fast) or
       5.05 (slow) at 1 MHz, so a PMOS source whose gate line is held to vssa moves the output far too much.
     - high
     - PMOS bias lines are referred and decoupled to vdda, NMOS lines to vssa, iin is regulated against vssa
       and the photodiode cathode has its own bias.
     - AC runs of the first-cut bias block and conveyor alone at tt, made while they were designed and not
       kept in the project: dJ/dVdda 2.65 uS fast and 0.64 uS slow, mid-scale current 1.75 and 0.72 uS (limit
       14 and 1.9 uS). Testbench ``ripple`` in both ranges, where the ripple starts after one clean code
       period and each chip is compared with the same chip of that period, which halves the run against a
       second channel without ripple. The AC run at five corners is open for the corner stage.
   * - F5
     - The cell budget covered only the fast range and left out droop, so the correlation error could reach
       4 % against 3 %.
     - high
     - The budget is restated for both ranges with droop and offset shares, and the cell is designed for 2 %
       of FS in both ranges.
     - Testbench ``hold`` fits h = o + (1 + g) w and prints the offset and gain error beside the held error.
       The 16- and 32-chip holds in the slow range are open for the corner stage.
   * - F6
     - With the input edge at the start of W the conveyor and the cell settle one after the other, which
       leaves about 2.6 % of inter-symbol error at the peak.
     - medium
     - The standard input leads the filter by a quarter chip, so the conveyor settles into the dump first.
     - Every correlation testbench uses the quarter-chip lead. The runs with the edge at tick 0 and with a
       code that flips every period are open for the corner stage.
   * - F7
     - The held-error definition hid write settling behind a gentle staircase and had a sign slip.
     - medium
     - The writes alternate in sign and h_k is signed so that a perfect cell gives h_k = w_k.
     - Unit tests of the measurement (``make unit``): h = w gives 0 %, h = -w at 0.9 FS gives 180 %, a garbled
       input fails. All pass.
   * - F8
     - The logic switching beside the filter was not represented, and its power was counted nowhere.
     - medium
     - The correlation and ripple testbenches carry a stand-in for the sequencer's clock load on vddd and a
       20 Ohm shared return between vssa and vssd. The stand-in is four kit clock buffers into 0.73 pF of
       MIM capacitors, sized by hand to draw about the 55 x 11 fJ a clock edge of the sequencer. The power
       rows count it.
     - The runs with the load off, on and four times on are open for the corner stage.
   * - F9
     - At 1.08 V a bright chip pushes the PMOS source or the conveyor output out of saturation.
     - medium
     - Every stacked device keeps 50 mV of Vds - Vdsat at I_pd = 2 FS, and a cell above 2 FS clips and
       recovers at its next write.
     - The DC sweep at five corners is open for the corner stage. The block runs at tt found the cell's J
       cascode in triode at q = 0.55 V and 1.08 V (listed in signoff/pending).
   * - F10
     - CI time had no budget, and a fine transient step alone made one run fifteen times slower.
     - high
     - Each testbench simulates the fewest chips its figure needs, uses the coarsest step its measures allow,
       and the time of each testbench and of the whole run is recorded.
     - doc/ci_time.rst: a whole sign-off takes about 750 core-minutes, about 95 to 100 minutes on 8
       cores, against the aim of 200 core-minutes. Listed in signoff/pending.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - Steering is not interlocked with the write, so a p line that arrives 0.6 ns before wr falls connects
       a cell to a summing node with S1 still closed, and every sample is ruined.
     - high
     - Each cell tells its steer when S1 and its bus switch are both open (rdy), and each steer tells its cell
       when both its switches are open (idle). Neither closes a switch without the other's signal.
     - Unit testbench of one cell, its steer and the dump, made while they were designed and not kept in
       the project, with wr and p/n skewed by 1 ns both ways: no switch of a cell and its steer was ever closed
       together. The skewed case is not yet a testbench of the project.
   * - R2
     - A fitted transresistance follows a clipped peak and hides lost amplitude, so dr_slow can pass below
       21 dB, and a wrong Rf segment cancels completely.
     - high
     - R_T is the resistance of a lone dowtap_rf at the same corner and range, measured in the same
       testbench. The fitted slope is printed beside it (``corr.rt_fit_ohm``) and gates nothing.
     - Testbench ``corr``.
   * - R3
     - The clear time was not agreed with the bias settling, and J and vsum settling were never measured.
     - medium
     - clr is held for 1024 clocks (6.4 us at 160 MHz) after reset, while en is low and after each range
       change. The start-up testbench measures J and vsum after start-up and after both range changes.
     - Testbench ``start`` (``j_ready_us``, ``vsum_ready_us``, ``range_slow_us``, ``range_fast_us``,
       ``clear_margin_us``).
   * - R4
     - The 16 staircase levels cannot all step by 1.6 FS, and the alternating order steps by less than 1 FS,
       so an unsettled write can pass.
     - medium
     - The staircase is kept for linearity, and every cell is also written from -0.9 to +0.9 FS and back with
       both its old content and the bus at the opposite extreme. All reads count in the maximum.
     - Testbench ``hold`` (``err_staircase_pct``, ``err_step_pct``).
   * - R5
     - The en input had no defined function, and nothing asked for the clear needed after a long pause.
     - medium
     - en low asserts clr and clears valid, and a full clear and refill follow when it rises. After a clock
       stop longer than the hold allows, the user must pulse en or rst_n.
     - The logic testbench is not built yet (listed in signoff/pending).
