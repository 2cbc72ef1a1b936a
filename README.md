# Dowtap

Dowtap is a 16-chip parallel switched-current matched filter for a code-modulated optical time-of-flight
receiver on IHP SG13G2 (sg13_lv devices, 1.2 V). It correlates the photodiode current with a balanced
16-chip code (`0000111101011001`) in the current domain, at 40 Mchip/s in its fast range and 10 Mchip/s in
its slow range. Sixteen current-memory cells are written in turn by a one-hot pointer and never copied into
one another. The rotating code steers every held cell to a positive or a negative summing node, and a
fully differential current-to-voltage stage drives the 1 pF sampling load. Ambient light cancels at the
differential output because the code is balanced.

```
            +------------------------------------ dowtap_core -------------------------------------+
 photodiode |                                                                                      |
 iin -----> | dowtap_conv --bus--+-- 16 x dowtap_cell --q-- dowtap_steer --+-- sump --+ dowtap_iv  | --> outp
            | (I_pd - FS)        +-- dowtap_dump (read half)              +-- sumn --+ ota, 2 x rf | --> outn
            | dowtap_bias: J, ib*, vsum; rng divides the currents by 4                 cmi         |
            | kit buffers on vddd, one for each control line                                       |
            +--------------------------------------------------------------------------------------+
 clk (4 x chip rate) --> dowtap_seq (SystemVerilog) --> wr[15:0] p[15:0] n[15:0] dump clr rng valid
```

## Results

The figures below come from `.ci/run` on a clean clone of commit d831ae2 (`signoff run signoff/dowtap.toml`
and `signoff run signoff/dowtap_array.toml`), at the five locked corners and in both ranges where the row has
them. The leaf blocks are simulated from their schematics and the array from its extracted layout
(capacitance only), in every testbench of the channel. Every correlation figure is for the standard input
(0.4 FS dark, 1.8 FS lit), whose chip edges lead the write by a quarter chip. Every row not met is listed in
`signoff/pending` with its figure.

| row | limit | worst | where | range over the runs | status |
|---|---|---|---|---|---|
| function_typ, corr.psr_db | at least 10 dB at tt | 11.96 dB | tt, fast | | met |
| function, corr.psr_db | at least 10 dB | 11.66 dB | ss_cold, fast | 11.66 to 12.01 dB | met at every corner |
| dr_fast, corr.dr_db | at least 21 dB | 23.78 dB | fs_cold | 23.78 to 25.63 dB | met at every corner |
| dr_slow, corr.dr_db | at least 21 dB | 23.90 dB | ff_hot | 23.90 to 24.01 dB | met at every corner |
| held_error, hold.err_pct | at most 3 % | 6.71 % | sf_hot | 3.14 to 6.71 %; refused at ss_cold | pending |
| lag_error, corr.lag_err_pct | at most 3 % over 8 samples | 3.65 % | tt, slow, sample 4 | 0.52 to 3.65 %, four samples over 3 %, standard input's phase only | pending |
| ripple, ripple.disturb_db | at most -40 dB | -44.7 dB | ff_hot, slow | -60.2 to -44.7 dB | met at every corner |
| pm_amp, stab.pm_amp_deg | at least 55 deg | 65.8 deg | fs_cold, fast | 65.8 to 73.5 deg | met at every corner |
| pm_amp_cm, stab.pm_amp_cm_deg | at least 55 deg | 64.0 deg | ss_cold, fast | 64.0 to 74.3 deg | met at every corner |
| pm_loops, stab.pm_loops_deg | at least 45 deg | 59.9 deg | tt, slow | 59.9 to 80.7 deg | met at every corner |
| startup, start.ready_us | at most 5 us | 1.02 us | sf_hot, 1 us ramp | 0 to 1.02 us | met at every corner, both ramps |
| power_fast, corr.power_mw | at most 1.5 mW | 1.490 mW | tt | | met |
| power_slow, corr.power_mw | at most 0.5 mW | 0.450 mW | tt | | met |
| logic_load, logic_power.standin_ratio | 1 to 1.15 | 1.028 | tt, slow | 1.028 to 1.043 | met |
| dr_60M (stretch), corr.dr_db | at least 21 dB | 24.61 dB | ff_hot | 24.61 to 26.98 dB | met, with a peak 1.06 to 1.40 of 16 a |

With the standard input the correlation peak is 0.965 to 0.992 of 16 a at four corners, but 1.195 at ss_cold in
the fast range, where every output and the array's port currents run 19 % high and the lag error reads 19.5 %,
and 1.06 to 1.40 at 60 Mchip/s. Runs of commit 0553c31 with the array's schematic read 0.996 at ss_cold, so the
excess comes from the drawn array's couplings to the logic's nets (design notes, drawn array). dr_db counts
that excess as range, so the dr_fast figure at ss_cold (25.6 dB) overstates the channel there; the item stands
in `signoff/pending` (extracted_gain). dr_db is noiseless, because devices are silent in transient, and the
noise estimate from .noise comes with the model. The model, the logic's testbench and reset test, and the flow
rows are not built yet.

