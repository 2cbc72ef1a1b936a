Design notes
============

Failures met while the blocks and testbenches were built, each with its cause and its fix. Figures are from
the schematic at tt unless a note says otherwise.

Netlisting
----------

xschem netlisted every cell with ``**.subckt``, commented out. Only the last of several ``--tcl`` options
takes effect, so ``set top_is_subckt 1`` was lost. The Makefile passes one option with both commands.

The rppd in the bias block had its body on a local node ``sub!``, which floated and stopped the operating
point of the conveyor testbenches. The body is tied to vssa.

Bias block
----------

The beta multiplier moved by 31 %/V with vdda, because the drain of its lower mirror followed the supply. An
NMOS cascode on that mirror improved the supply sensitivity about 2.4 times.

A vbpc made by a diode at J/2 could not keep the source margin of the cell's J pair in both ranges. That
branch now carries 7.5 uA in the fast range and 2.5 uA in the slow range.

Conveyor
--------

A common-source NMOS gain stage held iin near 0.35 to 0.4 V and left no room under a bus at 0.35 V. The
regulating amplifier is a PMOS-input pair that compares iin with a replica reference, so iin sits near
0.22 V (fast) and 0.10 V (slow), referred to vssa.

A second cut put a dominant-pole capacitor of about 0.3 pF on the regulating amplifier's output and
lengthened its devices. The loop's phase margin rose to 51 to 67 degrees at tt and the gain error fell to
-0.27 % (fast) and -0.16 % (slow), but the crossover dropped to 8 to 19 MHz and a 2 FS step took 74 ns to
settle to 0.1 %, against 31 ns before. The write path has 18.75 ns from the input edge to the sample, so the
second cut would leave tens of percent of the previous chip in every sample. It was not taken, and the loop's
margin stays a listed miss. A cascoded Ib sink, which would let the iin pole dominate, needs about 0.3 V at
iin and the bus leaves 0.26 to 0.34 V in the slow range.

Operating-point and AC decks with PWL supplies took the PWL value at t = 0, which was 0 V. Those decks use
DC sources.

Current-memory cell
-------------------

The bare memory transistor has gds/gm of about 4 %, which alone gives about 3 % of held error across
+-0.9 FS. An NMOS cascode between q and the memory drain, biased from a local self-cascode on vbp, holds the
drain near 0.2 V.

The cascode's bias node was disturbed through the cascode's own capacitance and gave -4 % at +0.9 FS. A
220 fF MIM capacitor decouples it. Its time constant with the 1 uA bias is about 15 ns, which leaves a slow
tail in the write.

Half-size dummies on S1 overcompensated, because only 20 to 30 % of the switch charge reaches the memory
gate. The dummies are 0.27 um (NMOS) and 0.15 um (PMOS) against 1 um switches.

A bias net and the S1 request net shared the name ``x``, so the cascode bias sat at 1.2 V. The bias net was
renamed.

The first cut spent 59 devices on a cell and 44 on a steer, most of them interlock logic, and the array was
1,800 of the channel's 2,100 transistors. The second cut has 32 and 20, and the end dummies have their own
7-device leaf, so the array has 858. On the way:

- The bus switch's gate, driven by a slow ramp, kept the switch half on and let q float 1.05 ns. Two
  inverters square the slow node.
- Releasing clr kicked the slow bus-request node to a full-swing pulse, because the long pull-down's channel
  charge coupled into it. Its pull-up is fed from wr, and a short weak pull-down with a 20 fF MOS capacitor
  sets the delay.
- A 20 um pull-down gave a shorter delay than a short one, because the node's charge shared into the long
  channel.
- The smallest kit dummy moved the gate by 0.8 mV against a 0.15 mV residual. The dummies were removed and
  the two halves of S1 balance each other (PMOS 1.2 um against NMOS 1 um).
- A 2 um NMOS steer dropped 0.5 V at full scale at ss_cold and read +15.7 % of FS. It is 4 um.
- The PMOS half of S1 began to close about 60 ps before rdy fell. A slower s1p fall, a stronger s1n driver
  and stronger pull-downs on rdy and idle removed the overlap.

The first-cut dump had no memory cascode and sat 6 to 16 mV below a writing cell's bus voltage. It now has
the cascode, and the two agree within 1 uV from -0.9 to +0.9 FS.

Amplifier and summing nodes
---------------------------

The differential loop had 21 degrees of phase margin, because the PMOS output gate, driven only through the
floating class-AB pair, made a pole near 60 MHz. A capacitor between the two output gates, a nulling resistor
and a larger Cf gave 64 degrees.

The common-mode loop had 23 degrees, from a pole near 17 MHz on the large common-mode load gates. Shorter
devices moved it out.

The outputs sat 75 to 96 mV above vsum, because the fixed first-stage load drew more than nominal through
channel-length modulation. Longer bias devices and a trimmed load ratio brought them within 5 mV at tt.

Whole channel
-------------

A stability operating point with the cells steered and S1 open left every memory gate at whatever its
leakage gave, so the cells sourced up to J each and the amplifier railed. The stability and operating-point
testbenches tie each memory gate to its drain through 1 GOhm, which is the held state with no written
current and adds a pole below 1 Hz.

ngspice's ``.probe`` reaches only instances at the top of the deck. The core's contents are kept in
``spice/dowtap_core_body.sp``, which the subcircuit dowtap_core includes and which the testbenches place at
their top level to probe the array's ports.

The Icarus shim of d_cosim carries 32 bits a port and hung with a 52-bit output vector once more than about
20 bits changed together. The sequencer's wrapper has four output ports of at most 16 bits.

