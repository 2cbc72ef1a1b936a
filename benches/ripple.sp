output disturbance from a 30 mV, 1 MHz ripple on vdda, against the same channel without it

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include spice/dowtap_core.sp
.include benches/logic_load.sp
.include benches/channel.sp

.param tc={(1+3*slow)/40e6}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param nclear={8+56*slow}
.param t0={(6+nclear+slow)*tclk}
.param ripple_chips={ceil(1u/tc)}
.param measured_chips={max(ripple_chips,16)}
.param tstop={t0+(16+measured_chips)*tc}
.csparam tc={tc}
.csparam t0={t0}
.csparam fs={fs}
.csparam tstop={tstop}
.csparam tstep={tc/50}
.csparam ripple_chips={ripple_chips}
.csparam measured_chips={measured_chips}

.param supply_start=1 supply_ramp=1p
.include benches/sequencer.sp

* one channel with the ripple and one without, both driven by the same sequencer
xripple clk outp_r outn_r
+ lwr0 lwr1 lwr2 lwr3 lwr4 lwr5 lwr6 lwr7 lwr8 lwr9 lwr10 lwr11 lwr12 lwr13 lwr14 lwr15
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 ln15
+ ldump lclr lrng channel ripple=30m
xclean clk outp_c outn_c
+ lwr0 lwr1 lwr2 lwr3 lwr4 lwr5 lwr6 lwr7 lwr8 lwr9 lwr10 lwr11 lwr12 lwr13 lwr14 lwr15
+ lp0 lp1 lp2 lp3 lp4 lp5 lp6 lp7 lp8 lp9 lp10 lp11 lp12 lp13 lp14 lp15
+ ln0 ln1 ln2 ln3 ln4 ln5 ln6 ln7 ln8 ln9 ln10 ln11 ln12 ln13 ln14 ln15
+ ldump lclr lrng channel ripple=0

* lone feedback network at the same corner and range, for the transresistance
vrt_a rt_vdda 0 {vdd}
vrt_sum rt_sum 0 0.35
vrt_out rt_out 0 0.5
vrt_rng rt_rng 0 {slow*vddd}
xrt rt_vdda 0 rt_sum rt_out rt_rng dowtap_rf

.save v(outp_r) v(outn_r) v(outp_c) v(outn_c) v(xclean.wr0) i(vrt_out)

* KLU solves this size of circuit about twice as fast as the default solver
.option klu

.control
* keep the analog truncation tolerance that the event-driven sequencer would otherwise cut to 1
set xtrtol=7
tran $&tstep $&tstop
meas tran t_first_write when v(xclean.wr0)=0.6 rise=1
meas tran i_rt avg i(vrt_out) from=$&t0 to=$&tstop
let rt = -0.15/i_rt
echo "t0 = $&t0" > timing.txt
echo "tc = $&tc" >> timing.txt
echo "fs = $&fs" >> timing.txt
echo "first_write = $&t_first_write" >> timing.txt
echo "rt = $&rt" >> timing.txt
echo "ripple_chips = $&ripple_chips" >> timing.txt
echo "measured_chips = $&measured_chips" >> timing.txt
wrdata samples.txt v(outp_r) v(outn_r) v(outp_c) v(outn_c)
.endc
.end
