correlation after power-up: supply ramp, memory gates started at gate_start times vdda, the sequencer's clear

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param fchip=40e6
.param tc={(1+3*slow)/fchip}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param clear_ticks={256/(1+3*slow)}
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

.include benches/review/reset_sequencer.sp

.param ripple=0 ripple_start=0
.param supply_start=0 supply_ramp=1u
.include benches/channel_body.sp
.include benches/standard_input.sp

* memory gates at power-up
.param gate_start=1
.ic v(xarray.xcell0.g)={gate_start*vdd}
.ic v(xarray.xcell1.g)={gate_start*vdd}
.ic v(xarray.xcell2.g)={gate_start*vdd}
.ic v(xarray.xcell3.g)={gate_start*vdd}
.ic v(xarray.xcell4.g)={gate_start*vdd}
.ic v(xarray.xcell5.g)={gate_start*vdd}
.ic v(xarray.xcell6.g)={gate_start*vdd}
.ic v(xarray.xcell7.g)={gate_start*vdd}
.ic v(xarray.xcell8.g)={gate_start*vdd}
.ic v(xarray.xcell9.g)={gate_start*vdd}
.ic v(xarray.xcell10.g)={gate_start*vdd}
.ic v(xarray.xcell11.g)={gate_start*vdd}
.ic v(xarray.xcell12.g)={gate_start*vdd}
.ic v(xarray.xcell13.g)={gate_start*vdd}
.ic v(xarray.xcell14.g)={gate_start*vdd}
.ic v(xarray.xcell15.g)={gate_start*vdd}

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
.end
