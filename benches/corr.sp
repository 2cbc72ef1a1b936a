correlation of the standard input, whole channel with its sequencer

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param fchip=40e6
.param tc={(1+3*slow)/fchip}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param nclear={8+56*slow}
.param t0={(6+nclear+slow)*tclk}
.param tstop={t0+48*tc}
.csparam tc={tc}
.csparam t0={t0}
.csparam fs={fs}
.csparam tstop={tstop}
.csparam tstep={tc/50}
.csparam tmeasure={t0+16*tc}
.csparam vdda_set={vdd}
.csparam vddd_set={vddd}

.include benches/sequencer.sp

.param ripple=0 ripple_start=0
.param supply_start=1 supply_ramp=1p
.include benches/channel_body.sp
.include benches/standard_input.sp

* lone feedback network at the same corner and range, for the transresistance
vrt_a rt_vdda 0 {vdd}
vrt_sum rt_sum 0 0.35
vrt_out rt_out 0 0.5
vrt_rng rt_rng 0 {slow*vddd}
xrt rt_vdda 0 rt_sum rt_out rt_rng dowtap_rf

.probe i(xarray:6) i(xarray:7)
.save v(outp) v(outn) v(wr0) i(vsup_a) i(vsup_d) i(vrt_out) xarray:sump#branch xarray:sumn#branch

* KLU for the large matrix
.option klu

.control
* keep the analog truncation tolerance that the event-driven sequencer would otherwise cut to 1
set xtrtol=7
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
echo "rt = $&rt" >> timing.txt
wrdata samples.txt v(outp) v(outn) xarray:sump#branch xarray:sumn#branch
.endc
.end
