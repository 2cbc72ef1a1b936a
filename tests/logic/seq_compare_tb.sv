`timescale 1ns / 1ps

module seq_compare_tb;

  parameter int CLEAR_TICKS = 8;
  parameter int MODEL_CLEAR_TICKS = CLEAR_TICKS;
  parameter logic RESET_RANGE = 1'b0;
  parameter int SEED = 1;
  parameter int CLOCKS = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic rng_req = RESET_RANGE;

  logic [15:0] wr, p, n, wr_model, p_model, n_model;
  logic [3:0] flags, flags_model;

  dowtap_seq #(.CLEAR_TICKS(CLEAR_TICKS), .RESET_RANGE(RESET_RANGE)) design_under_test (
      .clk, .rst_n, .en, .rng_req, .wr, .p, .n,
      .dump(flags[3]), .clr(flags[2]), .rng(flags[1]), .valid(flags[0]));

  dowtap_seq_model #(.CLEAR_TICKS(MODEL_CLEAR_TICKS), .RESET_RANGE(RESET_RANGE)) model (
      .clk, .rst_n, .en, .rng_req, .wr(wr_model), .p(p_model), .n(n_model),
      .dump(flags_model[3]), .clr(flags_model[2]), .rng(flags_model[1]), .valid(flags_model[0]));

  always #3.125 clk = !clk;

  int mismatches = 0;
  int samples = 0;
  int writes = 0;
  int valid_clocks = 0;

  // compare a quarter and three quarters into each half clock, away from the edges
  initial begin
    #0.78;
    forever begin
      samples++;
      if ({wr, p, n, flags} !== {wr_model, p_model, n_model, flags_model}) begin
        if (mismatches < 10)
          $display("mismatch at %0.2f ns: wr %h/%h p %h/%h n %h/%h flags %b/%b", $realtime, wr, wr_model, p,
                   p_model, n, n_model, flags, flags_model);
        mismatches++;
      end
      #1.5625;
    end
  end

  always @(posedge wr[0]) writes++;
  always @(posedge clk) if (flags[0]) valid_clocks++;

  // reset, then random holds of en, range changes, resets and long quiet stretches
  int seed = SEED;
  int action;

  initial begin
    #1 rst_n = 1'b0;
    #9 rst_n = 1'b1;
    for (int step = 0; step < CLOCKS / 200; step++) begin
      repeat ($urandom(seed) % 400) @(posedge clk);
      #($urandom(seed) % 6 + 0.3);
      action = $urandom(seed) % 8;
      case (action)
        0: begin en = 1'b0; repeat ($urandom(seed) % 12) @(negedge clk); #0.7 en = 1'b1; end
        1: rng_req = !rng_req;
        2: begin rst_n = 1'b0; #($urandom(seed) % 9 + 1.1) rst_n = 1'b1; end
        default: ;
      endcase
    end
    $display("samples = %0d", samples);
    $display("writes = %0d", writes);
    $display("valid_clocks = %0d", valid_clocks);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
