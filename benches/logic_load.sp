* stand-in for the sequencer's switching load on vddd: four kit buffers, clocked as the clock tree is, into
* MIM capacitors; the logic_power testbench holds it to at least the synthesised sequencer's power
* logic sets the copies of the load for the coupling review: 0 is off, 4 is four times on
.param logic=1

.subckt logic_load clk vddd vssd copies=1
* buf_1 into 0.19 pF each: the slow edges of a clock tree, and a little more than the sequencer's power
xdrive1 clk1 clk vddd vssd sg13g2_buf_1 m={copies}
xload1 clk1 vssd cap_cmim w=11.2u l=11.2u m={copies}
xdrive2 clk2 clk vddd vssd sg13g2_buf_1 m={copies}
xload2 clk2 vssd cap_cmim w=11.2u l=11.2u m={copies}
xdrive3 clk3 clk vddd vssd sg13g2_buf_1 m={copies}
xload3 clk3 vssd cap_cmim w=11.2u l=11.2u m={copies}
xdrive4 clk4 clk vddd vssd sg13g2_buf_1 m={copies}
xload4 clk4 vssd cap_cmim w=11.2u l=11.2u m={copies}
.ends
