held current of every cell of the drawn array, written by the conveyor and read through the steering, control lines from
* the testbench, with the staircase and one pass of full-scale steps

.include spice/dowtap_array.sp
.include build/netlist/dowtap_bias.spice
.include build/netlist/dowtap_conv.spice
.include build/netlist/dowtap_ota.spice
.include build/netlist/dowtap_cmi.spice
.include build/netlist/dowtap_rf.spice
.include spice/dowtap_iv.sp
.include benches/logic_load.sp

.param tc={25n*(1+3*slow)}
.param tclk={tc/4}
.param fs={10u/(1+3*slow)}
.param ripple=0 ripple_start=0
.include benches/hold_stimulus.sp
.param tstop={hold_chips*tc}
.csparam tc={tc}
.csparam fs={fs}
.csparam tstop={tstop}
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
tran 0.5n $&tstop
echo "tc = $&tc" > timing.txt
echo "fs = $&fs" >> timing.txt
echo "passes = $&passes" >> timing.txt
echo "hold = $&hold_length" >> timing.txt
rusage
wrdata samples.txt xarray:bus#branch xarray:sump#branch xarray:sumn#branch xconv:ibmid#branch
.endc
.end
