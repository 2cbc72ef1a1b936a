output disturbance from a 30 mV, 1 MHz ripple on vdda, against the same channel's clean code period

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param tc={(1+3*slow)/40e6}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param t0={14*tclk}
.param ripple_chips={ceil(1u/tc)}
.param tripple={t0+32*tc}
.param tstop={tripple+(16+ripple_chips)*tc}
.csparam tc={tc}
.csparam t0={t0}
.csparam fs={fs}
.csparam tstop={tstop}
.param xtrtol=20
.csparam xtrtol_set={xtrtol}
.csparam tstep={tc/50}
.csparam ripple_chips={ripple_chips}

.include benches/sequencer.sp

* the ripple starts after one clean code period, which stands for the run without it: the clean
* response repeats every 16 chips, so chip n is compared with chip 16 + n mod 16; the window is one
* ripple period from the chip by which every cell has been written under ripple
.param ripple=30m
.param ripple_start={tripple}
.param supply_start=1 supply_ramp=1p
.include benches/channel_body.sp
.include benches/standard_input.sp

* lone feedback network at the same corner and range, for the transresistance
vrt_a rt_vdda 0 {vdd}
vrt_sum rt_sum 0 0.45
vrt_out rt_out 0 0.6
vrt_rng rt_rng 0 {slow*vddd}
xrt rt_vdda 0 rt_sum rt_out rt_rng dowtap_rf

.save v(outp) v(outn) v(wr0) i(vrt_out)

* KLU for the large matrix
.option klu

.control
* the event-driven sequencer would cut the truncation tolerance to 1; 20 keeps the chip-end outputs
* within 0.1% of the peak of a run at 7 (make xtrtol)
set xtrtol=$&xtrtol_set
tran $&tstep $&tstop
meas tran t_first_write when v(wr0)=0.6 rise=1
meas tran i_rt avg i(vrt_out) from=$&t0 to=$&tstop
let rt = -0.15/i_rt
echo "t0 = $&t0" > timing.txt
echo "tc = $&tc" >> timing.txt
echo "fs = $&fs" >> timing.txt
echo "first_write = $&t_first_write" >> timing.txt
echo "rt = $&rt" >> timing.txt
echo "ripple_chips = $&ripple_chips" >> timing.txt
rusage
wrdata samples.txt v(outp) v(outn)
.endc
.end
