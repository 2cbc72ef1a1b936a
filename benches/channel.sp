* the channel as it sits on the sensor chip: supplies, photodiode, control lines, sampling load

.subckt channel clk outp outn
+ lwr0 lwr1 lwr2 lwr3 lwr4 lwr5 lwr6 lwr7 lwr8 lwr9 lwr10 lwr11 lwr12 lwr13 lwr14 lwr15
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 ln15
+ ldump lclr lrng params: ripple=0

.include channel_body.sp
.include standard_input.sp
.ends