The event-driven sequencer made ngspice cut its truncation tolerance to 1, and a 30 ns stretch of the whole
channel took 539 s of CPU (the correlation deck at tt cut to 30 ns, first-cut cells). ``set xtrtol=7``, ``reltol=1e-3``, ``chgtol=1e-13`` and the KLU solver brought the
same stretch to 58 s. The package inductors also rang at 2.3 GHz against the on-chip decoupling; the MIM
decoupling capacitors carry a series rppd of about 40 Ohm to damp them.

A single buf_4 into 0.75 pF as the sequencer's load drew its whole charge in about 50 ps, a spike of the order
of 18 mA through the 2 nH supply wire at every clock edge. Four buf_1 into 0.18 pF each draw the same
charge with the slower edges of a clock tree.

d_cosim adds its own default output delay of 1 ns, so the first write came 1.2 ns after the clock edge and
the correlation post refused the run. The sequencer model has a 150 ps clock-to-output delay.

The first full run showed the slow range drawing 1.0 mW, as much as the fast range. The testbench had given
the sequencer's range request and its range output the same digital node, so the range never left fast and
the slow runs measured the fast range with a slow input. The two nodes are separate. The post's check of the
first write against the testbench's own timing caught the same fault from the other side: without the range
change the clear after reset was one clock shorter than the slow testbench expects.

The stability post read 399.7 degrees of common-mode margin at ss_cold, because the unwrapped phase of the
loop gain climbed past +180 degrees before the crossover. A margin is now taken within one turn, which gives
39.7 degrees there, and a unit test holds a loop whose phase reaches +220 degrees at crossover.

The start-up testbench first stopped at 0.27 us of a 1 us ramp, with a time step too small at iin: the
photodiode's 1 pF and its own 1.2 V bias pushed iin up with the supply while the conveyor was still off. The
photodiode bias now ramps with the supplies and the light comes on only after the ramp, as the emitter is
held off until then, and the step follows the ramp (a hundredth of it, at most 100 ns). The 1 us ramp then
finishes at four corners; the 100 us ramp still stops at iin at four corners and the 1 us ramp at ff_hot,
which is listed in signoff/pending.

Corner stage
------------

Figures in this part come from the block testbenches that were run while each block was designed, from the
schematic, unless a note names a channel run.

Write path
~~~~~~~~~~

The constant-voltage write was built first: one write amplifier held the bus at vsum through the writing
cell's memory gate. Its loop runs through two high-impedance nodes, the gate line and the bus. A resistor in
series with the gate capacitance never reached the memory gate, which sits behind S1 and its own capacitance,
and the loop rang with a 20 ns period and 17 to 47 % of error. An RC network from the bus to vssa left 2 to 9 %
of the step 11 ns after it. A linear model of the loop showed that 0.3 % in two ticks needs about 0.5 mS of DC
conductance on the bus, which turns any offset into written current (1 mV on 2 kOhm is 5 % of FS). With 0.3 pF
of conveyor on the bus, every compensated form missed the write by far, and held errors were 7 to 125 % of FS.

A diode write without cascodes settled to 0.17 % (ss_cold) and 0.30 % (ff_hot) of a 2 FS step in two ticks,
because the diode-connected memory device is itself the bus conductance: one pole and no DC error. The cell
is therefore a diode write. Without a memory cascode a 1 um NMOS gave 10 to 23 % of static error, because q
moves from Vgs(J + i) in write to vsum in hold. A plain cascode from a fixed bias left 2.1 % at ff_hot, and
its best bias moved by 0.22 V over the corners. The memory cascode is regulated, and the static error from
write to hold fell to 0.24 % of FS in the fast range.

Doubling the gate capacitor against droop made the ss_cold write settle to 2.5 % instead of 0.54 %, because
S1 has about 0.1 V of overdrive with the memory gate at 0.50 V and a 1.08 V supply, so R_S1 C_G matches the
diode pole. It was reverted. The slow range at ff_hot holds 6.25 % of error after 16 chips, from about
180 pA into each memory gate during the 1.6 us hold, most likely tunnelling through the S1 dummy, whose gate
sits at vddd over the held gate.

In the diode write the bus sits at the memory device's Vgs plus the bus switch's drop (0.36 to 0.55 V over the
corners), not at vsum, so the conveyor's output resistance sets a gain error: 1 MOhm loses up to 0.9 % of 2 FS
in the fast range and 4.5 % in the slow range. The 50 mV margin of every stacked device cannot hold for the
memory device during a write at ff_hot (-83 mV fast), because q equals the memory gate there. The regulation
keeps the static error small in spite of it.

The drawn array has no resistor: the first cut of the dump filtered the cascode bias through 5 kOhm of rppd,
which Magic writes without the EXTBlock layer. The PMOS diode on ibcas already sets a 20 kOhm source for the
1 pF decoupling capacitor, so the resistor was removed and the diode's node is the cascode line.

Held error in the channel
~~~~~~~~~~~~~~~~~~~~~~~~~

The hold testbench read 4.81 % of FS at tt with a gain of +2.3 % of the held current over the bus current, and
30.6 % at ss_cold (sign-off of commit 7fc2ce2), while a one-cell testbench read 0.79 %. In operating-point runs,
made for this study on the schematic of commit e4087bf and not kept, of one written and one held
cell on the bias block, the held current stays within 0.30 % of FS of the written one at the five corners with
q at vsum, and within 0.7 % for q from 0.30 to 0.70 V at ss_cold. A copy of the hold testbench (not kept) with the summing
nodes on ideal sources at vsum in place of the current-to-voltage stage read 0.54 % at tt, 1.09 % at ss_cold and
0.30 % at ff_hot with the same array, conveyor and control lines.

