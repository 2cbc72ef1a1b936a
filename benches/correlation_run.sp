* the whole channel with its sequencer's outputs, the lone Rf, the probes and the correlation's measures

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param fchip=40e6
.param tc={(1+3*slow)/fchip}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param clear_ticks=8
.param t0={(6+clear_ticks)*tclk}
.param tstop={t0+48*tc}
.csparam tc={tc}
.csparam t0={t0}
.csparam fs={fs}
.csparam tstop={tstop}
.param xtrtol=20
.csparam xtrtol_set={xtrtol}
.csparam tstep={tc/50}
.csparam tmeasure={t0+16*tc}
.csparam write_delay=0
.csparam vdda_set={vdd}
.csparam vddd_set={vddd}

.param ripple=0 ripple_start=0
.param supply_start=1 supply_ramp=1p
.include benches/channel_body.sp

* lone feedback network at the same corner and range, for the transresistance
vrt_a rt_vdda 0 {vdd}
vrt_sum rt_sum 0 0.45
vrt_out rt_out 0 0.6
vrt_rng rt_rng 0 {slow*vddd}
xrt rt_vdda 0 rt_sum rt_out rt_rng dowtap_rf

.probe i(xarray:6) i(xarray:7)
.save v(outp) v(outn) v(wr0) i(vsup_a) i(vsup_d) i(vrt_out) xarray:sump#branch xarray:sumn#branch

* KLU for the large matrix
.option klu

.control
* the event-driven sequencer would cut the truncation tolerance to 1; 20 keeps the chip-end outputs
* within 0.1% of the peak of a run at 7 (make xtrtol)
set xtrtol=$&xtrtol_set
tran $&tstep $&tstop
meas tran t_first_write when v(wr0)=0.6 rise=1
meas tran i_vdda avg i(vsup_a) from=$&tmeasure to=$&tstop
meas tran i_vddd avg i(vsup_d) from=$&tmeasure to=$&tstop
meas tran i_rt avg i(vrt_out) from=$&t0 to=$&tstop
let power = -(i_vdda*vdda_set + i_vddd*vddd_set)*1e3
let rt = -0.15/i_rt
echo "power_mw = $&power"
echo "rt_ohm = $&rt"
echo "t0 = $&t0" > timing.txt
echo "tc = $&tc" >> timing.txt
echo "fs = $&fs" >> timing.txt
echo "first_write = $&t_first_write" >> timing.txt
echo "write_delay = $&write_delay" >> timing.txt
echo "rt = $&rt" >> timing.txt
rusage
wrdata samples.txt v(outp) v(outn) xarray:sump#branch xarray:sumn#branch
.endc
