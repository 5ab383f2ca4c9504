// ----------------------------------------------------------------------------
// cavnul_seq_cosim.sv : sequencer wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Ports map in order, MSB first, so {dout_high, dout_low} is {flop_set,
// flop_clr_n, pclk, strobe, phase}. The output is split because ivlng hangs
// on a port wider than 32 bits.
//
// d_cosim's outputs read 0 in ngspice's operating point, before Icarus has
// run. The lines that are high in reset (every s1 and rs, and flop_set) are
// therefore sent inverted and turned back by XSPICE inverters
// (spice/cavnul_seq.spice), so that the operating point is the reset state:
// otherwise all five banks' reset switches close at the first time step and
// pull the reset level from 0.55 V to 0.34 V, and the circuit takes some
// 400 ns to recover.
module cavnul_seq_cosim (
  input  wire [4:0]  din,
  output wire [11:0] dout_high,
  output wire [31:0] dout_low
);

  // cavnul_seq's PHASE_RESET: s1 and rs of every bank
  localparam logic [39:0] HIGH_IN_RESET = {5{8'b1000_0001}};

  logic [39:0] phase;
  logic        flop_set;

  cavnul_seq sequencer (
    .clk        (din[4]),
    .rst_n      (din[3]),
    .code       (din[2:0]),
    .phase      (phase),
    .strobe     (dout_high[8]),
    .pclk       (dout_high[9]),
    .flop_clr_n (dout_high[10]),
    .flop_set   (flop_set)
  );

  assign {dout_high[7:0], dout_low} = phase ^ HIGH_IN_RESET;
  assign dout_high[11] = ~flop_set;

endmodule