The second sample of each read came 2.6 ns after a steer line opened, while the summing nodes were still moving,
and the array's capacitance on each node (about 0.48 pF from a fit) turned that motion into port current. The
read cell now stays on its own side through tick 0, goes to the other side at half-tick 2 and breaks its own at
half-tick 3, and the second sample comes just before half-tick 5, where the cell written in that chip rejoins, so
both samples follow the last break by 5.75 ns. With this read (hold testbench, schematic of commit 9592c39 with this read,
the first conveyor) the error is 8.5 % at ss_cold against 30.6 %, but 7.46 % at tt with a gain of +5.2 %: the difference of
the summing-node currents keeps moving after the break, so part of the gain is the current-to-voltage stage
holding the summing nodes, not the cell. With the third conveyor, ``.ci/run`` of commit 733dc04 reads 7.37 %
(tt) to 10.01 % (ff_hot). A cut of the cell with both cascodes in two fingers and q on the shared
drain (q from 28 to 20 fF) read 4.68 % at tt and 23.1 % at ss_cold with the first read (hold testbench on a copy of
commit e4087bf). It needs a drawn cell
with the shared drain to keep its saving, and was kept out for now.

The motion comes from the amplifier's differential loop. A copy of the hold testbench with one pass of the
staircase and the summing-node voltages saved (tt, commit 8d8b84c, not kept) reads 4.66 % with a gain of
+4.5 %. When a read cell changes sides, the difference of the summing nodes dips by about 11 mV and is still
recovering at about 2 mV/ns at the second sample. Adding 0.45 pF times each node's slope to its port current
brings the same reads to about 1 %. Over the read the summing nodes' common mode moves by less than 2 mV and
the cmi's loop node drifts by a few millivolts a chip, so neither common-mode loop sets the error.

The summing node follows the output's slope divided by the amplifier's unity-gain frequency, and the output
settles through a closed-loop pair near 40 MHz, set by the feedback factor's pole (Rf with Cf and about 1 pF on
each summing node) and zero (Rf Cf). Its decay time of 3 to 4 ns leaves the summing nodes moving 5.75 ns
after the break. With the faster loop of the current-to-voltage stage below, the hold testbench reads 2.98 %
at tt, 2.52 % at fs_cold, 4.57 % at ff_hot, 4.82 % at sf_hot and 6.67 % at ss_cold (schematic of commit
5bca102, doc/attempts/held_error-1.rst).

Bias block
~~~~~~~~~~

rppd moves only +170 ppm/K in this kit, so a beta multiplier follows mobility (J 16.1 to 20.3 uA in a first
share of the currents). The reference adds a PTAT current nVt ln(8)/R1 and a CTAT current Vgs/R2 in one loop,
and R1 and R2 were set for 0.4 % of movement from -20 to 85 C at tt. The start-up sensor at first held its
kick on (its node stayed at 0.43 V), because a 2 um by 1 um device was too weak at 0.24 V; it is two 4 um by
0.5 um devices with a 20 um long pull-up. The output diode's cascode was in triode at ff_hot while its units
were in weak inversion; the units are 2 um by 4 um in strong inversion.

Conveyor
~~~~~~~~

The first cut's gain was 1 to 3 % low in its own testbench: iin moved 15 to 25 mV over 0 to 2 FS and the sinks
at iin, near their knee at 0.2 V, have gds/Id of about 0.6/V. Its regulating amplifier had a gain of about 1.5,
so the 1 pF pole at iin was closed mostly by the cascode's own follower action, and in the slow range the loop
gain stays under one.

A second cut moved the mid-scale and keep-on sinks onto the bus and made the cascode a PMOS from iin, which sits
0.23 to 0.37 V above the bus. With the bus held by a source it met its gain (within 0.11 %), settling and
margins at every corner. In the channel the bus follows the writing cell's Vgs, and the correlation peak fell
from 0.972 to 0.922 of 16 a at tt (lag error 7.8 % against 2.8 %, correlation testbench at tt, schematic).
The channel keeps the first cut, and the second cut is kept out of the project until its sinks see a fixed
voltage.

A conveyor testbench that writes one cell of the array through its bus switch (made for this study on the
schematic of commit e4087bf and not kept) split the first cut's loss at tt
into -1.24 % from the sinks (iin moved 11.5 mV over the standard input's two levels) and -0.27 % from the
keep-on return, whose drain follows the bus over 64 mV (fast range). The loss is not the knee: the sinks'
gds/Id stays at 0.35 to 0.6/V for L from 2 to 8 um and Vds from 0.15 to 0.45 V, and a self-cascode needs more
than the 0.12 to 0.16 V that iin has in the slow range at ff_hot. The regulating amplifier and its follower
had a DC gain of 1.9 (fast) and 0.56 (slow), because the resistor load could not drop more than n1's 0.13 V
and does not scale with the range.

The third cut loads the pair with an NMOS mirror and puts RA1 in series with CB1 on n1, so the loop gain is
about 12 at DC and falls to about 1.5 above a zero near 60 MHz. A wider follower and a single 8 um cascode of
L 0.2 um lift its gate, and with it n1, clear of the mirror's knee. With the first candidate's cascode of
24 um, n1 sat at 29 mV at fs_cold in the slow range and the loop gain peaked at 0.81; the 8 um cascode gives 2.4
there. The keep-on return is cascoded, and so are the two replica feeds, from one long PMOS diode, which moved
the mid-scale offset from -5.6 to -0.8 % of FS. In the conveyor testbench the gain error fell to -0.31 %
(fast) and -0.32 % (slow) at tt, and the correlation peak rose to 0.986 (fast) and 0.987 (slow) of 16 a, with
lag errors of 1.42 and 1.29 % (correlation testbench at tt without mismatch, schematic of commit e4087bf with
this conveyor). The integrator leaves
a tail of up to 0.47 % of a 2 FS step at 18.75 ns at tt, against 0.1 % before. A CB1 of 37 fF rang and one of
216 fF left a slower tail, both above 1.3 %. The loop keeps 69 to 75 degrees (fast) and 59 to 90 degrees
(slow) at the five corners, with a peak loop gain of 2.4 to 12.6. At the other corners the gain error is -0.31
to -0.43 % (fast) and -0.42 to -1.33 % (slow, worst at ff_hot and fs_cold, where iin sits at 0.11 to 0.14 V),
and a step to 2 FS is still 1.1 to 1.5 % of the step from its final value at 18.75 ns at ff_hot and ss_cold
(fast) and sf_hot (slow), against the write path's 0.3 %. The correlation at ss_cold in the fast range (same
schematic) reads a
peak of 1.030 of 16 a and a lag error of 3.05 % without mismatch.

