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

The figures below come from the schematic with estimated wire loads. Corners are closed in the next stage and
the drawn array after it; every row not met yet is listed in `signoff/pending` with its figure. The ripple
figure comes from a `signoff sim` run of the final ripple testbench at tt.

| row | limit | tt fast | tt slow | status |
|---|---|---|---|---|
| function_typ, corr.psr_db | at least 10 dB | 11.65 dB | | met |
| function, corr.psr_db | at least 10 dB at every corner | 11.65 dB | | pending: -5.6 dB at sf_hot |
| dr_fast, corr.dr_db | at least 21 dB | 23.92 dB | | pending: -43 dB at sf_hot |
| dr_slow, corr.dr_db | at least 21 dB | | 23.73 dB | met at every corner (23.6 to 23.7 dB) |
| lag_error, corr.lag_err_pct | at most 3 % over 8 seeds | 1.87 % (seed 1: 2.63 %) | 3.98 % | pending |
| held_error, hold.err_pct | at most 3 % of FS | 4.75 % | | pending |
| power_fast, power_slow, corr.power_mw | at most 1.5 and 0.5 mW | 1.16 mW | 0.354 mW | met (averaged from the first write in that run) |
| pm_amp, stab.pm_amp_deg | at least 55 deg | 72.8 deg | 70.3 deg | pending: 32.3 deg at ss_cold |
| pm_amp_cm, stab.pm_amp_cm_deg | at least 55 deg | 70.3 deg | 71.7 deg | pending: 39.7 deg at ss_cold |
| pm_loops, stab.pm_loops_deg | at least 45 deg | 38.5 deg | 31.4 deg | pending: conveyor loop |
| startup, start.ready_us | at most 5 us | 0.61 us (1 us ramp) | | pending: the 100 us ramp stops early |
| ripple, ripple.disturb_db | at most -40 dB | -47.4 dB | | pending: no peak to refer to at sf_hot |
| dr_60M (stretch), corr.dr_db | at least 21 dB | 23.16 dB | | printed |

The correlation and hold figures come from `make test` on a clean clone at commit c4ca0bb, which was stopped
after its correlation and hold runs; the stability and start-up figures come from `signoff sim` runs of the
same testbenches at every corner; the 60 Mchip/s figure is from an earlier run with the first-cut cells. The
model, logic and flow rows are not built yet. A whole sign-off had not been completed when this table was
written, so `spec/table.md` of a CI run will replace it.

![correlation at tt](doc/corr_tt.png)

The output of the channel at tt in the fast range against the ideal correlation of the code, from the
schematic in the run at commit c4ca0bb (`measure/plot_corr.py` on that run's `chips.txt`). The shaded chips
fill the array; the peaks fall at chips 15, 31 and 47.

## Using it

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the Icarus
d_cosim shim, xschem, Magic, Icarus Verilog, Python 3 with the packages in `requirements.txt`, and `signoff`, the
project's sign-off tool. `signoff run` prints a verdict on its last line, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list.

| command | what it does |
|---|---|
| `make demo` | the correlation of the standard input at tt in the fast range, with a plot of the output against the ideal correlation in `build/demo/corr_tt.png` |
| `make test` | the unit tests of the measurement code, then `signoff run` on `signoff/dowtap.toml` and on `signoff/dowtap_array.toml` |
| `make sim BENCH=corr CORNER=tt` | one testbench at one corner, while designing |
| `make netlists` | the leaf cells' SPICE, written by xschem into `build/netlist` |
| `make layout` | the array drawn by Magic into `build/layout` (never committed) |
| `make review` | the review's operating-point, supply and skew runs at the corners, outside the sign-off |
| `make crossed` | each block's shortest testbench at the crossed corners, outside the sign-off |
| `make xtrtol` | the correlation at five corners with the truncation tolerance at 7 and at 20 |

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

## Contents

| folder | contents |
|---|---|
| `xschem/` | leaf cells: dowtap_bias, dowtap_conv, dowtap_cell, dowtap_steer, dowtap_dump, dowtap_dummy, dowtap_ota, dowtap_cmi, dowtap_rf |
| `spice/` | levels above the leaves: dowtap_array, dowtap_iv, dowtap_core |
| `layout/` | the Magic Tcl script that draws dowtap_array |
| `rtl/` | dowtap_seq, the pointer, code rotation, clear and range logic |
| `benches/` | ngspice testbenches, the sequencer's d_cosim wrapper, the review testbenches and the crossed corners |
| `measure/` | post-processing of the testbenches, with its tests in `tests/` |
| `tests/` | unit tests of the measurement code, a kept ngspice output (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations of the channel and of the drawn array, the locked limits and the pending list |
| `doc/` | design review table, design notes, CI time |
