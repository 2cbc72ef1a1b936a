Design review
=============

The plan was reviewed before any circuit existed, a second set of cases was read from the plan and the
specification later, and the first channel and the amended plan were reviewed before the corner stage. Each
finding below is part of the circuits and testbenches. The last column names the test or run that covers it
and what it gave. Figures come from the schematic with estimated wire loads unless a row says otherwise, and
each names the run that made it. "tt runs" are ``signoff sim signoff/dowtap.toml BENCH --corner tt`` in the
working tree before commit 7fc2ce2, with the same circuits; "the sign-off" is ``make test`` on a clean clone of
commit 7fc2ce2 (doc/ci_time.rst).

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
     - The amplifier's output common mode is vsum, a reference of the bias block that the cmi and the
       summing nodes share, so no DC current flows in Rf.
     - Testbench ``op`` at five corners in both ranges (``make review``, on the schematic at commit bcf2b95).
       The testbench sets every cell to i = 0 with clr and the steers open, as reset does, then steers the
       cells by the code and reads the idle state 300 ns after clr falls. Summing-node common mode minus vsum:
       -4.4 mV (ss_cold, fast) to +8.0 mV (ff_hot, slow), within 5 mV except ff_hot in the slow range; output
       common mode minus vsum: -17.2 mV (ss_cold, fast) to +20.9 mV (ff_hot, slow); current in each Rf: -3.7
       uA (ss_cold, fast) to +2.2 uA (ff_hot, fast); cmi currents 0.5 to 8.6 uA. The output common mode is the
       amplifier's own error (its common-mode loop), listed with pm_amp_cm. An earlier version of the
       testbench tied the held gates to the dump's and read 116 uA of common-mode current at tt, which was the
       testbench's state, not the channel's. In a first trial of the clear with the steers closed, the cells
       took the summing-node voltage as their gate voltage and held 78 uA of common mode, which is why the
       sequencer keeps p and n low during clr.
   * - F2
     - With one Rf in both ranges the slow range has a quarter of the swing, so the amplifier offset and the
       cmi imbalance are four times larger against its peak.
     - high
     - The range pin bypasses a 9 kOhm rppd segment with a switch at the summing-node end (dowtap_rf), Cf
       is kept, and the input pair is sized for sigma(Vos) near 1 mV.
     - Testbench ``iv_offset`` (``make review``, on the schematic at commit bcf2b95): the bias block and the
       current-to-voltage stage alone, no differential input, 8 mismatch seeds at tt. Output offset against
       the standard peak 16 a: sigma 0.71 %, worst 1.23 % (fast); sigma 1.66 %, worst 3.02 % (slow), against
       a share of 0.4 %. The offset is 2.4 mV sigma in the fast range and 5.6 mV in the slow range, so the
       cmi imbalance through the 12 kOhm Rf dominates in the slow range. With the replica load of commit
       9592c39 the same testbench reads sigma 0.42 % (worst 0.74 %) fast and 0.43 % (worst 0.72 %) slow; the
       split by device group is in the design notes.
   * - F3
     - In reset, in the first code period, after a stopped clock and across a range change, every q node
       floats and unwritten cells rail the amplifier.
     - high
     - clr closes S1 in every cell with its bus switch open. The sequencer asserts clr in reset, while en is
       low and across a range change, for 1024 clocks after the last cause (6.4 us at 160 MHz), and valid
       rises 16 chips after clr is released.
     - Testbench ``start`` prints the settling of J and vsum after start-up and after both range changes
       against the clear time (``clear_margin_us``). Testbench ``reset`` ramps the supplies over 1 us with
       every memory gate started at 0 V or at vdda, clears for 1.6 us (longer than the start-up at every
       corner) and reads the correlation from chip 16 after the clear. Its first run, at ff_hot in the fast
       range with the gates at vdda (schematic at commit 9592c39, first conveyor), reads psr 11.87 dB, dr
       23.79 dB, peak 0.967 of 16 a and lag_err 3.26 %, against 3 %. The other seven runs of ``make review``
       (ss_cold and ff_hot, both ranges, both gate starts) and the range toggle and clock stop are open.
   * - F4
     - Supply ripple enters at write time and is summed through the code with a weight of 2.58 (fast) or
       5.05 (slow) at 1 MHz, so a PMOS source whose gate line is held to vssa moves the output far too much.
     - high
     - PMOS bias lines are referred and decoupled to vdda, NMOS lines to vssa, iin is regulated against vssa
       and the photodiode cathode has its own bias.
     - Testbench ``supply_ac`` (1 V on vdda, 1 MHz) at five corners in both ranges (``make review``, at
       commit 7fc2ce2): a cell's J moves 2.5 to 3.8 uS (fast) and 0.76 to 1.08 uS (slow), the mid-scale
       current 0.97 to 1.54 uS and 0.27 to 0.57 uS, against 14 and 1.9 uS. V(iin) moves 2.5 to 22.6 mV/V and
       vsum 26 to 45 mV/V. Testbench ``ripple`` in the sign-off.
   * - F5
     - The cell budget covered only the fast range and left out droop, so the correlation error could reach
       4 % against 3 %.
     - high
     - The budget is restated for both ranges with droop and offset shares, and the cell is designed for 2 %
       of FS in both ranges.
     - Testbench ``hold`` fits h = o + (1 + g) w and prints the offset, the gain error and the largest
       residual beside the held error. ``hold`` with ``slow=1`` and ``hold_long`` (32-chip holds, staircase
       and one pass of steps) at tt in the slow range (``make review``, on the schematic at commit 65a7812):
       both runs are refused by the post, because the bus current at the end of each write sits about 0.1 FS
       below its commanded level (I_pd less the probed mid-scale current of 2.449 uA): 0.783 FS against 0.92
       at the top and -0.969 against -0.88 at the bottom. The held currents follow the written ones to within
       3.8 % of FS. The written offset is the conveyor's in the slow range, and the droop rate is not read
       until the write path passes the refusal. Open for the corner stage.
   * - F6
     - With the input edge at the start of W the conveyor and the cell settle one after the other, which
       leaves about 2.6 % of inter-symbol error at the peak.
     - medium
     - The standard input leads the filter by a quarter chip, so the conveyor settles into the dump first.
     - Every correlation testbench puts the input a quarter chip ahead. Runs at tt in the fast range (``make
       review``, on the schematic at commit 65a7812): with the edge at tick 0 (parameter ``advance=0``) the peak
       is 0.991 of 16 a and lag_err_pct 2.11 %, against 0.972 and 2.78 % with the quarter-chip advance, so the
       advance does not buy the settling it was meant to, and the loss of peak with it is not yet explained.
       Testbench ``flip``, whose code is inverted every other period so that no gate is pre-charged by the
       period before: peaks 0.973 (inverted) and 0.973 (code) of 16 a, the chip after the inverted peak
       0.12 % of 16 a from its ideal, lag_err_pct 2.71 %, the same as with the periodic input.
   * - F7
     - The held-error definition hid write settling behind a gentle staircase and had a sign slip.
     - medium
     - The writes alternate in sign and h_k is signed so that a perfect cell gives h_k = w_k. After the
       staircase every cell steps by 1.8 FS from the opposite extreme, even cells down and odd cells up, and
       the first write comes a chip after the clear's release, which moves every cell at once.
     - Unit tests of the measurement (``make unit``): h = w gives 0 %, h = -w at 0.9 FS gives 180 %, a garbled
       input fails, two passes step every cell once, down and up in turn. All pass.
   * - F8
     - The logic switching beside the filter was not represented, and its power was counted nowhere.
     - medium
     - The correlation and ripple testbenches carry a stand-in for the sequencer's clock load on vddd and a
       20 Ohm shared return between vssa and vssd. The stand-in is four kit clock buffers into 0.76 pF of
       MIM capacitors, which the row logic_load holds to between 1 and 1.15 times the power of the
       synthesised sequencer on transistors. The power rows count it.
     - Testbench ``corr`` at tt in the fast range with the load off, on and four times on (``make review``,
       on the schematic at commit bcf2b95): lag_err_pct 2.588, 2.776 and 3.086 %, dr_db 23.855, 23.838 and
       23.810 dB, power 1.188, 1.361 and 1.882 mW. From off to on, lag_err grows by 0.19 % and dr_db falls by
       0.02 dB, within 0.2 % and 0.2 dB; four times on adds 0.50 %, so the path is live.
   * - F9
     - At 1.08 V a bright chip pushes the PMOS source or the conveyor output out of saturation.
     - medium
     - Every stacked device keeps 50 mV of Vds - Vdsat at I_pd = 2 FS, and a cell above 2 FS clips and
       recovers at its next write.
     - Testbench ``bright`` (``make review``, on the schematic at commit bcf2b95): I_pd swept from 0 to 3 FS
       on the conveyor and a writing cell, with a second cell that holds the written gate voltage with q at
       vsum, at five corners in both ranges. The static held error stays within 0.18 % of FS up to 2 FS in
       the fast range and within 1.0 % in the slow range (1.16 % at 3 FS, ff_hot); a cell above 2 FS does
       not clip. Margins under 50 mV between 0 and 2 FS: the conveyor's cascode MC (-85 mV at ff_hot, -36
       mV at sf_hot, -23 mV at tt in the fast range), the memory device MM (-92 mV at ff_hot slow, -77 mV at
       ff_hot fast, -31 mV at sf_hot slow, 22 to 34 mV at tt), the memory cascode MMC (8 to 58 mV), the
       source J in the slow range (5 to 11 mV) and the conveyor's sinks at hot corners in the slow range (-8
       to -5 mV). The memory device sits at the same drain voltage in write and hold, so its triode region
       costs little static error, but it lowers gm and slows the write. Open for the corner stage.
   * - F10
     - CI time had no budget, and a fine transient step alone made one run fifteen times slower.
     - high
     - Each testbench simulates the fewest chips its figure needs, uses the coarsest step its measures allow,
       and the time of each testbench and of the whole run is recorded.
     - doc/ci_time.rst: the whole sign-off of commit 733dc04 took 312 core-minutes and 2,937 s on 8 cores,
       against the aim of 200 core-minutes; ``.ci/run`` on a clean clone of commit e5f2172, with the extracted
       array in every testbench, 376 core-minutes and 3,410 s. Three attempts (looser tolerances, a clock
       without breakpoints, fewer points at the edges) are recorded in doc/attempts. Listed in
       signoff/pending.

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
     - The first channel interlocked each cell and its steer. The corner stage takes the order from clock
       edges instead (C2, W8): wr falls on a rising edge, and p and n rise half a clock later, so the margin
       is 3.1 ns in the fast range.
     - Testbench ``skew`` (the correlation with wr and dump, or p and n, delayed by 1 ns) is built and run
       by ``make review``; its runs are not recorded yet (signoff/pending, review_runs).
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

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - W1
     - S1 and the bus switch at 1.08 V: a 0.13 um transmission gate has 0.01 to 0.12 V of overdrive at ss_cold
       and the write time constant reaches 12 ns.
     - high
     - Every switch of the write path is an NMOS of L 0.3 um, and the cell is a diode write (doc/design_notes.rst,
       write path). The constant-voltage write was built first and failed its settling.
     - Cell testbench at five corners (made while it was designed, not kept): 0.03 to 0.54 % of 2 FS at the end
       of W in the fast range, ss_cold the worst. Channel ``hold`` at tt: 4.82 %.
   * - W2
     - J and the mid-scale current follow temperature (15.5 to 26.2 uA for J), and the mid-scale current is
       the difference of two currents.
     - high
     - One reference of a PTAT and a CTAT current; every port is a copy of it, and the mid-scale current is
       one mirror of ibmid.
     - Bias testbench at five corners (made while it was designed, not kept): J 18.85 to 21.57 uA and the
       mid-scale current 9.43 to 10.65 uA (fast), -5.8 to +10.7 %.
   * - W3
     - J had 15 to 21 mV of margin at sf_hot and 44 to 46 mV at ss_cold.
     - high
     - J is 8 um by 1 um with a 16 um by 0.5 um cascode on the dump's cascode line.
     - Cell DC runs at five corners: J and its cascode keep at least 69 mV.
   * - W4
     - The memory device and its cascode left saturation at the ends of the range.
     - high
     - A regulated memory cascode; the static error from write to hold is at most 0.24 % of FS (fast).
     - Cell DC runs at five corners: the memory device itself has -83 mV (fast) at ff_hot during a write,
       because q equals its gate there; the regulation keeps the error small. Not met as a margin (F9).
   * - W5
     - The conveyor loop had 31 to 38 degrees and settled in 31 ns.
     - high
     - The third cut of the corner stage (PMOS-input pair on an NMOS mirror, a series RC zero on its output,
       follower to the cascode gate, cascoded keep-on return) has a loop gain of about 12 and settles to
       0.47 % of a 2 FS step at 18.75 ns at tt; a second cut with its sinks on the bus was not taken (design
       notes).
     - ``stab`` at five corners in both ranges: conveyor loop 69 to 75 deg (fast) and 59 to 90 deg (slow).
       ``corr`` at tt without mismatch: peak 0.986 and 0.987 of 16 a, lag error 1.42 and 1.29 % (fast,
       slow). The cascode-gate sink now has its own diode from ibconv, because its loop through the feeds it
       cascoded had a state with no current, which snapped into regulation late in the 100 us ramp at
       ss_cold (doc/attempts/startup-1.rst and startup-2.rst); the conveyor loop keeps 69.5 to 75.5 deg (fast)
       and 59.3 to 90.4 deg (slow) at commit a8ba276 of that work.
   * - W6
     - Written at the bus voltage and read at vsum, a cell's output conductance leaves a level-dependent
       error.
     - medium
     - Regulated memory cascode and a cascoded J.
     - Cell testbench with vsum at 0.42 and 0.50 V: 0.83 and 0.73 % held error at tt.
   * - W7
     - The amplifier at 1.08 V: tails in triode, outputs 16 mV off vsum, 32 and 40 degrees at ss_cold.
     - high
     - A new amplifier: PMOS input pair with its well on its tail, L 0.4 um class-AB outputs, Miller
       compensation with nulling resistors.
     - The sign-off at commit 7fc2ce2: pm_amp 54.1 (fs_cold, fast) to 85.5 deg; pm_amp_cm 0 deg at fs_cold
       and sf_hot in the fast range, where the phase passes 180 degrees above unity gain, and 59.3 to 68.6 deg
       elsewhere; both without a value at ss_cold in the fast range. With the replica load that cancels the
       tail's conductance (design notes) and the third conveyor, ``stab`` at the five corners in both ranges
       at commit 829d447 gives pm_amp 58.1 (fs_cold, fast) to 63.9 deg, pm_amp_cm 62.1 (ss_cold, fast) to
       73.8 deg and pm_loops 59.3 (tt, slow) to 76.5 deg. The output stage at 90 uA with 0.24 pF Miller
       capacitors, which holds the summing nodes during a read (doc/attempts/held_error-1.rst), keeps pm_amp
       59.6 to 75.3 deg and pm_amp_cm 61.7 to 74.1 deg on the schematic; the sign-off's figures with the
       extracted array are in the README.
   * - W8
     - The order at the end of W rested on N to P strength ratios.
     - high
     - The order comes from the sequencer's clock edges (R1).
     - ``skew`` testbench (make review), not recorded yet.
   * - V1
     - A dead bus or conveyor gave w = h = 0 and read 0 %.
     - high
     - A written level more than 0.1 FS from its command (I_pd less the probed mid-scale current) fails the run.
     - Unit tests: a dead bus is refused, a mid-scale current 15 % off either way is not.
   * - V2
     - The slow ripple window held clean samples.
     - high
     - The window starts once every cell has been written under ripple and spans one ripple period.
     - Unit test of the window; ``ripple`` in the sign-off.
   * - V3
     - The margin used the first crossing only and took a phase through 180 degrees within one turn.
     - high
     - The least margin over every crossing, and at most 0 where the phase reaches 180 degrees above unity gain.
     - Unit tests: three crossings with the last at about -80 deg, and a phase through 180 deg at a gain of 1e8.
   * - V4
     - dr_db rewards excess gain, and hold and correlation disagreed at ss_cold.
     - medium
     - ``corr.peak_gain`` is printed beside dr_db.
     - The sign-off at commit 7fc2ce2: 0.940 to 1.035 over every correlation run. The runs at the corners at
       commit 829d447: 0.972 to 1.030. The hold read 30.6 % at ss_cold while the correlation met dr; that
       reading came from a sample taken while the summing nodes were still moving, and the later read gives
       8.5 % (design notes, held error in the channel).
   * - V5
     - pm_loops left out the bias block.
     - medium
     - The bias block has a break pair, opened in ``stab``.
     - ``stab`` at tt: 86 deg.
   * - V6
     - Time-outs of 60 to 120 minutes.
     - medium
     - About twice each testbench's measured time (doc/ci_time.rst).
     - The sign-off.
   * - V7
     - Noise is in no figure.
     - medium
     - dr_db is stated as noiseless; the estimate comes with the model.
     - signoff/pending (noise).
   * - V8
     - Figures without their run.
     - medium
     - Every figure in the README and the pending list names its run.
     - Reading the README and signoff/pending.
   * - V9
     - Missing tests: both orders, refusals, other sequences, a kept output.
     - medium
     - Added: m-sequences of 7 and 15 chips, a raised sidelobe, peak gain, refusals of the correlation post,
       the kept ngspice output tests/cases/corr_ideal, and both orders for the stability and start-up posts.
     - ``make unit``: 73 tests pass.
   * - V10
     - chgtol never compared, ideal stability supplies, the clear never simulated, missing wire loads.
     - medium
     - The stability testbench has the package supplies; wire loads on the bias lines, iin and the array's
       cascode line. A clear driven by the sequencer is in testbench ``reset`` (F3).
     - ``make chgtol`` (benches/chgtol.toml, on the schematic at commit 65a7812), tt, fast range, at ngspice's
       default chgtol of 1e-14 against the sign-off's 1e-13: correlation psr 12.017 against 11.989 dB, dr
       23.837 against 23.838 dB, lag_err 2.783 against 2.776 %; hold err 4.75 % against 4.81 %, gain error
       +2.16 against +2.3 %. The sign-off's 1e-13 moves no figure by more than 0.07 % of full scale.
   * - V11
     - The stability operating point converged only by the transient fallback.
     - high
     - The held gates are tied to the dump's memory gate, and the operating point is found once with gmin
       stepping.
     - ``stab`` at tt: gmin stepping completes in both ranges with the array's schematic. The sign-off still
       notes the transient fallback in some correlation, ripple and stability runs, and the ripple run at
       sf_hot in the fast range reaches no operating point.
   * - V12
     - Ripple runs stopped or read -18.7 dB.
     - medium
     - Rerun on the new channel.
     - The sign-off: -58.5 to -44 dB at tt, ff_hot and sf_hot (slow) and fs_cold (fast); -28.0 and -27.7 dB at
       ss_cold and -32.0 dB at fs_cold (slow); no operating point at sf_hot in the fast range. The fast
       range's miss came from the range switch of dowtap_rf, whose resistance follows vdda, and the slow
       range's from the testbench's start in the fast range (design notes, supply ripple). With the switch
       four times wider and the range line held (doc/attempts/ripple-1.rst), the sign-off run of commit
       0553c31 reads -56.1 to -43.2 dB at every corner in both ranges, on the extracted array.
   * - C1
     - 955 core-minutes, past CI's 120 minutes.
     - high
     - xtrtol 20 on the correlation and ripple testbenches, half the transistors, slow runs started in range.
     - doc/ci_time.rst: 364 core-minutes for the channel's sign-off (49 minutes on 8 cores), against 955, and
       312 for the whole sign-off of commit 733dc04. Still above 200 (F10).
   * - C2
     - 814 of 1,181 transistors were logic-level interlocks and buffers.
     - medium
     - No interlock; 18 devices a cell (8 of them logic) and 2 a steer.
     - Correlation at tt: 399 s of CPU (fast), against 16 minutes before.
   * - C3
     - The slow range spent 17.75 of 65.75 chips in its lead-in.
     - medium
     - The co-simulated sequencer leaves reset in the run's range (a bench build with RESET_RANGE), so both
       ranges start 14 ticks before the first write. The logic's outputs are low at the operating point, so
       the analog blocks still started in the fast range and the conveyor settled through the first code
       period, which the slow ripple run took as its clean period (-27.8 dB with no ripple at all). The
       correlation, ripple and skew testbenches now hold the range line in the run's range from the
       operating point on; the power-up review takes it from the logic.
     - Correlation at tt in the slow range: 444 s of CPU. With the range line held, the slow ripple run at
       ss_cold reads -46.7 dB (doc/attempts/ripple-1.rst).

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - A1
     - A vsum that follows the memory gate sits near 0.2 V at ff_hot.
     - high
     - vsum is 5 uA of the reference through an rppd ratio, 0.424 to 0.493 V over the corners.
     - Bias testbench at five corners (not kept).
   * - A2
     - No break pairs for loops inside leaves, and no write amplifier block.
     - high
     - Break pairs in the bias block, conveyor, amplifier and cmi; the diode write needs no write amplifier.
     - ``stab`` at tt in both ranges.
   * - A3
     - The hold text and the refusal did not agree with the staircase and the mid-scale spread.
     - medium
     - The refusal compares with I_pd less the probed mid-scale current.
     - Unit tests of the refusal.
   * - A4
     - Gate tunnelling grows with the memory device's area.
     - medium
     - The memory device is 4 um by 0.3 um (1.2 um^2) on a 10 um by 10 um MIM.
     - Cell testbench: 6.25 % after a 16-chip hold at ff_hot in the slow range, from about 180 pA into each
       held gate, most likely through the S1 dummy (design notes).
   * - A5
     - The 200 core-minutes did not close on the plan's shares.
     - medium
     - As C1.
     - doc/ci_time.rst.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - L1
     - Sequencer counted on transistors: 2.34 mW (fast), 0.66 mW (slow).
     - high
     - Clock-gated sequencer, 0.170 and 0.043 mW; stand-in held to it (logic_load).
     - ``logic_power``, ``corr`` at tt (commit 8bc4ec8): 1.490, 0.450 mW.
   * - L2
     - Correlation figures omitted the input's phase; edges at the write's start read 5.57 %.
     - low
     - README and pending name the standard input's quarter-chip lead.
     - ``corr`` at tt, advance 0.25, 0, -0.25: 2.94, 5.57, 8.89 %.
   * - L3
     - Power figures named no input; a mean photocurrent of 1.5 FS draws 1.551 mW (fast).
     - low
     - README names the standard input's 1.1 FS mean.
     - ``corr`` at tt, fast, 1.0 and 2.0 FS input (commit 6a1cc51).

