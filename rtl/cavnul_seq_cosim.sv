// ----------------------------------------------------------------------------
// cavnul_seq_cosim.sv : sequencer wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Ports map in order, MSB first, so {dout_high, dout_low} is {flop_set,
// flop_clr_n, pclk, strobe, phase}. The output is split because ivlng hangs
// on a port wider than 32 bits.
module cavnul_seq_cosim (
  input  wire [4:0]  din,
  output wire [11:0] dout_high,
  output wire [31:0] dout_low
);

  cavnul_seq sequencer (
    .clk        (din[4]),
    .rst_n      (din[3]),
    .code       (din[2:0]),
    .phase      ({dout_high[7:0], dout_low}),
    .strobe     (dout_high[8]),
    .pclk       (dout_high[9]),
    .flop_clr_n (dout_high[10]),
    .flop_set   (dout_high[11])
  );

endmodule
