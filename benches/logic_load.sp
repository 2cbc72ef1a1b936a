* stand-in for the sequencer's clock load on vddd: its flip-flops and clock tree draw about
* 55 x 11 fJ a clock edge, spread over four kit clock buffers as a tree spreads it
.subckt logic_load clk vddd vssd
xdrive1 clk1 clk vddd vssd sg13g2_buf_1
xload1 clk1 vssd cap_cmim w=11u l=11u
xdrive2 clk2 clk vddd vssd sg13g2_buf_1
xload2 clk2 vssd cap_cmim w=11u l=11u
xdrive3 clk3 clk vddd vssd sg13g2_buf_1
xload3 clk3 vssd cap_cmim w=11u l=11u
xdrive4 clk4 clk vddd vssd sg13g2_buf_1
xload4 clk4 vssd cap_cmim w=11u l=11u
.ends