With the third cut, the start-up testbench at ss_cold with the 100 us supply ramp stopped with a time step too
small at iin at 84.4 us, with vdda at 0.91 V. The cascode gate vpc was set by MNBC, a mirror of the keep-on
diode vnk, while vnk and vnf were fed through the cascodes on vpc, so the three lines had a state with no
current. Up to 80 us vpc stayed within 0.27 V of vdda, vnk under 0.07 V and the sinks at iin off, so iin rode
at 0.76 V with n1 at vssa. Once subthreshold current had grown with the supply the loop regenerated: vnk rose
to 0.28 V within 0.4 us and iin fell faster than the solver followed (copy of the start-up run of commit
8d8b84c with the conveyor's nodes saved). MNBC now mirrors a diode of its own, MNBD, fed from ibconv, and vpc
stays within 10 mV of its former value at the five corners. The conveyor follows the bias block into
regulation as vdda passes about 0.5 V. The loop margins move by less than 0.1 deg, the gain is unchanged to five digits, the
lag error rises by at most 0.05 points (tt and ss_cold, both ranges), and the 2 FS step at ss_cold leaves
1.57 % at 18.75 ns against 1.52 % (doc/attempts/startup-2.rst). MNBC on vcb also started, but the step on the bus reached vpc
through MPKC's gate-drain capacitance and MNBC carried it into vcb and vref, which left 2.58 % at ss_cold
(doc/attempts/startup-1.rst).

The same run then stops at 120.12 us, 0.12 us after the range returns to fast. The testbench's light is
10 uA in both ranges, which is 4 FS in the slow range, and the sinks at iin carry 3 FS, so through the slow
range iin rises to 0.48 to 0.79 V over the corners with n1 at vssa. At the return to the fast range iin falls
by 0.46 V in about 60 ns. With the light at 7 uA in a copy of the testbench, the run finishes with ready_us 0
and the loop in regulation throughout, while the conveyor of commit 8d8b84c still stops at 84.4 us. The
start-up testbench now lights the photodiode with 2.5 uA, the slow range's full scale and a quarter of the
fast range's, and the run at ss_cold with the 100 us ramp reads ready_us 0 (schematic with the extracted
array, ``signoff sim`` of the working tree after commit 14afaad).

Current-to-voltage stage
~~~~~~~~~~~~~~~~~~~~~~~~

Two PMOS gate voltages take about 1.0 V of the 1.08 V supply at ss_cold, so the class-AB replica has no room
for a current sink; its current is set by an rppd to vssa. Mixed NMOS widths in the mirrors gave a 3.4 to 1
ratio instead of 2.5, and the outputs sat 37 mV above vsum with 12 uA in each Rf; every ratioed NMOS is now one
2.5 um by 0.5 um unit with m. The common-mode feedback mirror of L 1 um put a pole near 80 MHz and the loop
had 17 degrees; L 0.5 um, a Miller capacitor with its nulling resistor and 0.75 pF of Cf gave 58 degrees.

The cmi's error amplifier had a loop gain of only 16 to 25 in the fast range, because NMOS loads sit on its
gain node (NMOS gm/gds is about 37 even at L 4 um in this kit, against about 300 for PMOS). A folded cascode
into an L 8 um PMOS mirror raised it to 84 to 266, but its margin while sinking 9.2 FS fell to 19 to 34
degrees, because the floating NMOS turns off and the NMOS gate is then driven through the floating PMOS alone.
That candidate was not taken.

Over about 25 variants of the amplifier at ss_cold in the fast range, the settling of the output within one
chip got worse as the differential margin rose (0.03 % at 45 degrees, 0.38 % at 54, 1.1 % at 62): the
feedback factor has a pole near 25 MHz (Rf with Cf and the summing-node capacitance) and a zero near 58 MHz
(Rf Cf), and a margin above 55 degrees leaves a 45 MHz ring of 7 to 10 %. The lever is in the feedback network
or a faster output stage, not in the input stage, so the first cut stays and its margins at ss_cold and
fs_cold stand in signoff/pending.

