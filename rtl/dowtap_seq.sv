`timescale 1ns / 1ps

module dowtap_seq #(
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
  logic tick_odd;
  logic tick_middle;
  logic clearing;
  logic [CountWidth-1:0] clear_count;
  logic [2:0] pointer_even, pointer_odd;
  logic full;

  // Every output changes only at the rising and falling edges of ticks 0 and 2, so most of the logic runs
  // on half_clk, which passes those two ticks of each chip, and every tick while clearing. At its edges
  // tick_odd is low and tick_middle tells tick 2 from tick 0.
  logic half_clk;

  // Chip 2m + b is steered from bank b, whose pointer holds m. A bank is loaded at the third edge of the
  // other parity's chip, once its lines are off, so its pointers and the signs decoded from them never
  // change while they drive a line. Until that load the two pointers are equal in an odd chip only.
  wire odd = pointer_even == pointer_odd;

  // asynchronous inputs and tick, on every clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync  <= 2'b00;
      rng_sync <= {2{RESET_RANGE}};
      tick_odd <= 1'b0;
    end else begin
      en_sync  <= {en_sync[0], en};
      rng_sync <= {rng_sync[0], rng_req};
      tick_odd <= !clearing && !tick_odd;
    end
  end

  dowtap_clock_gate half_gate (.clk(clk), .enable(!tick_odd || clearing), .gated(half_clk));

  // clear: held after reset, while en is low and across a range change; valid from the first edge of the
  // sixteenth chip after it, which full announces in the chip before
  wire range_change = rng_sync[1] != rng;
  wire clear_request = !en_sync[1] || range_change;
  logic filled;
  logic control_clk;
  wire filling = !clearing && !filled && full && tick_odd && !tick_middle;

  dowtap_clock_gate control_gate (
      .clk(clk), .enable(clear_request || clearing || clr || filling || valid != filled), .gated(control_clk));

  always_ff @(posedge control_clk or negedge rst_n) begin
    if (!rst_n) begin
      clearing    <= 1'b1;
      clear_count <= '0;
      rng         <= RESET_RANGE;
      clr         <= 1'b1;
      filled      <= 1'b0;
      valid       <= 1'b0;
    end else begin
      if (clear_request) begin
        clearing    <= 1'b1;
        clear_count <= '0;
        rng         <= rng_sync[1];
      end else if (clearing) begin
        if (clear_count == CountWidth'(CLEAR_TICKS - 1)) clearing <= 1'b0;
        clear_count <= clear_count + 1'b1;
      end
      clr    <= clearing;
      filled <= !clearing && (filled || filling);
      valid  <= filled;
    end
  end

  // banks; in a clear they are loaded from the second clock on, after the lines have turned off, so
  // CLEAR_TICKS must be 2 or more. They take clr, which is steady at the last clock of a clear, because
  // their clock comes through two gates and clearing may already have fallen.
  logic even_clk, odd_clk;
  wire load_in_clear = clearing && clr;

  dowtap_clock_gate even_gate (
      .clk(half_clk), .enable(load_in_clear || (!clearing && odd && tick_middle)), .gated(even_clk));
  dowtap_clock_gate odd_gate (
      .clk(half_clk), .enable(load_in_clear || (!clearing && !odd && tick_middle)), .gated(odd_clk));

  always_ff @(posedge even_clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer_even <= 3'd0;
      full         <= 1'b0;
    end else if (clr) begin
      pointer_even <= 3'd0;
      full         <= 1'b0;
    end else begin
      pointer_even <= pointer_odd + 3'd1;
      if (pointer_odd == 3'd7) full <= 1'b1;
    end
  end

  always_ff @(posedge odd_clk or negedge rst_n) begin
    if (!rst_n) pointer_odd <= 3'd7;
    else if (clr) pointer_odd <= 3'd7;
    else pointer_odd <= pointer_even;
  end

  // phase of each bank: live from its chip's first edge to half a clock into the next chip, write for two
  // ticks, and the written cell steered from half a clock after its write to half a clock into the next chip
  logic live_even, live_odd, write_even, write_odd;
  logic live_even_late, live_odd_late, write_even_late, write_odd_late, after_even, after_odd;
  wire writing = !clearing && !tick_middle;

  always_ff @(posedge half_clk or negedge rst_n) begin
    if (!rst_n) begin
      tick_middle <= 1'b0;
      live_even   <= 1'b0;
      live_odd    <= 1'b0;
      write_even  <= 1'b0;
      write_odd   <= 1'b0;
    end else begin
      tick_middle <= writing;
      live_even   <= !clearing && !odd;
      live_odd    <= !clearing && odd;
      write_even  <= writing && !odd;
      write_odd   <= writing && odd;
    end
  end

  // the late phases change only at the falling edge, because their inputs change only after a rising one
  dowtap_latch live_even_latch (.clk(half_clk), .rst_n, .d(live_even), .q(live_even_late));
  dowtap_latch live_odd_latch (.clk(half_clk), .rst_n, .d(live_odd), .q(live_odd_late));
  dowtap_latch write_even_latch (.clk(half_clk), .rst_n, .d(write_even), .q(write_even_late));
  dowtap_latch write_odd_latch (.clk(half_clk), .rst_n, .d(write_odd), .q(write_odd_late));
  dowtap_latch after_even_latch (.clk(half_clk), .rst_n, .d(live_even && !write_even), .q(after_even));
  dowtap_latch after_odd_latch (.clk(half_clk), .rst_n, .d(live_odd && !write_odd), .q(after_odd));

  // Each line is an OR of terms, and at every edge at most one input of a line's terms changes, so the
  // lines do not glitch. The new bank's lines turn on at the chip's first edge and the old bank's lines
  // turn off half a clock later. The written cell's old line is cut at the first edge by the other bank's
  // write window, and the cell is steered to the sign of CODE[15], which every cell has after its write.
  wire en_even = live_even || live_even_late;
  wire en_odd = live_odd || live_odd_late;
  wire cut_even = write_even || write_even_late;
  wire cut_odd = write_odd || write_odd_late;

  for (genvar j = 0; j < 16; j++) begin : g_line
    wire written_even = (j % 2 == 0) && pointer_even == 3'(j / 2);
    wire written_odd = (j % 2 == 1) && pointer_odd == 3'(j / 2);
    wire sign_even = CODE[4'(j - 1) - {pointer_even, 1'b0}];
    wire sign_odd = CODE[4'(j - 2) - {pointer_odd, 1'b0}];
    wire held_even = !written_even && en_even && !(written_odd && cut_odd);
    wire held_odd = !written_odd && en_odd && !(written_even && cut_even);

    assign wr[j] = (written_even && write_even) || (written_odd && write_odd);
    assign p[j] = (sign_even && held_even) || (sign_odd && held_odd)
        || (CODE[15] && ((written_even && after_even) || (written_odd && after_odd)));
    assign n[j] = (!sign_even && held_even) || (!sign_odd && held_odd)
        || (!CODE[15] && ((written_even && after_even) || (written_odd && after_odd)));
  end

  assign dump = !(write_even || write_odd);

endmodule
