`timescale 1ns / 1ps

module dowtap_seq_cosim #(
    parameter int CLEAR_TICKS = 1024,
    parameter logic RESET_RANGE = 1'b0
) (
    input  logic [3:0]  inputs,
    output logic [15:0] wr,
    output logic [15:0] p,
    output logic [15:0] n,
    output logic [3:0]  flags
);

  // the shim passes 32 bits a port and hangs on wider ones, so the outputs stay split
  // in each port the first node listed in the deck is the top bit
  dowtap_seq #(.CLEAR_TICKS(CLEAR_TICKS), .RESET_RANGE(RESET_RANGE)) sequencer (
      .clk(inputs[3]),
      .rst_n(inputs[2]),
      .en(inputs[1]),
      .rng_req(inputs[0]),
      .wr(wr),
      .p(p),
      .n(n),
      .dump(flags[3]),
      .clr(flags[2]),
      .rng(flags[1]),
      .valid(flags[0])
  );

endmodule