An echo's chip edges can fall at any phase of the filter's chips, and the standard input's quarter-chip lead is
the most favourable one measured. With the edges at the start of the write or later, the fast range's lag error
is larger and misses the 3 % as well, and the peak reads above 16 a: at tt with no mismatch, 5.57 % and 1.024
of 16 a with the edges at the start of the write, and 8.89 % and 1.058 with them a quarter chip after it,
against 2.94 % and 0.971 with the standard input's lead (`signoff sim` of corr with `--at
advance=0.25,0,-0.25` on the files of commit aa4966a, extracted array).

The power rows count the sequencer through a stand-in on vddd (`benches/logic_load.sp`), because the
co-simulated sequencer draws no current. The testbench `logic_power` synthesises dowtap_seq onto the kit's
standard cells and simulates it on transistors at tt, with the wire capacitance of the kit's Liberty
wire-load model on every net and 25 fF on each output, beside the stand-in. Over one code period the
sequencer draws 0.170 mW at 160 MHz and 0.043 mW at 40 MHz, the stand-in 0.177 and 0.044 mW, and the row
logic_load holds the stand-in between 1 and 1.15 times the sequencer. Of the 1.490 mW in the fast range,
1.270 mW is drawn from vdda and 0.221 mW from vddd, 0.177 mW of it by the stand-in.

The power figures are for the standard input, whose mean photocurrent is 1.1 FS. Every held cell carries its
sample, mean included, to a summing node for sixteen chips, and the common-mode interface supplies that current
from vdda, so the supply current grows with the mean photocurrent. Ambient light that raises the mean to 1.5 FS
takes the fast range over 1.5 mW at tt: with the input at 1.0 FS dark and 2.0 FS lit, vdda draws 1108 uA and
the channel 1.551 mW (`signoff sim` of corr at tt in the fast range on a copy of the files of commit 6a1cc51
with those two levels, extracted array).

The array is drawn by `layout/dowtap_array.tcl` as one row of sixteen slices with the dump and a dummy at each
end, 1,226 um by 104 um (0.127 mm2, most of it the slices' channels and the dump's two 1 pF capacitors). The bus
and both summing nodes run the row's length between vssa shields, and each slice keeps its control nets apart
from its memory gate, cascode loop and q. It has no DRC error in the kit's KLayout deck and matches its
schematic in LVS. Its own hold testbench (the channel's hold testbench, with the other blocks as schematics)
reads 3.15 % of FS at tt and fs_cold, 5.17 % at ff_hot and 6.72 % at sf_hot on the extracted array, and refuses
the run at ss_cold, where a write reads 1.059 FS against 0.946 FS commanded (the same CI run, SIGNOFF OPEN).

![correlation at tt](doc/corr_tt.png)

The output of the first channel at tt in the fast range against the ideal correlation of the code, from the
schematic in the run at commit c4ca0bb (`measure/plot_corr.py` on that run's `chips.txt`). The shaded chips
fill the array; the peaks fall at chips 15, 31 and 47. `make demo` draws the same plot of the present channel.

![the drawn array](doc/array_layout.png)

![the left dummy and the first slices](doc/array_slices.png)

The drawn array and its first slices (`make plots`, from the layout built at commit 357ce2b).

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the Icarus
d_cosim shim, xschem, Magic, Icarus Verilog, Yosys with read_slang, Python 3 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off tool. `signoff run` prints a verdict on its last line, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make demo` | the correlation of the standard input at tt in the fast range, with a plot of the output against the ideal correlation in `build/demo/corr_tt.png` |
| `make test` | the unit tests of the measurement code, then `signoff run` on `signoff/dowtap.toml` and on `signoff/dowtap_array.toml` |
| `make sim BENCH=corr CORNER=tt` | one testbench at one corner, while designing |
| `make netlists` | the leaf cells' SPICE, written by xschem into `build/netlist` |
| `make layout` | the array drawn by Magic into `build/layout` (never committed) |
| `make extract` | the drawn array extracted by `signoff extract` into `build/extracted`, which the channel's testbenches simulate |
| `make logic` | the sequencer synthesised onto the kit's standard cells by Yosys, and its SPICE for the power testbench, in `build/logic` |
| `make plots` | the pictures of the drawn array in `doc/`, through KLayout's Python module (`PYTHON_EXE`) |
| `make review` | the design review's runs outside the sign-off: idle state, supply, output offset over mismatch, bright chip, logic load, input edge, flipped code, slow and 32-chip holds, power-up and skew |
| `make crossed` | each block's shortest testbench at the crossed corners, outside the sign-off |
| `make xtrtol` | the correlation at five corners with the truncation tolerance at 7 and at 20 |
| `make chgtol` | the correlation and hold at tt with ngspice's default charge tolerance |