The output offset over mismatch (testbench iv_offset, 8 seeds at tt) fell from sigma 0.71 % (fast) and 1.66 %
(slow) of 16 a at commit bcf2b95 to 0.42 % and 0.43 % (worst 0.74 and 0.72 %) with the replica load of commit
9592c39. Giving the kit's mismatch to one device group at a time over 30 seeds (iv_offset on copies of commit 9592c39)
splits it (rms, fast and slow, in
% of 16 a): the replica load 0.36 and 0.38, the common-mode feedback load 0.32 and 0.28, the input pair 0.20 and
0.19, the cmi's sinks 0.16 and 0.32, the cmi's sources 0.05 and 0.09, the class-AB feeds 0.07 and 0.09, Rf 0.01.
The loads (60 uA, gm 0.99 mS together) outweigh the input pair (0.70 mS). Four times the area on the loads and
the input pair took the offset to 0.22 % but pm_amp to 50 degrees and pm_amp_cm to 51; the replica load alone
at four times its area gave 0.33 % with pm_amp_cm 47.6 degrees at ss_cold, because of its pole at rd. The cmi's
sinks at four times their area gave 0.416 % and 0.393 %, kept every locked-corner margin, and took the cmi loop
at ff_passives_high in the slow range from 40 to 36.4 degrees; that cut was kept out. A lower offset needs the
loads resized together with the common-mode compensation.

To hold the summing nodes during a read, the amplifier's output devices carry 90 uA instead of 60 uA, the
Miller capacitors are 0.24 pF instead of 0.3 pF with 3.9 kOhm nulling resistors, and the cmi's sense pair is
5 um by 0.5 um instead of 20 um by 2 um, which takes about 0.19 pF of gate capacitance off each summing node.
The sense pair's offset moves only the common mode of the summing nodes, which Rf carries as a common-mode
current. A step testbench (the stability testbench's held array with a 9 uA differential step at the summing
nodes, read 5.75 ns after the break, not kept) ranked the candidates at tt in the fast range:

=====================================================  ==========  =============
candidate                                              pm_amp      error (% FS)
=====================================================  ==========  =============
first cut                                              62.9        3.30
Miller capacitors 0.15 pF                              43.2        1.98
output at 90 uA, 0.2 pF, 3.9 kOhm                      61.5        1.78
output at 90 uA, 0.2 pF, 5.2 kOhm                      54.9        1.14
output at 90 uA, 0.24 pF, 3.9 kOhm, small sense pair   62.5        1.71
output at 105 uA, 0.24 pF, 3.9 kOhm, small sense pair  63.3        1.85
Cf 1.0 pF instead of 0.75 pF                                       2.46
Cf 0.5 pF                                                          4.30
=====================================================  ==========  =============

The fifth row is the cut that was kept. A wider output stage adds gate capacitance at xp and yp and gains
nothing beyond 90 uA. A larger Cf damps the ring but slows the output, which must settle within R. A 50 kOhm
rppd in series with each cmi sense gate took the same capacitance off the summing nodes but left a slow tail at
its RC of about 10 ns, so the smaller pair was taken instead. The error falls steeply with the loop's margin,
and the 55 degrees required of pm_amp leave no room for a smaller Miller capacitor at this power.

Testbenches and time
~~~~~~~~~~~~~~~~~~~~

ngspice's ``rusage totaltime`` printed nothing; a plain ``rusage`` prints ``Total analysis time``, which
every post reads back from run.log and prints as ``cpu_s``.

Nine tenths of a correlation run's CPU time is device evaluation (matrix load 365 of 407 s at tt in the fast
range). Trials on that run, each against 399 to 412 s: a truncation tolerance of 40 gave 341 s and reltol 2e-3
gave 327 s, but both moved the measured peak by 0.12 % of 16 a, so neither was kept. A print step of tc/20 in
place of tc/50, trapezoidal integration, 2 kOhm between the logic load's buffers and their capacitors, and a
10 ps output delay of the co-simulated sequencer gave 407, 411, 449 and 437 s. Without the logic load the
run took 286 s, because its sharp clock edges set a third of the time points; the load stays (F8).

Every ac analysis of the stability testbench computed its own operating point, with gmin stepping for the
bias loop, and a run took 68 to 167 s. With ``option noopiter`` and ``option noopac`` it reuses one operating
point and took 76 s. A ``foreach`` over the loops failed, because ngspice read ``$loop.txt`` and
``@v$loop[acmag]`` as variables with suffixes; the loops are written out.

