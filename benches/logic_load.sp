* stand-in for the sequencer's switching load on vddd: four kit buffers, clocked as the clock tree is, into
* MIM capacitors sized so that it draws a little more than the synthesised sequencer on transistors
* (logic_power testbench, 0.94 mW at 160 MHz)
* logic sets the copies of the load for the coupling review: 0 is off, 4 is four times on
.param logic=1

.subckt logic_load clk vddd vssd copies=1
xdrive1 clk1 clk vddd vssd sg13g2_buf_4 m={copies}
xload1 clk1 vssd cap_cmim w=27u l=27u m={copies}
xdrive2 clk2 clk vddd vssd sg13g2_buf_4 m={copies}
xload2 clk2 vssd cap_cmim w=27u l=27u m={copies}
xdrive3 clk3 clk vddd vssd sg13g2_buf_4 m={copies}
xload3 clk3 vssd cap_cmim w=27u l=27u m={copies}
xdrive4 clk4 clk vddd vssd sg13g2_buf_4 m={copies}
xload4 clk4 vssd cap_cmim w=27u l=27u m={copies}
.ends