## Blocks

Leaf cells are xschem schematics and the levels above them are SPICE. The ports follow the architecture,
with these additions and changes: each loop that closes inside a leaf runs through a pair of ports that the
level above joins, so a stability testbench can open it; the cell takes p and n for its bus switch; the
dump makes the cells' cascode bias from ibcas.

| block | ports | notes |
|---|---|---|
| dowtap_bias | vdda vssa rng vbp ibconv ibmid ibamp ibcmi ibcas vsum bra brb | bra, brb: the reference loop |
| dowtap_conv | vdda vssa iin iout ibconv ibmid rga rgb | rga, rgb: regulation loop |
| dowtap_cell | vdda vssa vddd vssd bus q wr p n clr vbp vbpc | diode write with a regulated memory cascode; the bus switch is closed while neither p, n nor clr is high |
| dowtap_steer | vddd vssa q sump sumn p n | two NMOS switches; vssa is their body |
| dowtap_dump | vdda vssa vddd vssd bus dump vbp ibcas | bus load during R, and the cascode bias line of the row on ibcas |
| dowtap_dummy | vdda vssa bus | end cell of the row, all devices off |
| dowtap_ota | vdda vssa inp inn outp outn vcm ibamp cmfo cmfi | cmfo, cmfi: common-mode loop |
| dowtap_cmi | vdda vssa sump sumn vsum ibcmi loopout loopin | loopout, loopin: its own loop |
| dowtap_rf | vdda vssa sum out rng | one side's Rf and Cf with the range switch |
| dowtap_array | vdda vssa vddd vssd bus sump sumn wr[0..15] p[0..15] n[0..15] dump clr vbp ibcas | drawn by layout/dowtap_array.tcl |
| dowtap_iv | vdda vssa sump sumn outp outn vsum rng ibamp ibcmi | |
| dowtap_core | vdda vssa vddd vssd iin outp outn rng wr[0..15] p[0..15] n[0..15] dump clr | |
| dowtap_seq | clk rst_n en rng_req wr[15:0] p[15:0] n[15:0] dump clr rng valid | |

The sequencer writes cell k from the rising clock edge that starts its chip (S) to the one two ticks later
(wr), keeps p[k] and n[k] low from S until half a clock after the write, and moves a steered cell from one
summing node to the other by turning the new line on at a rising edge and the old one off half a clock later.
S1 therefore opens half a clock before the cell leaves the bus, by construction. The clear holds for 1024
clocks (6.4 us at 160 MHz) after reset, while en is low and after every range change, and valid rises 16
chips after clr is released. After a clock stop longer than a cell can hold its sample, en or rst_n must be
pulsed.

Only the synchronisers of en and rng_req, the tick's low bit and two clock gates see every clock. Every line
changes at the rising or falling edge of tick 0 or tick 2, so the phase registers run on a gated clock that
passes those two ticks, with latches for the half-clock phases. Two banks, one for even and one for odd
chips, each hold the pointer of their chip's written cell, from which the cells' signs are decoded, and a
bank is loaded only while its lines are off. Each line is an OR of terms of which at most one input changes
at any edge. Synthesised with the 1024-clock clear, the sequencer has 33 flip-flops, 6 latches and 4 clock
gates among 322 kit cells (4,450 um2), against 143 flip-flops in its first form. It drives the same lines at
the same half clocks as that first form (`tests/test_sequencer.py`). The clear must last at least two clocks.

## Contents

| folder | contents |
|---|---|
| `xschem/` | leaf cells: dowtap_bias, dowtap_conv, dowtap_cell, dowtap_steer, dowtap_dump, dowtap_dummy, dowtap_ota, dowtap_cmi, dowtap_rf |
| `spice/` | levels above the leaves: dowtap_array, dowtap_iv, dowtap_core |
| `layout/` | the Magic Tcl script that draws dowtap_array |
| `rtl/` | dowtap_seq, the pointer, code rotation, clear and range logic, its clock gate and latch, and the Yosys script that maps it onto the kit's cells |
| `benches/` | ngspice testbenches, the sequencer's d_cosim wrapper, the review testbenches and the crossed corners |
| `measure/` | post-processing of the testbenches, with its tests in `tests/` |
| `tests/` | unit tests of the measurement code and the netlist writer, the sequencer against its first form in Icarus (`tests/logic/`), a kept ngspice output (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations of the channel and of the drawn array, the locked limits and the pending list |
| `doc/` | design review table, design notes, CI time |
