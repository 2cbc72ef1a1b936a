* stand-in for the sequencer's clock load on vddd: its flip-flops and clock tree draw about
* 55 x 11 fJ a clock edge, spread over four kit clock buffers as a tree spreads it
* logic sets the copies of the load for the coupling review: 0 is off, 4 is four times on
.param logic=1

.subckt logic_load clk vddd vssd copies=1
xdrive1 clk1 clk vddd vssd sg13g2_buf_1 m={copies}
xload1 clk1 vssd cap_cmim w=11u l=11u m={copies}
xdrive2 clk2 clk vddd vssd sg13g2_buf_1 m={copies}
xload2 clk2 vssd cap_cmim w=11u l=11u m={copies}
xdrive3 clk3 clk vddd vssd sg13g2_buf_1 m={copies}
xload3 clk3 vssd cap_cmim w=11u l=11u m={copies}
xdrive4 clk4 clk vddd vssd sg13g2_buf_1 m={copies}
xload4 clk4 vssd cap_cmim w=11u l=11u m={copies}
.ends
