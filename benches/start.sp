bias start-up from a supply ramp, then a range change each way with the logic holding clear

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param tramp=1u
* light at the slow range's full scale, a quarter of it in the fast range, so the conveyor stays within its
* sinks through both range changes
.param light=2.5u
.param supply_start=0 supply_ramp={tramp}
.param ripple=0 ripple_start=0
.param t_slow={tramp+10u}
.param t_fast={tramp+20u}
.param tstop={tramp+30u}
.csparam tramp={tramp}
.csparam t_slow={t_slow}
.csparam t_fast={t_fast}
.csparam tstop={tstop}
.csparam tstep={min(tramp/100,100n)}

* the logic sits in reset with its outputs following vddd, and its clock is still
vclk clk 0 0
vctl_clr lclr 0 pwl(0 0 {tramp} {vddd})
vctl_dump ldump 0 pwl(0 0 {tramp} {vddd})
vctl_rng lrng 0 pwl(0 0 {t_slow} 0 {t_slow+0.2n} {vddd} {t_fast} {vddd} {t_fast+0.2n} 0)
vctl_wr0 lwr0 0 0
vctl_wr1 lwr1 0 0
vctl_wr2 lwr2 0 0
vctl_wr3 lwr3 0 0
vctl_wr4 lwr4 0 0
vctl_wr5 lwr5 0 0
vctl_wr6 lwr6 0 0
vctl_wr7 lwr7 0 0
vctl_wr8 lwr8 0 0
vctl_wr9 lwr9 0 0
vctl_wr10 lwr10 0 0
vctl_wr11 lwr11 0 0
vctl_wr12 lwr12 0 0
vctl_wr13 lwr13 0 0
vctl_wr14 lwr14 0 0
vctl_wr15 lwr15 0 0
vctl_p0 lp0 0 0
vctl_p1 lp1 0 0
vctl_p2 lp2 0 0
vctl_p3 lp3 0 0
vctl_p4 lp4 0 0
vctl_p5 lp5 0 0
vctl_p6 lp6 0 0
vctl_p7 lp7 0 0
vctl_p8 lp8 0 0
vctl_p9 lp9 0 0
vctl_p10 lp10 0 0
vctl_p11 lp11 0 0
vctl_p12 lp12 0 0
vctl_p13 lp13 0 0
vctl_p14 lp14 0 0
vctl_p15 lp15 0 0
vctl_n0 ln0 0 0
vctl_n1 ln1 0 0
vctl_n2 ln2 0 0
vctl_n3 ln3 0 0
vctl_n4 ln4 0 0
vctl_n5 ln5 0 0
vctl_n6 ln6 0 0
vctl_n7 ln7 0 0
vctl_n8 ln8 0 0
vctl_n9 ln9 0 0
vctl_n10 ln10 0 0
vctl_n11 ln11 0 0
vctl_n12 ln12 0 0
vctl_n13 ln13 0 0
vctl_n14 ln14 0 0
vctl_n15 ln15 0 0
* the light comes on once the supplies are up, as the emitter is held off until then
ipd kpd iin pwl(0 0 {tramp} 0 {tramp+100n} {light})

.include benches/channel_body.sp

.probe i(xbias:5) i(xbias:6) i(xbias:7) i(xbias:8) i(xbias:9) i(xarray:1)
.save xbias:ibconv#branch xbias:ibmid#branch xbias:ibamp#branch xbias:ibcmi#branch xbias:ibcas#branch xarray:vdda#branch v(vsum)

* KLU for the large matrix
.option klu

.control
tran $&tstep $&tstop
echo "tramp = $&tramp" > timing.txt
echo "t_slow = $&t_slow" >> timing.txt
echo "t_fast = $&t_fast" >> timing.txt
rusage
wrdata samples.txt xbias:ibconv#branch xbias:ibmid#branch xbias:ibamp#branch xbias:ibcmi#branch xbias:ibcas#branch xarray:vdda#branch v(vsum)
.endc
.end