The hold testbench first read each cell in ticks 2 and 3 of its read chip, while the cell written in that
chip joined its summing node half a tick before the first sample; the reading is now in ticks 0 and 1, before
that cell leaves the bus. The channel's hold testbench writes the staircase and one pass of full-scale steps
from each extreme (69 chips, 518 to 572 s of CPU at the corners) in place of the first channel's two passes
of steps to -0.9 FS; the drawn array's short testbench has the staircase and one pass. A held current 2.3 % above the bus current at the end of the write remained at tt
(4.82 % in all, against 0.79 % in the cell's own testbench with a source at each summing node).

The class-AB replicas of the amplifier and of the cmi are set by rppd resistors, so their quiescent currents
are not divided in the slow range, which draws 0.649 mW at tt. A sink of three bias units in place of each
resistor, with the floating pair's wells on their sources, broke the slow-range operating point of the
correlation testbench and took the common-mode margin of the amplifier to 0 at two corners; it was taken out.

The amplifier's common-mode loop failed with or without those sinks. At ss_cold in the fast range its loop
gain started at 180 degrees, and at fs_cold and sf_hot its phase passed 180 degrees near 3 MHz with a gain of
100 to 280. Above the cmi's crossover (about 3 MHz) the summing nodes follow the output common mode through Rf.
A higher input common mode lowers the tail current through the tail's output conductance, which pulls xp and
xn down and the outputs up, so this path is positive feedback, and it closes outside the break pair cmfo,
cmfi. In the stability testbench (trial copies of the amplifier of commit e4087bf) an ideal 80 uA tail gave 55 to 62 degrees, an ideal tail with 20 uS across
it still held, and 50 uS failed. The L 1 um tail has 26 uS at sf_hot and sits in triode at ss_cold (0.108 V
against a Vdsat of 0.150 V). An L 2 um tail of 60 uA with a doubled input pair gave 58 degrees at sf_hot
and 54 at fs_cold but still failed at ss_cold, where about 0.14 V is left across the tail. At that voltage
even a tail of 5,000 um2 (L 4 um) has 18 uS.

The fix is a replica of a quarter of the tail and of the input pair (MP7, MP18, MP19), whose summed drain
current is mirrored into xp and xn as 40 uA of their 60 uA load (MN1, MN14, MN15). A change of the tail
current with the input common mode, in saturation or in triode, now leaves the load by the same amount, and
the cmfb sinks keep 20 uA each with a 20 uA cmfb tail. The replica mirror is L 1 um for the loop gain at xp.
The same length on the cmfb mirror put a pole at cmfo and took the common-mode margin to 51 degrees at
ss_cold, so that mirror stays at L 0.5 um. The differential loop gain at tt rose from 270 to 313, and the
correlation at tt in the fast range (schematic of commit 9592c39) reads a peak of 0.973 of 16 a, a lag error of 2.67 % and a fitted R_T
1.08 % under the lone Rf, against 0.971, 2.91 % and 1.31 % with the mirror at L 0.5 um.

The class-AB replicas now draw from bias units (the amplifier's vbn diode, which had no load until then, and
the cmi's vbn diode), so they follow the range. At ss_cold in the fast range the two PMOS gates leave the
amplifier's sink 65 mV, and it runs in triode with less than its 10 uA, as the resistor did. The slow-range
power at tt fell from 0.649 to 0.403 mW (corr at tt in the slow range at commit 9592c39, which reads a lag error of 3.29 %
and a fitted R_T 0.78 % under the lone Rf).

In the stability testbench at ff_hot in the slow range, each held memory gate sits 30 to 115 mV above the
dump's gate that it is tied to, because 1 GOhm carries its gate current. Which of these points ngspice
finds depends on the way to it, and the array's common-mode current then differs by more than 100 uA a node.
In one trial of this cut gmin stepping found a point where the cmi sources 96 uA a node, its floating PMOS
turns off and its margin is 31 degrees. The stability run of the final cut took the transient fallback there
and reads 82 degrees.

The stability post first took a loop's margin within one turn, which reads 40 degrees for a loop whose phase
passes 180 degrees while its gain is far above one. It now takes the least margin over every unity-gain
crossing and reports a loop whose phase reaches 180 degrees above unity gain as a margin of at most 0. A loop
whose gain stays below one at every frequency (the conveyor's in the slow range, peak 0.46 at tt) cannot
reach -1; it is reported as 180 degrees, with its peak gain printed beside it.

Supply ripple
~~~~~~~~~~~~~

The ripple testbench read -29.3 dB (fast) and -27.8 dB (slow) at ss_cold, -38.3 dB at sf_hot (fast) and
-30.4 dB at fs_cold (slow), against -40 dB (ripple testbench, schematic of commit 8d8b84c, whose circuits are
those of commit 829d447). None of the four comes from the cells, the dump or the bias block. The runs in the
table are copies of that testbench with one change each, made for this study and not kept.

=====================================================================  ============  ============  ============
change to the copy                                                     ss_cold fast  ss_cold slow  fs_cold slow
=====================================================================  ============  ============  ============
none                                                                   -29.3 dB      -27.8 dB      -30.4 dB
both Rf networks on a clean 1.08 V                                     -51.7 dB
no ripple                                                                            -27.8 dB
conveyor's vpc held at its running value                                             -28.1 dB
conveyor's vnf and vnk held at their running value of 0.260 V                        -40.7 dB
bias block and current-to-voltage stage held in range from t = 0                     -55.5 dB      -47.9 dB
=====================================================================  ============  ============  ============

In the fast range the error sits on the peak chips and follows the sign of the ripple. At ss_cold the peak is
3.44 % high at the trough and 1.66 and 1.93 % low near the crests, and the -4a sidelobes move by a quarter of
that, so the gain follows vdda. The range switch XMN1 of dowtap_rf has its gate on vdda through the inverter
XMP2, XMN2, and its on-resistance is part of the fast-range Rf. The network alone reads 3,581, 3,468 and
3,398 Ohm at 1.05, 1.08 and 1.11 V at ss_cold, and 3,237, 3,187 and 3,150 Ohm at sf_hot, where the peak moves
by 1.21 % at the trough. With the two networks on a clean supply the figure at ss_cold is -51.7 dB, although
the amplifier, the cmi, the bias block, the conveyor and the array still see the ripple. The switch is now
80 um wide in place of 20 um, so its resistance is about a quarter as large and so is its share of Rf, and R1
is 22.6 um long in place of 22 um to keep 3 kOhm at tt.

In the slow range the ripple is not the cause. A fit of the window to a 1 MHz sine plus a pattern that repeats
every code period gives a ripple term of -56.9 dB of the peak at ss_cold and -55.1 dB at fs_cold. The rest is
the clean period itself, whose first chip sits 4.07 % of the peak above the same chip of the later periods,
and the run without ripple reads the same -27.8 dB. The testbench takes its operating point while the
sequencer's outputs are still low, so the analog blocks start in the fast range (iin at 0.23 V, vbp at
0.44 V) and change range when the reset reaches the line, 3.5 chips before the first write. The product
clears for 1,024 clocks there, the testbench for 8. The conveyor then needs about 1 us. Its replica gates vnf
and vnk fall from 0.315 V to 0.260 V and part on the way by up to 23 mV, because their diodes share one drain
node through equal cascodes, so only the cascodes' output conductance holds their split. At the end of each
write in the first code period the conveyor's output is 0.32 FS off at chip 0 and loses about a fifth of that
each chip, and the clean period reads those cells. Holding the analog range from t = 0 removes the pattern.
The same start preceded every slow-range testbench of the channel. The correlation, ripple and skew
testbenches now hold the range line in the run's range from the operating point on, and only the power-up
review takes it from the logic.

The cells and the bias block keep the supply sensitivity of the F4 testbench through the trough. In a
transient of the conveyor and one writing cell on the bias block at ss_cold, with 30 mV at 1 MHz on vdda and a
held copy that reads the written gate on a clean supply, the written current at 2 FS moves by 47 nA (fast) and
17 nA (slow), and the held copy by 30 nA and 8 nA, against budgets of 0.43 uA and 55 nA. J keeps its margin of
58 mV (fast) and 10 mV (slow) through the trough, because its cascode line is referred to vdda. The conveyor's
output cascode XMPKC sits at -16 mV at 2 FS in the fast range and -36 mV at the trough, and the written
current still moves by only the 47 nA above.

Drawn array
~~~~~~~~~~~

The array is drawn by ``layout/dowtap_array.tcl`` from the kit's Magic device generators: one slice for each
cell and its steer, with the dump and a dummy at each end, metal2 tracks in three channels, metal1 stubs from
every terminal and metal3 risers between channels. Devices wider than 4 um are drawn as equal parallel
pieces, which LVS merges.

With the NMOS and PMOS rows over each other, drain and source stubs of the two rows that fell in one column
shorted the slice; the PMOS row now starts where the NMOS row ends. A MIM capacitor's top plate was open in
the GDS until TopMetal1 covered the whole plate and the TopVia1 region grew from 0.4 to 0.9 um, because Magic
writes no cut into a smaller one. KLayout's deck then asked for 1.64 um of TopMetal1 width and 3.2 um of
p-well between the vdda and vddd wells (NBL.c).

With the extracted array the channel reaches no operating point, while the array alone does; 1 TOhm from
every node to ground (``rshunt``) gives it one. The correlation testbench in the slow range at ss_cold also
failed its operating point with the schematic (gmin and source stepping and the transient fallback), so
every configuration carries the shunt, which adds 1 pA at 1 V to a node. The correlation at tt then read psr 9.53 dB and a peak gain
of 0.935, against 11.99 dB and 0.972 with the schematic.

Two faults of the first drawing caused that loss, and the held error of 19.3 % at tt on the extracted array.
Both were found by editing copies of the extracted netlist, made for this study and not kept.

- The global tracks of channel B lay at the minimum pitch in the order vddd, bus, sump, sumn, so the bus
  coupled 164 fF to vddd and 162 fF to sump, and sump and sumn carried 371 and 285 fF. With those couplings
  moved to vssa in a copy, the array's hold testbench at tt read 9.97 % in place of 19.3 %.
- Local tracks mixed the cell's control nets with its quiet nets: the memory device's drain m lay beside wr
  (8.0 fF) and bc (5.9 fF), the cascode gate rc beside clr and wrb (8.8 and 7.0 fF), and the memory gate g
  took 0.62 fF from n through the risers. A memory gate of about 0.2 pF moves by 3.8 mV when n rises, about
  10 % of FS at the memory device's gm, and only the cells steered to sumn see it. With every coupling from a
  control net removed, the correlation at tt read a peak of 0.988, with only those couplings 0.907, and with
  those of the supplies or of clr and dump alone 0.986 and 0.984.

The drawing now keeps the bus and both summing nodes between vssa shields three tracks away (about 147 fF on
each line, most of it to vssa, and sump and sumn alike), keeps the switching and quiet nets of each channel two
empty tracks apart, puts the NMOS devices with quiet gates at the right end of the row, places the quiet nets'
risers left of the switching ones, and gives the quiet nets of channel B the tracks nearest the NMOS row, so
that the stubs of q and g from one switch run side by side only a short way. In channel A the switching
tracks run on under the quiet devices to their risers, and wrb there took 1.28 fF from the memory gate
against 0.06 fF for wr, so the gate rose by about 7 mV at every sample and the cells held 22 % of FS above
their writes (hold testbench at tt, extraction of commit 0f05a21). A vssa shield now lies between the
switching and quiet tracks of channel A, and the memory gate couples 0.06 fF to wrb, 0.06 fF to wr, 0.05 and
0.04 fF to n and p, and 1.5 fF to q (extraction of commit 6347a91). The channel's testbenches use the
extracted array (``make extract``).

With this drawing the correlation at ss_cold in the fast range reads a peak of 1.194 of 16 a and a lag error
of 19.5 %, while the other corners read 0.965 to 0.984 (sign-off run of commit 0553c31). Every output and the
array's own port currents are 1.19 times their ideal, and the summing nodes carry 22 uA of common-mode current
each against 10.5 uA with the first channel. Copies of that run, made for this study and not kept, read:

================================================================  ==========  ==========
array in the copy                                                 peak gain   lag error
================================================================  ==========  ==========
extracted, as signed off                                          1.194       19.5 %
schematic without wire loads                                      0.996       0.58 %
extracted, no coupling to a control line, clr, dump, vddd, vssd   0.994       1.36 %
extracted, only the capacitance to the four supplies              1.043       4.32 %
extracted, logic devices spaced off the bus, g alone between
supplies, an empty riser column before the control lines          1.191       19.2 %
================================================================  ==========  ==========

So the couplings to the logic's nets and supplies cause it, and only at ss_cold, where the bias currents are
smallest. At 60 Mchip/s the peak reads 1.06 to 1.40 at every corner in the same run, so the excess grows as the
chip shortens. The path has not been found, and the row it inflates (dr_fast) is not judged as missed.

The planted circuit fault crossed the gates of the steer schematic. Once the channel simulated the extracted
array, the steer schematic was no longer in any testbench and the sign-off reported the fault as not caught
(sign-off run of commit 0553c31). The fault now swaps the p and n lines at the core's instance of the array.

Sequencer power
---------------

The co-simulated sequencer draws no current, and the power rows counted a stand-in sized by hand for about 55
flip-flops. Synthesised onto the kit's cells and simulated on transistors at tt (testbench ``logic_power`` at
commit 11dcc90), the first sequencer drew 0.942 mW at 160 MHz and 0.234 mW at 40 MHz, with its clear cut to
two clocks, which leaves 134 of the product's 143 flip-flops. Every one of them saw every clock. With a
stand-in sized to it, the correlation at tt read 2.339 mW in the fast range and 0.661 mW in the slow range.
The analog channel and its drivers take about 1.31 and 0.41 mW, so the logic has about 0.19 and 0.09 mW.

On the kit's cells at tt, a flip-flop whose data stays still draws 21.5 fJ a clock cycle and a clock gate that
stays off 15.7 fJ, besides the charge of their clock pins (a hand-run deck of ten flip-flops, five clock gates
and five inverters on one 160 MHz clock, not kept), and a latch about as much as a flip-flop (the supply of the
six latches of the cut with decoded signs below, split from the rest in a copy of its run). The
logic's power is therefore set by the cells that see a clock, far more than by the lines that change. The
sequencer was rebuilt in four cuts, each run against the first form in Icarus (``tests/test_sequencer.py``)
and in ``logic_power`` at tt in the fast range (``signoff sim`` in the working tree of each cut, before commit
aa4966a), whose power was then taken over chips 2 to 5:

========================================================================================  ========
cut                                                                                       power
========================================================================================  ========
first form, 143 flip-flops on every clock (134 in the testbench), a buf_8 clock root     0.942 mW
registers behind clock gates, two banks of 16 sign registers                              0.248 mW
signs decoded from each bank's pointer, latches for the half-clock copies                 0.197 mW
phase registers and latches on a clock gated to ticks 0 and 2, a buf_2 clock root         0.180 mW
parity from the bank pointers, tick decoded only for the full-clock registers             0.164 mW
========================================================================================  ========

In the cut with decoded signs, the lines' gates, which toggle with the bank enables, and the tick decoded at
every clock drew about 0.45 pJ a clock, about as much as its registers and latches (copies of that cut's run
with the supply split by kind of cell and every net saved, not kept).

Four chips read the last cut 3.5 % low: over chips 2 to 17 (a copy of the run of commit aa4966a with the
longer window) it drew 0.170 mW against 0.164 mW over chips 2 to 5, because the pointers' carries and the
fill count differ from chip to chip. The testbench now takes one code period, chips 1 to 16: 0.170 mW at
160 MHz and 0.043 mW at 40 MHz. The stand-in of the first channel, four buf_1 into 0.18 pF, drew 0.171 and
0.042 mW beside it, under the sequencer in the slow range (logic_load 0.994, ``signoff sim`` in the working
tree before commit 8bc4ec8), so its capacitors are now 0.19 pF: 0.177 and 0.044 mW, logic_load 1.043 and
1.028 (CI run of commit d831ae2).

``logic_power`` stopped with a time step too small shortly after a clock edge, at the node between the clock
source's 50 Ohm and the clock root, with the channel's charge tolerance of 1e-13. With 20 fF for the route
from the block's pin to each root buffer and a charge tolerance of 1e-14 in the deck it runs through. On the
cut with sign registers the tolerances of 1e-13 and 1e-14 gave 0.206 and 0.210 mA from vddd (its
``signoff sim`` run and a copy of it with the deck's tolerance changed).

The post first sampled cell 0's lines three quarters into each tick, a quarter tick after the last half-clock
edge. The first write comes 1.13 ns after its clock edge at tt and 0.80 to 1.80 ns at the other corners
(ff_hot to ss_cold, fast range), through the clock root, a clock gate, a register and the lines' gates, so
at the 1.08 V corners the post refused runs whose lines were right but still moving. It now samples each
half clock nine tenths in, and the five corners pass in the fast range (``signoff sim`` of
``logic_power`` on the files of commit aa4966a with the post of commit b0afe4f, outside the sign-off, whose
row is at tt).

The clock gates delay the gated clocks by a gate against the registers on the full clock, and the testbench
has no clock tree to balance them. The synchronisers feed the clear logic across that step, and the banks,
two gates deep, take clr instead of clearing, because clr does not change at the last clock of a clear.

Power under ambient light
-------------------------

The power rows come from ``corr`` with the standard input, 0.4 FS dark and 1.8 FS lit, whose mean photocurrent
is 1.1 FS. Every held cell carries its sample, mean included, to a summing node, and the common-mode interface
supplies that current from vdda, so the supply grows with the mean. With 1.0 FS dark and 2.0 FS lit (mean
1.5 FS, as ambient light of half of full scale gives) the fast range at tt drew 1108 uA from vdda and 1.551 mW
against the 1.5 mW row, with psr 11.92 dB (``signoff sim`` of corr at tt in the fast range on a copy of the
files of commit 6a1cc51 with those levels, extracted array). The row names no input and the standard input
meets it; the README names the input. In the same run mismatch sample 2 found no operating point (source
stepping failed, then the transient's operating point); the cause was not looked into.
