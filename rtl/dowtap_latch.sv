`timescale 1ns / 1ps

module dowtap_latch (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

`ifdef SYNTHESIS
  sg13g2_dllrq_1 kit_latch (
      .Q(q),
      .D(d),
      .GATE_N(clk),
      .RESET_B(rst_n)
  );
`else
  always_latch begin
    if (!rst_n) q = 1'b0;
    else if (!clk) q = d;
  end
`endif

endmodule
