// ----------------------------------------------------------------------------
// cavnul_model_tb.sv : known answers of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// The bench makes the lines from the plan's timing table itself, so the model
// is checked apart from the sequencer. For every code, every bank phase and
// three windows in a period (whole, ticks 0-1, ticks 2-3) it puts a pulse of
// input into one period and checks every read against
//   u[n] = (1 - pole_pre) x[n] + pole_pre u[n-1]
//   f[n] = gain (u[n-3] + a u[n-2] + u[n-1]) / (2 + a)
//   y[n] = (1 - pole_post) f[n] + pole_post y[n-1]
// to 1e-12 of the largest tap; with poles 0 these are the taps 1 : a : 1.
// Ticks 2-3 are where the sequencer already presents the next period's state:
// a model without the retiming flops puts that charge into the wrong units.
// Last, a DC input must read gain * vin.

module cavnul_model_tb;

  localparam real TICK = 5.0;
  localparam int  SPACING = 30;     // periods between pulses: tails below 1e-15
  localparam real TOLERANCE = 1e-12;


  logic [39:0] phase;
  logic        pclk, flop_set, flop_clr_n, strobe;
  real         vin, vout;

  cavnul_model dut (.phase, .pclk, .flop_set, .flop_clr_n, .strobe, .vin, .vout);

  // ---- Lines from the timing table -------------------------------------------------
`include "cavnul_timing_table.svh"

  // The lines in tick t of period p: period p + 1's sampling state from tick 2.
  function automatic logic [39:0] lines(int p, int t, logic [2:0] code_now, logic [2:0] code_next);
    return ((t >= 2) ? sampling_state(p + 1, code_next) : sampling_state(p, code_now))
           | read_reset_state(p, t);
  endfunction

  // ---- Expected response -----------------------------------------------------------
  real x [0:SPACING+3];   // period means of the input, one pulse window
  real u_exp, u_hist [0:2], f_exp, y_exp;

  int  failures = 0, checks = 0, cases = 0;

  task automatic check(string what, real got, real want, real scale);
    checks++;
    if (!(got - want <= TOLERANCE * scale && want - got <= TOLERANCE * scale)) begin
      failures++;
      if (failures <= 20) $display("FAIL %s: got %.15g, want %.15g", what, got, want);
    end
  endtask

  // ---- Stimulus ------------------------------------------------------------------------
  int  period;
  real last_sample;   // vout at strobe's falling edge

  always @(negedge strobe) last_sample = vout;
  real amplitude;

  // One tick: lines, pclk and strobe as the sequencer gives them.
  task automatic tick(int p, int t, logic [2:0] k);
    phase  = lines(p, t, k, k);
    pclk   = (t <= 1);
    strobe = (t == 2);
    #(TICK);
  endtask

  // One period with input v over [start, stop) ns of the period (v held elsewhere at 0).
  task automatic run_period(int p, logic [2:0] k, real v, real start, real stop);
    fork
      for (int t = 0; t < 4; t++) tick(p, t, k);
      begin
        vin = 0.0;
        if (stop > start) begin
          #(start) vin = v;
          #(stop - start) vin = 0.0;
        end
      end
    join
  endtask

  // Pulse in period n0 of a window, reads checked in every period of it.
  task automatic pulse_case(logic [2:0] k, int phase_of_bank, int window);
    real a, start, stop, peak, want;
    int  n0;
    a = dut.a[k];
    // first period of the window so that the pulse falls in a period = phase mod 5
    while ((period + 3) % 5 != phase_of_bank) run_period(period++, k, 0.0, 0, 0);
    n0 = period + 3;
    case (window)
      0: begin start = 0.0;  stop = 20.0; end
      1: begin start = 1.25; stop = 9.75; end   // ticks 0-1
      default: begin start = 10.0; stop = 20.0; end  // ticks 2-3
    endcase
    amplitude = 0.013 + 0.001 * (k + 8 * phase_of_bank);
    // the input charge of the pulse, volt-periods
    for (int n = 0; n <= SPACING + 3; n++) x[n] = 0.0;
    x[3] = amplitude * (stop - start) / 20.0;
    peak = dut.gain * x[3];
    u_hist[0] = 0.0; u_hist[1] = 0.0; u_hist[2] = 0.0;
    y_exp = 0.0;
    for (int n = 0; n <= SPACING; n++) begin
      int  m = period;
      real got;
      // read in period m: bank m - 3 sampled in m - 3, m - 2, m - 1
      if (m == n0) run_period(period++, k, amplitude, start, stop);
      else         run_period(period++, k, 0.0, 0, 0);
      // u of period m (after the run), then f of the read in period m
      f_exp = dut.gain * (u_hist[2] + a * u_hist[1] + u_hist[0]) / (2.0 + a);
      y_exp = (1.0 - dut.pole_post) * f_exp + dut.pole_post * y_exp;
      u_exp = (1.0 - dut.pole_pre) * x[n] + dut.pole_pre * u_hist[0];
      u_hist[2] = u_hist[1]; u_hist[1] = u_hist[0]; u_hist[0] = u_exp;
      got = last_sample;
      check($sformatf("code %0d, pulse phase %0d, window %0d, read %0d", k, phase_of_bank,
                      window, n - 3), got, y_exp, peak);
    end
    cases++;
  endtask

  // ---- Sequence ---------------------------------------------------------------------------
  initial begin
    phase = {5{8'b1000_0001}};    // reset state: every s1 and rs on
    pclk = 0; strobe = 0; vin = 0.0;
    flop_set = 1; flop_clr_n = 0;
    #(40.0);
    // start-up period: reset state, period 0's state from tick 2 with rs still
    // on, flops released and rs off at tick 3, no read
    phase = {5{8'b1000_0001}}; #(2*TICK);
    phase = (lines(-1, 2, 3'd0, 3'd0) & ~{5{8'b1100_0000}}) | {5{8'b1000_0000}}; #(TICK);
    flop_set = 0; flop_clr_n = 1;
    phase = lines(-1, 3, 3'd0, 3'd0) & ~{5{8'b1100_0000}}; #(TICK);
    period = 0;

    for (int k = 0; k < 8; k++)
      for (int b = 0; b < 5; b++)
        for (int w = 0; w < 3; w++)
          pulse_case(k[2:0], b, w);

    // DC: every read after settling is gain * v at every code
    for (int k = 0; k < 8; k++) begin
      for (int n = 0; n < 40; n++) run_period(period++, k[2:0], 0.05, 0, 20);
      check($sformatf("code %0d, DC", k), last_sample, dut.gain * 0.05, dut.gain * 0.05);
      cases++;
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("cases_checked = %0d", cases);
    $finish;
  end

endmodule
