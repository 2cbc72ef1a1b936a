correlation after power-up: supply ramp, memory gates started at gate_start times vdda, the sequencer's clear

.include benches/review/reset_sequencer.sp
.include benches/correlation_run.sp
.include benches/standard_input.sp

* a clear of 1.6 us in either range, after a 1 us supply ramp
.param clear_ticks={256/(1+3*slow)}
.param supply_start=0 supply_ramp=1u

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
.end
