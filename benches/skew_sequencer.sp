* the sequencer of the correlation testbench with its write lines (wr, dump) and its steer lines (p, n)
* delayed apart by skew_write and skew_steer, each at least 10 ps

vclk clk_src 0 pulse(0 {vddd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {3.5*tclk} 0 {3.5*tclk+0.2n} {vddd})
rrst rst_src rst_n 50
ven en 0 {vddd}
vrng rng_req 0 {slow*vddd}

.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
.model write_delay d_buffer(rise_delay={10p+skew_write} fall_delay={10p+skew_write})
.model steer_delay d_buffer(rise_delay={10p+skew_steer} fall_delay={10p+skew_steer})
.if (slow > 0.5)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dowtap_seq_slow.vvp"] delay=150p
.else
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dowtap_seq_fast.vvp"] delay=150p
.endif
ain [clk rst_n en rng_req] [dclk drst den drngreq] to_logic
aseq [dclk drst den drngreq]
+ [ewr15 ewr14 ewr13 ewr12 ewr11 ewr10 ewr9 ewr8 ewr7 ewr6 ewr5 ewr4 ewr3 ewr2 ewr1 ewr0
+ ep15 ep14 ep13 ep12 ep11 ep10 ep9 ep8 ep7 ep6 ep5 ep4 ep3 ep2 ep1 ep0
+ en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ edump dclr drng dvalid] sequencer

* skew
adwr0 ewr0 dwr0 write_delay
adwr1 ewr1 dwr1 write_delay
adwr2 ewr2 dwr2 write_delay
adwr3 ewr3 dwr3 write_delay
adwr4 ewr4 dwr4 write_delay
adwr5 ewr5 dwr5 write_delay
adwr6 ewr6 dwr6 write_delay
adwr7 ewr7 dwr7 write_delay
adwr8 ewr8 dwr8 write_delay
adwr9 ewr9 dwr9 write_delay
adwr10 ewr10 dwr10 write_delay
adwr11 ewr11 dwr11 write_delay
adwr12 ewr12 dwr12 write_delay
adwr13 ewr13 dwr13 write_delay
adwr14 ewr14 dwr14 write_delay
adwr15 ewr15 dwr15 write_delay
addump edump ddump write_delay
adp0 ep0 dp0 steer_delay
adp1 ep1 dp1 steer_delay
adp2 ep2 dp2 steer_delay
adp3 ep3 dp3 steer_delay
adp4 ep4 dp4 steer_delay
adp5 ep5 dp5 steer_delay
adp6 ep6 dp6 steer_delay
adp7 ep7 dp7 steer_delay
adp8 ep8 dp8 steer_delay
adp9 ep9 dp9 steer_delay
adp10 ep10 dp10 steer_delay
adp11 ep11 dp11 steer_delay
adp12 ep12 dp12 steer_delay
adp13 ep13 dp13 steer_delay
adp14 ep14 dp14 steer_delay
adp15 ep15 dp15 steer_delay
adn0 en0 dn0 steer_delay
adn1 en1 dn1 steer_delay
adn2 en2 dn2 steer_delay
adn3 en3 dn3 steer_delay
adn4 en4 dn4 steer_delay
adn5 en5 dn5 steer_delay
adn6 en6 dn6 steer_delay
adn7 en7 dn7 steer_delay
adn8 en8 dn8 steer_delay
adn9 en9 dn9 steer_delay
adn10 en10 dn10 steer_delay
adn11 en11 dn11 steer_delay
adn12 en12 dn12 steer_delay
adn13 en13 dn13 steer_delay
adn14 en14 dn14 steer_delay
adn15 en15 dn15 steer_delay

aout [dwr0 dwr1 dwr2 dwr3 dwr4 dwr5 dwr6 dwr7 dwr8 dwr9 dwr10 dwr11 dwr12 dwr13 dwr14 dwr15
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 ddump dclr drng dvalid]
+ [lwr0 lwr1 lwr2 lwr3 lwr4 lwr5 lwr6 lwr7 lwr8 lwr9 lwr10 lwr11 lwr12 lwr13 lwr14 lwr15
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 ln15 ldump lclr lrng_logic lvalid] from_logic

* the range line held in the run's range from the operating point on, as in the correlation testbench
vctl_rng lrng 0 {slow*vddd}
clogic_rng lrng_logic 0 5f
clogic_valid lvalid 0 5f
