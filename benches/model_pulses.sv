// ----------------------------------------------------------------------------
// model_pulses.sv : five-pulse impulse record of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The sequencer and the model with the impulse bench's clock, reset and
// pulses (benches/harness.inc, benches/pulses.inc). Each pulse is a step at
// the middle of the bench's 200 ps edges, which keeps its charge. The record
// holds one line an event:
//   edge   T        pclk rises (a period edge of the retimed lines)
//   vin    T V      the input changes to V
//   sample T V      strobe falls with vout = V
module model_pulses;

  localparam real TEDGE = 62.5;   // ns
  localparam real TS    = 20.0;
  localparam real WIDTH = 13.0;
  localparam real EDGE  = 0.2;
  localparam real VID   = 0.06;
  localparam int  FIRST = 18;     // period of the first pulse
  localparam int  SPACE = 7;
  localparam int  LAST  = 56;     // last period of the record

  logic        clk = 1'b0, rst_n = 1'b0;
  logic [2:0]  code;
  logic [39:0] phase;
  logic        strobe, pclk, flop_set, flop_clr_n;
  real         vin = 0.0, vout;
  int          record, code_value;
  string       record_name;

  cavnul_seq sequencer (.clk, .rst_n, .code, .phase, .strobe, .pclk, .flop_set, .flop_clr_n);
  cavnul_model model (.phase, .pclk, .flop_set, .flop_clr_n, .strobe, .vin, .vout);

  // ---- clock, reset, code ------------------------------------------------------
  initial begin
    #2.5;
    forever begin clk = 1'b1; #2.5; clk = 1'b0; #2.5; end
  end

  initial begin
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 7)
      $fatal(1, "model_pulses: +code=K with K in 0..7 is needed");
    if (!$value$plusargs("record=%s", record_name))
      $fatal(1, "model_pulses: +record=FILE is needed");
    code = code_value[2:0];
    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "model_pulses: cannot write %s", record_name);
    #50.05 rst_n = 1'b1;
  end

  // ---- pulses ---------------------------------------------------------------------
  initial begin
    real start;
    #0 $fdisplay(record, "vin %.6f %.9e", $realtime, vin);
    for (int pulse = 0; pulse < 5; pulse++) begin
      start = TEDGE + (FIRST + SPACE*pulse)*TS + 10.0 + EDGE/2;
      #(start - $realtime) vin = VID;
      $fdisplay(record, "vin %.6f %.9e", $realtime, vin);
      #(WIDTH) vin = 0.0;
      $fdisplay(record, "vin %.6f %.9e", $realtime, vin);
    end
    #(TEDGE + (LAST + 1)*TS - $realtime);
    $fflush(record);
    $finish;
  end

  // ---- record ---------------------------------------------------------------------
  always @(posedge pclk) $fdisplay(record, "edge %.6f", $realtime);
  always @(negedge strobe) if (rst_n) $fdisplay(record, "sample %.6f %.12e", $realtime, vout);

endmodule
