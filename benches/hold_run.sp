* the whole channel with control lines from the testbench's stimulus, the port probes and the hold's samples

.include spice/dowtap_array.sp
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param slow=0
.param tc={(1+3*slow)*25n}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param ripple=0 ripple_start=0
.param tstop={hold_chips*tc}
.csparam tc={tc}
.csparam fs={fs}
.csparam tstop={tstop}
.csparam tstep={tc/50}
.csparam passes={hold_passes}
.csparam hold_length={hold_length}

vclk clk_src 0 pulse(0 {vddd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50

.param supply_start=1 supply_ramp=1p
.include benches/channel_body.sp

.probe i(xarray:5) i(xarray:6) i(xarray:7) i(xconv:6)
.save xarray:bus#branch xarray:sump#branch xarray:sumn#branch xconv:ibmid#branch

* KLU for the large matrix
.option klu

.control
tran $&tstep $&tstop
echo "tc = $&tc" > timing.txt
echo "fs = $&fs" >> timing.txt
echo "passes = $&passes" >> timing.txt
echo "hold = $&hold_length" >> timing.txt
rusage
wrdata samples.txt xarray:bus#branch xarray:sump#branch xarray:sumn#branch xconv:ibmid#branch
.endc
