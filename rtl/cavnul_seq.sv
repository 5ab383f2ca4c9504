// ----------------------------------------------------------------------------
// cavnul_seq.sv : bank phase sequencer, registered outputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module cavnul_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  code,
  output logic [39:0] phase,
  output logic        strobe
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

  // ---- tick counter and period ring ----------------------------------------
  // Reset parks the state in the last tick of period 4, so the first
  // running edge starts tick 0 of period 0.
  logic [1:0] tick, tick_next;
  logic [4:0] period, period_next;
  logic [2:0] code_held, code_next;

  assign tick_next   = tick + 2'd1;
  assign period_next = (tick == 2'd3) ? {period[3:0], period[4]} : period;
  assign code_next   = (tick == 2'd3) ? code : code_held;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      tick      <= 2'd3;
      period    <= 5'b10000;
      code_held <= 3'b000;
    end else begin
      tick      <= tick_next;
      period    <= period_next;
      code_held <= code_next;
    end

  // ---- decode of the next tick ---------------------------------------------
  // Bank b samples unit 1 in period b, unit 2 in b+1, unit 3 in b+2,
  // is read in b+3 and reset in b+4 (mod 5).
  logic [39:0] phase_next;
  logic        strobe_next;
  logic        read_ticks, reset_ticks;

  assign read_ticks  = (tick_next != 2'd0);
  assign reset_ticks = (tick_next == 2'd1) || (tick_next == 2'd2);
  assign strobe_next = (tick_next == 2'd2);

  for (genvar b = 0; b < 5; b++) begin : g_bank
    assign phase_next[8*b + S1]   = period_next[b];
    assign phase_next[8*b + S2_8] = period_next[(b + 1) % 5];
    assign phase_next[8*b + S2_4] = period_next[(b + 1) % 5] & code_next[2];
    assign phase_next[8*b + S2_2] = period_next[(b + 1) % 5] & code_next[1];
    assign phase_next[8*b + S2_1] = period_next[(b + 1) % 5] & code_next[0];
    assign phase_next[8*b + S3]   = period_next[(b + 2) % 5];
    assign phase_next[8*b + RD]   = period_next[(b + 3) % 5] & read_ticks;
    assign phase_next[8*b + RS]   = period_next[(b + 4) % 5] & reset_ticks;
  end

  // ---- output registers ----------------------------------------------------
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      phase  <= PHASE_RESET;
      strobe <= 1'b0;
    end else begin
      phase  <= phase_next;
      strobe <= strobe_next;
    end

endmodule
