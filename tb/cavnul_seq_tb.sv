// ----------------------------------------------------------------------------
// cavnul_seq_tb.sv : self-checking bench of the sequencer with the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// cavnul_seq drives cavnul_model (poles 0, so every output is exact) with a
// random code changed at random ticks and a random piecewise-constant input,
// through several resets asserted at random times, each released on a falling
// clock edge. The bench keeps its own timeline: period 0 starts 32.5 ns after
// release (the start-up rule in the README), period p's tick t at
// T0 + 20 p + 5 t ns, and the code of period p is the one at the clock edge
// that begins tick 2 of period p - 1, when p's state is presented. It checks:
//   - in the middle of every tick, the raw lines, pclk, strobe, the flops' set
//     and clear, and the model's retimed sampling states against the plan's
//     timing table (reset state in reset and in the start-up period);
//   - at every change of the retimed states: only on a sampling edge, and
//     never two units of one kind on together;
//   - every rd, rs and strobe edge at its tick from the sampling edge, and
//     strobe falling 5 ns before rd falls;
//   - from the fifth read after release, every output at strobe's fall
//     against, for the read in period m (bank m - 3),
//       y = gain (x[m-3] / (2 + a[m-3]) + a[m-2] x[m-2] / (2 + a[m-2])
//                 + x[m-1] / (2 + a[m-1])),
//     x the period means of vin and a[n] the a of period n's code, so the three
//     outputs after a code change mix codes as each unit sampled them.
// It prints failures, cycles_checked (ticks compared with the table) and
// cases_checked (outputs compared).
//
//   iverilog -g2012 -I tb rtl/cavnul_seq.sv model/cavnul_model.sv tb/cavnul_seq_tb.sv
//   vvp -n a.out +params=tb/cavnul_seq_tb.params [+seed=N]

