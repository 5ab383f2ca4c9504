// ----------------------------------------------------------------------------
// cavnul_seq.sv : bank phase sequencer, registered outputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module cavnul_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  code,
  output logic [39:0] phase,
  output logic        strobe,
  output logic        pclk,
  output logic        flop_set,
  output logic        flop_clr_n
);

  // line order within a bank
  localparam int S1   = 0;
  localparam int S2_8 = 1;
  localparam int S2_4 = 2;
  localparam int S2_2 = 3;
  localparam int S2_1 = 4;
  localparam int S3   = 5;
  localparam int RD   = 6;
  localparam int RS   = 7;

  // reset: every s1 and rs on
  localparam logic [39:0] PHASE_RESET = {5{8'b1000_0001}};

  // ---- reset synchroniser --------------------------------------------------
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // ---- tick counter, period ring and start-up period -----------------------
  // Reset parks the state in the last tick of period 3. The first running
  // period (ring position 4) is a start-up period without a pclk edge, in
  // which the lines stay in the reset state and period 0's sampling state is
  // presented from tick 2, so period 0 samples with its own units. The flops
  // are held in the reset state by flop_set and flop_clr_n until tick 3.
  logic [1:0] tick, tick_next;
  logic [4:0] period, period_next;
  logic [2:0] code_held, code_next;
  logic       starting, starting_next;

  assign tick_next     = tick + 2'd1;
  assign period_next   = (tick == 2'd3) ? {period[3:0], period[4]} : period;
  assign starting_next = starting & ~((tick == 2'd3) & period[4]);

  // The code is taken when a period's state is presented, two ticks ahead.
  assign code_next = (tick_next == 2'd2) ? code : code_held;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      tick      <= 2'd3;
      period    <= 5'b01000;
      code_held <= 3'b000;
      starting  <= 1'b1;
    end else begin
      tick      <= tick_next;
      period    <= period_next;
      code_held <= code_next;
      starting  <= starting_next;
    end

  // ---- decode of the next tick ---------------------------------------------
  // Bank b samples unit 1 in period b, unit 2 in b+1, unit 3 in b+2,
  // is read in b+3 and reset in b+4 (mod 5). The sampling lines go to the
  // retiming flops, so from tick 2 they carry the next period's state and
  // pclk, high in ticks 0 and 1, moves it to the switches at the period edge.
  logic [39:0] phase_next;
  logic [4:0]  sampled;
  logic        strobe_next, pclk_next, flop_set_next;
  logic        read_ticks, reset_ticks;

  assign sampled       = tick_next[1] ? {period_next[3:0], period_next[4]} : period_next;
  assign read_ticks    = (tick_next != 2'd0) & ~starting_next;
  assign reset_ticks   = starting_next ? (tick_next != 2'd3)
                                       : (tick_next == 2'd1) || (tick_next == 2'd2);
  assign strobe_next   = (tick_next == 2'd2) & ~starting_next;
  assign pclk_next     = ~tick_next[1] & ~starting_next;
  assign flop_set_next = starting_next & (tick_next != 2'd3);

  for (genvar b = 0; b < 5; b++) begin : g_bank
    logic present;
    assign present = ~starting_next | tick_next[1];

    assign phase_next[8*b + S1]   = present ? sampled[b] : 1'b1;
    assign phase_next[8*b + S2_8] = present & sampled[(b + 1) % 5];
    assign phase_next[8*b + S2_4] = present & sampled[(b + 1) % 5] & code_next[2];
    assign phase_next[8*b + S2_2] = present & sampled[(b + 1) % 5] & code_next[1];
    assign phase_next[8*b + S2_1] = present & sampled[(b + 1) % 5] & code_next[0];
    assign phase_next[8*b + S3]   = present & sampled[(b + 2) % 5];
    assign phase_next[8*b + RD]   = period_next[(b + 3) % 5] & read_ticks;
    assign phase_next[8*b + RS]   = (period_next[(b + 4) % 5] | starting_next) & reset_ticks;
  end

  // ---- output registers ----------------------------------------------------
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      phase      <= PHASE_RESET;
      strobe     <= 1'b0;
      pclk       <= 1'b0;
      flop_set   <= 1'b1;
      flop_clr_n <= 1'b0;
    end else begin
      phase      <= phase_next;
      strobe     <= strobe_next;
      pclk       <= pclk_next;
      flop_set   <= flop_set_next;
      flop_clr_n <= ~flop_set_next;
    end

endmodule
