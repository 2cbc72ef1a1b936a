`timescale 1ns / 1ps

// the sequencer's first form, every register on every clock
module dowtap_seq_model #(
    parameter logic [15:0] CODE = 16'b1001101011110000,
    parameter int CLEAR_TICKS = 1024,
    parameter logic RESET_RANGE = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        rng_req,
    output logic [15:0] wr,
    output logic [15:0] p,
    output logic [15:0] n,
    output logic        dump,
    output logic        clr,
    output logic        rng,
    output logic        valid
);

  // CODE holds chip 0 in bit 0, so the literal reads backwards from 0000111101011001

  localparam int CountWidth = $clog2(CLEAR_TICKS + 1);

  logic [1:0] en_sync;
  logic [1:0] rng_sync;
  logic [1:0] tick;
  logic [3:0] pointer;
  logic [15:0] rotation;
  logic [CountWidth-1:0] clear_count;
  logic [4:0] filled;
  logic clearing;

  // asynchronous inputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= 2'b00;
      rng_sync <= {2{RESET_RANGE}};
    end else begin
      en_sync  <= {en_sync[0], en};
      rng_sync <= {rng_sync[0], rng_req};
    end
  end

  // clear: held after reset, while en is low and across a range change
  wire range_change = rng_sync[1] != rng;
  wire clear_request = !en_sync[1] || range_change;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clearing    <= 1'b1;
      clear_count <= '0;
      rng         <= RESET_RANGE;
    end else if (clear_request) begin
      clearing    <= 1'b1;
      clear_count <= '0;
      rng         <= rng_sync[1];
    end else if (clearing) begin
      if (clear_count == CountWidth'(CLEAR_TICKS - 1)) clearing <= 1'b0;
      clear_count <= clear_count + 1'b1;
    end
  end

  // tick, pointer and code rotation
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick     <= 2'd0;
      pointer  <= 4'd0;
      rotation <= {CODE[14:0], CODE[15]};
      filled   <= 5'd0;
    end else if (clearing) begin
      tick     <= 2'd0;
      pointer  <= 4'd0;
      rotation <= {CODE[14:0], CODE[15]};
      filled   <= 5'd0;
    end else begin
      tick <= tick + 2'd1;
      if (tick == 2'd3) begin
        pointer  <= pointer + 4'd1;
        rotation <= {rotation[14:0], rotation[15]};
        if (!filled[4]) filled <= filled + 5'd1;
      end
    end
  end

  // registered outputs
  wire writing = !clearing && (tick == 2'd0 || tick == 2'd1);
  wire [15:0] selected = 16'd1 << pointer;
  wire [15:0] steered = clearing ? 16'd0 : ~(writing ? selected : 16'd0);

  logic [15:0] p_rise, n_rise, window_rise;
  logic [15:0] p_fall, n_fall, window_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wr          <= '0;
      p_rise      <= '0;
      n_rise      <= '0;
      window_rise <= '0;
      dump        <= 1'b1;
      clr         <= 1'b1;
      valid       <= 1'b0;
    end else begin
      wr          <= writing ? selected : 16'd0;
      p_rise      <= steered & rotation;
      n_rise      <= steered & ~rotation;
      window_rise <= writing ? selected : 16'd0;
      dump        <= !writing;
      clr         <= clearing;
      valid       <= filled[4];
    end
  end

  // half a clock later, on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      p_fall      <= '0;
      n_fall      <= '0;
      window_fall <= '0;
    end else begin
      p_fall      <= p_rise;
      n_fall      <= n_rise;
      window_fall <= window_rise;
    end
  end

  // A steer line turns on at the rising edge and off half a clock later, so a cell changing sides
  // makes before it breaks. The cell being written leaves both lines low from the rising edge that
  // starts its write until half a clock after the rising edge that ends it, so S1 opens before the
  // cell leaves the bus.
  assign p = (p_rise | p_fall) & ~(window_rise | window_fall);
  assign n = (n_rise | n_fall) & ~(window_rise | window_fall);

endmodule