module cavnul_seq_tb;

  localparam longint TICK = 5000, PERIOD = 20000;   // ps
  localparam int     MAX_PERIODS = 1000;            // a run between resets
  localparam real    TOLERANCE = 1e-13;             // V, against outputs of about 0.1 V
  localparam int     SHOWN = 40;                    // failures printed

  localparam logic [39:0] PHASE_RESET = {5{8'b1000_0001}};
  localparam logic [39:0] RD_LINES = {5{8'b0100_0000}}, RS_LINES = {5{8'b1000_0000}};

  logic        clk = 0, rst_n = 0;
  logic [2:0]  code = 0;
  logic [39:0] phase;
  logic        strobe, pclk, flop_set, flop_clr_n;
  real         vin = 0.0, vout;

  cavnul_seq sequencer (.clk, .rst_n, .code, .phase, .strobe, .pclk, .flop_set, .flop_clr_n);
  cavnul_model model (.phase, .pclk, .flop_set, .flop_clr_n, .strobe, .vin, .vout);

  always #2.5 clk = ~clk;   // 200 MHz, rising edges at 2.5 + 5 n ns

  // ---- Bookkeeping ---------------------------------------------------------------
  int  failures = 0, cycles_checked = 0, cases_checked = 0;
  int  seed = 1;

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);   // rounds to the nearest ps
  endfunction

  // kinds of check, counted apart for the closing summary
  typedef enum int {LINES, RETIMED, HANDOVER, EDGES, OUTPUTS} kind_t;
  int failed [0:4] = '{0, 0, 0, 0, 0};

  task automatic fail(kind_t kind, string what);
    failures++;
    failed[kind]++;
    if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  function automatic int random_below(int n);
    return ($random(seed) & 32'h7fff_ffff) % n;
  endfunction

  // ---- Timeline of the present run -------------------------------------------------
  bit     running = 0;        // released, until the next reset
  longint t0;                 // start of period 0, ps
  logic [2:0] period_code [0:MAX_PERIODS];
  real    x [0:MAX_PERIODS];  // period means of vin, volt-periods
  int     reads;              // rd rises since release

  // Period and tick of a time after release (period -1 is the start-up period).
  function automatic int period_of(longint t);
    return (t >= t0) ? int'((t - t0) / PERIOD) : -int'((t0 - t + PERIOD - 1) / PERIOD);
  endfunction

  // ---- Timing table ------------------------------------------------------------------
`include "cavnul_timing_table.svh"

  // The model's 30 retimed lines in the 40-line order.
  function automatic logic [39:0] retimed();
    logic [39:0] l = '0;
    for (int b = 0; b < 5; b++)
      for (int line = S1; line <= S3; line++) l[8*b + line] = model.sampling[6*b + line];
    return l;
  endfunction

  // ---- Lines in the middle of every tick ---------------------------------------------
  always @(negedge clk) begin : table_check
    logic [39:0] want_phase, want_retimed;
    logic        want_pclk, want_strobe, want_set;
    int          p, t;
    longint      now;
    now = now_ps();
    if (!running || now < t0 - PERIOD) begin
      // reset, and the two synchroniser cycles after release
      want_phase = PHASE_RESET; want_retimed = PHASE_RESET & ~(RD_LINES | RS_LINES);
      want_pclk = 0; want_strobe = 0; want_set = 1;
    end else begin
      p = period_of(now);
      t = int'((now - t0 - longint'(p) * PERIOD) / TICK);
      if (p < 0) begin
        // start-up period: reset state, then period 0's state from tick 2, rs
        // on through tick 2, the flops released on tick 3
        want_phase = (t < 2) ? PHASE_RESET
                   : sampling_state(0, period_code[0]) | ((t == 2) ? RS_LINES : '0);
        want_retimed = PHASE_RESET & ~(RD_LINES | RS_LINES);
        want_pclk = 0; want_strobe = 0; want_set = (t < 3);
      end else if (p < MAX_PERIODS) begin
        want_phase = ((t < 2) ? sampling_state(p, period_code[p])
                              : sampling_state(p + 1, period_code[p + 1]))
                   | read_reset_state(p, t);
        want_retimed = sampling_state(p, period_code[p]);
        want_pclk = (t < 2); want_strobe = (t == 2); want_set = 0;
      end
    end
    cycles_checked++;
    if (phase !== want_phase)
      fail(LINES, $sformatf("lines %h, table %h", phase, want_phase));
    if (retimed() !== want_retimed)
      fail(RETIMED, $sformatf("retimed lines %h, table %h", retimed(), want_retimed));
    if (pclk !== want_pclk) fail(LINES, $sformatf("pclk %b, table %b", pclk, want_pclk));
    if (strobe !== want_strobe) fail(LINES, $sformatf("strobe %b, table %b", strobe, want_strobe));
    if (flop_set !== want_set || flop_clr_n !== !want_set)
      fail(LINES, $sformatf("flop set %b, clear_n %b, table %b, %b", flop_set, flop_clr_n,
                     want_set, !want_set));
  end

  // ---- Retimed states: sampling edges only, no overlap ------------------------------------
  always @(model.sampling) begin : handover_check
    int     u1, u2, u3;
    longint now;
    #0;
    now = now_ps();
    if (running && rst_n && now >= t0) begin
      if ((now - t0) % PERIOD != 0) fail(HANDOVER, "retimed lines change off a sampling edge");
      u1 = 0; u2 = 0; u3 = 0;
      for (int b = 0; b < 5; b++) begin
        u1 += (model.sampling[6*b + S1] !== 1'b0);
        u2 += (model.sampling[6*b + S2_8 +: 4] !== 4'b0);
        u3 += (model.sampling[6*b + S3] !== 1'b0);
      end
      if (u1 > 1 || u2 > 1 || u3 > 1)
        fail(HANDOVER, $sformatf("sampling states on together: %0d unit 1, %0d unit 2, %0d unit 3",
                       u1, u2, u3));
    end
  end

  // ---- rd, rs and strobe edges against the sampling edge ----------------------------------
  longint strobe_fell = -1;

  task automatic edge_at(string what, longint offset);
    longint now = now_ps();
    if (running && now >= t0 && (now - t0) % PERIOD != offset % PERIOD)
      fail(EDGES, $sformatf("%s %0d ps after a sampling edge, table %0d", what,
                     (now - t0) % PERIOD, offset));
  endtask

  always @(posedge strobe) edge_at("strobe rises", 2 * TICK);
  always @(negedge strobe) begin
    edge_at("strobe falls", 3 * TICK);
    strobe_fell = now_ps();
  end

  for (genvar b = 0; b < 5; b++) begin : g_edges
    always @(posedge phase[8*b + RD]) begin
      edge_at($sformatf("rd %0d rises", b), TICK);
      if (running && rst_n) reads++;
    end
    always @(negedge phase[8*b + RD]) begin
      edge_at($sformatf("rd %0d falls", b), 4 * TICK);
      if (running && rst_n && now_ps() - strobe_fell != TICK)
        fail(EDGES, $sformatf("strobe fell %0d ps before rd %0d fell", now_ps() - strobe_fell, b));
    end
    always @(posedge phase[8*b + RS]) edge_at($sformatf("rs %0d rises", b), TICK);
    always @(negedge phase[8*b + RS]) edge_at($sformatf("rs %0d falls", b), 3 * TICK);
  end

  // ---- Outputs -----------------------------------------------------------------------------------
  always @(negedge strobe) begin : output_check
    int     m;
    real    want, a [0:2];
    longint now;
    now = now_ps();
    if (running && rst_n && now >= t0) begin
      m = period_of(now);
      if (reads != m + 1) fail(OUTPUTS, $sformatf("%0d reads by period %0d", reads, m));
      // outputs are valid from the fifth read after release
      if (m >= 4 && m < MAX_PERIODS) begin
        account_input(now);
        for (int i = 0; i < 3; i++) a[i] = model.a[period_code[m - 3 + i]];
        want = model.gain * (x[m - 3] / (2.0 + a[0]) + a[1] * x[m - 2] / (2.0 + a[1])
                             + x[m - 1] / (2.0 + a[2]));
        cases_checked++;
        if (!(vout - want <= TOLERANCE && want - vout <= TOLERANCE))
          fail(OUTPUTS, $sformatf("read %0d (period %0d): vout %.15g, expected %.15g", m + 1, m,
                         vout, want));
      end
    end
  end

  // ---- Code of each period --------------------------------------------------------------------
  // taken on the clock edge that begins tick 2 of the period before
  always @(posedge clk) begin : code_record
    longint now;
    now = now_ps();
    if (running && now >= t0 - PERIOD && (now - t0 + PERIOD) % PERIOD == 2 * TICK) begin
      if (period_of(now) + 1 <= MAX_PERIODS) period_code[period_of(now) + 1] = code;
    end
  end

  // ---- Input and its period means --------------------------------------------------------
  longint t_input;   // time of the last change of vin

  task automatic account_input(longint t_end);
    longint t, boundary;
    int     p;
    t = t_input;
    while (running && t < t_end) begin
      p = period_of(t);
      boundary = (t < t0) ? t0 : t0 + longint'(p + 1) * PERIOD;
      if (boundary > t_end) boundary = t_end;
      if (p >= 0 && p <= MAX_PERIODS) x[p] += vin * real'(boundary - t) / real'(PERIOD);
      t = boundary;
    end
    t_input = t_end;
  endtask

  task automatic set_input(real v);
    account_input(now_ps());
    vin = v;
  endtask

  // piecewise-constant input: changes at random instants, some on clock edges
  initial forever begin
    if (random_below(4) == 0) @(posedge clk);
    else #(real'(1 + random_below(9000)) / 1000.0);
    set_input(real'(random_below(200001) - 100000) * 1e-6);   // -0.1 to 0.1 V
  end

  // code changes on random ticks, away from the clock's rising edge
  initial forever begin
    @(negedge clk);
    if (random_below(6) == 0) code = random_below(8);
  end

  // ---- Runs between resets ------------------------------------------------------------------
  task automatic run(int periods, int reset_offset_ps);
    // release on a falling clock edge
    @(negedge clk);
    for (int p = 0; p <= MAX_PERIODS; p++) begin x[p] = 0.0; period_code[p] = 'x; end
    reads = 0;
    t0 = now_ps() + 32500;
    t_input = now_ps();
    running = 1;
    rst_n = 1;
    // reset again at a random instant
    #(real'(32500 + longint'(periods) * PERIOD + reset_offset_ps) / 1000.0);
    account_input(now_ps());
    rst_n = 0;
    running = 0;
    #(real'(20 + random_below(80)));
  endtask

  initial begin
    if ($value$plusargs("seed=%d", seed)) $display("seed = %0d", seed);
    #(1000.0);
    run(300, random_below(PERIOD));
    run(0, -12345);                     // reset again in the start-up period
    run(2, random_below(PERIOD));
    run(400, random_below(PERIOD));
    run(250, random_below(PERIOD));
    #(100.0);
    $display("failed checks by kind: lines %0d, retimed %0d, handover %0d, edges %0d, outputs %0d",
             failed[LINES], failed[RETIMED], failed[HANDOVER], failed[EDGES], failed[OUTPUTS]);
    $display("failures = %0d", failures);
    $display("cycles_checked = %0d", cycles_checked);
    $display("cases_checked = %0d", cases_checked);
    $finish;
  end

endmodule
