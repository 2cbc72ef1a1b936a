`timescale 1ns / 1ps

module dowtap_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 kit_gate (
      .GCLK(gated),
      .CLK(clk),
      .GATE(enable)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated = clk & enable_latched;
`endif

endmodule
