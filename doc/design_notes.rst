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
