// ----------------------------------------------------------------------------
// cavnul_timing_table.svh : the plan's timing table for the benches
// ----------------------------------------------------------------------------
// Included inside a bench module. Bank b in period p, r = (p - b) mod 5:
// s1, s2 (groups by code), s3 at r = 0, 1, 2; rd in ticks 1-3 at r = 3;
// rs in ticks 1-2 at r = 4. Lines in the 40-line order of the model's phase.

localparam int S1 = 0, S2_8 = 1, S2_4 = 2, S2_2 = 3, S2_1 = 4, S3 = 5, RD = 6, RS = 7;

function automatic logic [39:0] sampling_state(int p, logic [2:0] k);
  logic [39:0] l = '0;
  for (int b = 0; b < 5; b++) begin
    int r = ((p - b) % 5 + 5) % 5;
    l[8*b + S1]   = (r == 0);
    l[8*b + S2_8] = (r == 1);
    l[8*b + S2_4] = (r == 1) & k[2];
    l[8*b + S2_2] = (r == 1) & k[1];
    l[8*b + S2_1] = (r == 1) & k[0];
    l[8*b + S3]   = (r == 2);
  end
  return l;
endfunction

function automatic logic [39:0] read_reset_state(int p, int t);
  logic [39:0] l = '0;
  for (int b = 0; b < 5; b++) begin
    int r = ((p - b) % 5 + 5) % 5;
    l[8*b + RD] = (r == 3) & (t >= 1);
    l[8*b + RS] = (r == 4) & (t == 1 || t == 2);
  end
  return l;
endfunction