Crossed corners
---------------

Each block's shortest testbench was run once, outside CI, at corners that cross the specification's ranges
(``make crossed``, benches/crossed.toml), first on the schematic at commit e4087bf and again with the circuits
and extracted array of the latest landing. The locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - corner
     - process, supply, temperature, passives
   * - ss_cold_high
     - ss, 1.32 V, -20 C, wcs
   * - ss_hot_low
     - ss, 1.08 V, 85 C, wcs
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
   * - ff_cold_high
     - ff, 1.32 V, -20 C, bcs
   * - ss_passives_low
     - ss, 1.08 V, -20 C, bcs
   * - ff_passives_high
     - ff, 1.32 V, 85 C, wcs

Results against the rows they stand for (``make crossed`` in the working tree of commit 5b35754, the circuits
of the latest landing with the extracted array; the hold step was started by hand after the start-up step
stopped make):

.. list-table::
   :header-rows: 1

   * - testbench
     - result
   * - ``start`` (1 us ramp)
     - Every bias current within 5 % by 0.17 to 1.36 us at five of the six (row startup 5 us); range changes
       0.10 to 0.18 us, clear margin 4.6 to 6.0 us. At ss_passives_low the run stops with a time step too
       small at iin at 1.145 us.
   * - ``op`` (both ranges, the idle state after the clear)
     - Summing-node common mode minus vsum -5.9 to -0.4 mV, beyond 5 mV at ss_hot_low, ff_hot_low and
       ss_passives_low (fast); output common mode minus vsum -19.1 mV (ss_passives_low, fast) to +18.4 mV
       (ff_passives_high, slow); Rf current up to 5.3 uA (ff_passives_high, fast); cmi currents -2.0 to
       9.1 uA.
   * - ``stab`` (both ranges)
     - Every loop keeps its row at five of the six in both ranges (pm_amp 65.9 to 80.9 deg, pm_amp_cm 67.6
       to 79.7 deg, the other loops 55.7 deg or more), and ss_cold_high in the fast range now reaches its
       operating point. At ss_passives_low in the fast range the common-mode loop's phase passes 180 degrees
       above unity gain (pm_amp_cm 0 deg, peak gain 111), and pm_amp reads 58.3 deg; the slow range there
       keeps 61.6 deg and more.
   * - ``hold`` (fast range)
     - 2.55 % (ss_cold_high) and 2.83 % (ff_cold_high), met; 5.39 % (ff_hot_low) and 19.5 % (ss_passives_low,
       offset +6.9 %, mid-scale current 11.9 uA); refused at ss_hot_low (a write reads 1.031 FS against
       0.921 FS) and ff_passives_high (1.190 FS against 1.082 FS), the write excess that the locked ss_cold
       shows as well.

The misses are listed in signoff/pending (crossed_corners) and stay open with the rows they stand for. The
earlier runs at commit e4087bf had found no operating point for the stability testbench at ss_cold_high, the
cmi loop at 40 and 41 deg, and the held error up to 50.4 %.
