// ----------------------------------------------------------------------------
// cavnul_model_sweep_tb.sv : model impulse responses at every code
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// cavnul_seq drives cavnul_model. At each code, one pulse of input held for
// exactly one period (pclk edge to pclk edge), five pulses 41 periods apart,
// one in each bank phase; the 40 reads after each pulse, divided by its charge, are
// printed as one line:
//   taps CODE PHASE y1 .. y40
// and the model's a table as "a CODE VALUE". analysis/model_sweep.py reads it.
//
//   vvp -n sweep.vvp +params=FILE

module cavnul_model_sweep_tb;

  localparam int  READS = 40;     // memory poles below 1e-20 after them
  localparam real PULSE = 0.05;   // V over one period: 0.05 volt-periods

  logic        clk = 0, rst_n = 0;
  logic [2:0]  code = 0;
  logic [39:0] phase;
  logic        strobe, pclk, flop_set, flop_clr_n;
  real         vin = 0.0, vout;

  cavnul_seq sequencer (.clk, .rst_n, .code, .phase, .strobe, .pclk, .flop_set, .flop_clr_n);
  cavnul_model model (.phase, .pclk, .flop_set, .flop_clr_n, .strobe, .vin, .vout);

  always #2.5 clk = ~clk;

  initial begin
    string line;
    #(1000.0) @(negedge clk) rst_n = 1;
    for (int k = 0; k < 8; k++) begin
      $display("a %0d %.15g", k, model.a[k]);
      @(negedge clk) code = k;
      repeat (READS + 3) @(posedge pclk);   // the last code's memory gone
      for (int bank_phase = 0; bank_phase < 5; bank_phase++) begin
        // pulses 41 periods apart fall in the five bank phases in turn
        @(posedge pclk) vin = PULSE;
        @(posedge pclk) vin = 0.0;
        line = $sformatf("taps %0d %0d", k, bank_phase);
        for (int n = 0; n < READS; n++) begin
          @(negedge strobe);
          line = {line, $sformatf(" %.15e", vout / PULSE)};
        end
        $display("%s", line);
      end
    end
    $finish;
  end

endmodule
