* clock, reset and range request, the bridges and the co-simulated sequencer; the including deck defines
* the model sequencer

vclk clk_src 0 pulse(0 {vddd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {3.5*tclk} 0 {3.5*tclk+0.2n} {vddd})
rrst rst_src rst_n 50
ven en 0 {vddd}
vrng rng_req 0 {slow*vddd}

.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
ain [clk rst_n en rng_req] [dclk drst den drngreq] to_logic
aseq [dclk drst den drngreq]
+ [dwr15 dwr14 dwr13 dwr12 dwr11 dwr10 dwr9 dwr8 dwr7 dwr6 dwr5 dwr4 dwr3 dwr2 dwr1 dwr0
+ dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ddump dclr drng dvalid] sequencer
aout [dwr0 dwr1 dwr2 dwr3 dwr4 dwr5 dwr6 dwr7 dwr8 dwr9 dwr10 dwr11 dwr12 dwr13 dwr14 dwr15
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14 dp15
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 ddump dclr drng dvalid]
+ [lwr0 lwr1 lwr2 lwr3 lwr4 lwr5 lwr6 lwr7 lwr8 lwr9 lwr10 lwr11 lwr12 lwr13 lwr14 lwr15
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 ln15 ldump lclr lrng_logic lvalid] from_logic
clogic_valid lvalid 0 5f

* the range line from the logic, or held in the run's range from the operating point on, because the logic's
* outputs are low at the operating point and the analog blocks would start in the fast range
.if (range_from_logic > 0.5)
vrng_logic lrng_logic lrng 0
.else
vctl_rng lrng 0 {slow*vddd}
clogic_rng lrng_logic 0 5f
.endif
