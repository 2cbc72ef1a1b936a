switching power of the sequencer on the kit's cells, with the stand-in of its load beside it

* the sequencer synthesised with its clear after reset cut to 2 clocks and left in reset in the run's range;
* its inputs and clock through 50 Ohm, its outputs into the wire to the core's drivers; power is taken over
* one code period, chips 1 to 16, so that every pointer and sign is counted once

.param fchip=40e6
.param tc={(1+3*slow)/fchip}
.param tclk={tc/4}
.param clear_ticks=2
.param t0={(6+clear_ticks)*tclk}
.param tstop={t0+17*tc+tclk}
.csparam tc={tc}
.csparam t0={t0}
.csparam tstop={tstop}
.csparam tstep={tclk/10}
.csparam tmeasure={t0+tc}
.csparam tmeasure_end={t0+17*tc}
.csparam vddd_set={vddd}

.include build/logic/dowtap_seq_fast.sp
.include build/logic/dowtap_seq_slow.sp
.include benches/logic_load.sp

vsup_seq vddd_seq 0 {vddd}
vsup_standin vddd_standin 0 {vddd}

vclk clk_src 0 pulse(0 {vddd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk_seq clk_src clk_in 50
rclk_standin clk_src clk_standin 50
vrst rst_src 0 pwl(0 0 {3.5*tclk} 0 {3.5*tclk+0.2n} {vddd})
rrst rst_src rst_in 50
ven en 0 {vddd}
vrng rng_req 0 {slow*vddd}

* clock and reset roots at the end of a route from the block's pins
xw_clk_in clk_in 0 cparasitic c=20f
xw_rst_in rst_in 0 cparasitic c=20f
* buf_2: seven clock pins and 16 fF of clock wire, the rest of the registers behind clock gates
xclk_root clk clk_in vddd_seq 0 sg13g2_buf_2
* buf_4: reset is slow and rare, so its edges may be too
xrst_root rst_n rst_in vddd_seq 0 sg13g2_buf_4

.if (slow > 0.5)
xseq clk rst_n en rng_req
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ dump clr rng valid vddd_seq 0 dowtap_seq_slow
.else
xseq clk rst_n en rng_req
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ dump clr rng valid vddd_seq 0 dowtap_seq_fast
.endif

* each output drives about 100 um of wire and one kit buffer of the core
.subckt output_load line
xwire line 0 cparasitic c=25f
.ends
xl_wr0 wr0 output_load
xl_wr1 wr1 output_load
xl_wr2 wr2 output_load
xl_wr3 wr3 output_load
xl_wr4 wr4 output_load
xl_wr5 wr5 output_load
xl_wr6 wr6 output_load
xl_wr7 wr7 output_load
xl_wr8 wr8 output_load
xl_wr9 wr9 output_load
xl_wr10 wr10 output_load
xl_wr11 wr11 output_load
xl_wr12 wr12 output_load
xl_wr13 wr13 output_load
xl_wr14 wr14 output_load
xl_wr15 wr15 output_load
xl_p0 p0 output_load
xl_p1 p1 output_load
xl_p2 p2 output_load
xl_p3 p3 output_load
xl_p4 p4 output_load
xl_p5 p5 output_load
xl_p6 p6 output_load
xl_p7 p7 output_load
xl_p8 p8 output_load
xl_p9 p9 output_load
xl_p10 p10 output_load
xl_p11 p11 output_load
xl_p12 p12 output_load
xl_p13 p13 output_load
xl_p14 p14 output_load
xl_p15 p15 output_load
xl_n0 n0 output_load
xl_n1 n1 output_load
xl_n2 n2 output_load
xl_n3 n3 output_load
xl_n4 n4 output_load
xl_n5 n5 output_load
xl_n6 n6 output_load
xl_n7 n7 output_load
xl_n8 n8 output_load
xl_n9 n9 output_load
xl_n10 n10 output_load
xl_n11 n11 output_load
xl_n12 n12 output_load
xl_n13 n13 output_load
xl_n14 n14 output_load
xl_n15 n15 output_load
xl_dump dump output_load
xl_clr clr output_load
xl_rng rng output_load
xl_valid valid output_load

xstandin clk_standin vddd_standin 0 logic_load copies={logic}

.save i(vsup_seq) i(vsup_standin) v(wr0) v(p0) v(n0)

* the channel's charge tolerance of 1e-13 stops this run with a time step too small at a clock edge
.option klu chgtol=1e-14

.control
tran $&tstep $&tstop
let half = 0.5*vddd_set
meas tran i_seq avg i(vsup_seq) from=$&tmeasure to=$&tmeasure_end
meas tran i_standin avg i(vsup_standin) from=$&tmeasure to=$&tmeasure_end
meas tran write_1 when v(wr0)=$&half rise=1
let seq_mw = -i_seq*vddd_set*1e3
let standin_mw = -i_standin*vddd_set*1e3
echo "t0 = $&t0" > timing.txt
echo "tc = $&tc" >> timing.txt
echo "vddd = $&vddd_set" >> timing.txt
echo "write_1 = $&write_1" >> timing.txt
echo "seq_mw = $&seq_mw" >> timing.txt
echo "standin_mw = $&standin_mw" >> timing.txt
wrdata lines.txt v(wr0) v(p0) v(n0)
rusage
.endc
.end
