// ----------------------------------------------------------------------------
// cavnul_seq_reset_tb.sv : Icarus reset test of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Every case runs its own sequencer, so every flip-flop starts unknown. The
// RTL resets asynchronously, so outputs are checked from 1 ps after rst_n
// falls. Where rst_n is low from time zero it has no falling edge, and the
// first rising clk edge takes the synchroniser into reset, so that case is
// checked from 1 ps after that edge. Checking then never stops: the settled
// outputs 1 ns before every rising edge, and 1 ps after every rst_n edge.

module cavnul_seq_reset_tb;

  localparam int    CASES       = 33;
  localparam int    SEARCH      = 60;
  localparam int    RUN_CYCLES  = 45;
  localparam real   PERIOD      = 5.0;
  localparam real   NEAR        = 0.002;

  // rst_n edges against a rising clk edge: 2 ps before the next one, on it,
  // 2 ps after it, or mid-tick
  function automatic real offset(input int choice);
    case (choice)
      0:       return -NEAR;
      1:       return 0.0;
      2:       return NEAR;
      default: return PERIOD / 2;
    endcase
  endfunction

  // ---- clock ---------------------------------------------------------------
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // ---- totals --------------------------------------------------------------
  int unknown_outputs = 0;
  int cycles_checked  = 0;
  int cases_checked   = 0;
  int cases_unplaced  = 0;
  int known_at_start  = 0;
  int finished        = 0;

  function automatic int unknown_bits(input logic [43:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 44; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  for (genvar index = 0; index < CASES; index++) begin : g_case

    // ---- sequencer under test ---------------------------------------------
    // The last instance holds rst_n low from time zero, with no edge.
    logic        rst_n = (index == CASES - 1) ? 1'b0 : 1'bx;
    logic [2:0]  code  = index % 8;
    logic [39:0] phase;
    logic        strobe, pclk, flop_set, flop_clr_n;
    logic [43:0] outputs;
    logic        checking = 1'b0;

    assign outputs = {flop_clr_n, flop_set, pclk, strobe, phase};

    cavnul_seq dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .code       (code),
      .phase      (phase),
      .strobe     (strobe),
      .pclk       (pclk),
      .flop_set   (flop_set),
      .flop_clr_n (flop_clr_n)
    );

    // ---- checks ------------------------------------------------------------
    always @(posedge clk) begin
      #(PERIOD - 1.0);
      if (checking) begin
        cycles_checked++;
        unknown_outputs += unknown_bits(outputs);
      end
    end

    always @(rst_n) begin
      #0.001;
      if (checking) unknown_outputs += unknown_bits(outputs);
    end

    // ---- stimulus ------------------------------------------------------------
    task automatic at_offset(input int choice);
      @(posedge clk);
      if (offset(choice) < 0.0) #(PERIOD + offset(choice));
      else if (offset(choice) > 0.0) #(offset(choice));
    endtask

    task automatic assert_reset(input int choice);
      at_offset(choice);
      rst_n    = 1'b0;
      checking = 1'b1;
    endtask

    task automatic release_reset(input int hold_cycles, input int choice);
      repeat (hold_cycles) @(posedge clk);
      at_offset(choice);
      rst_n = 1'b1;
    endtask

    task automatic run_after_release(input int cycles);
      repeat (cycles) @(posedge clk);
      cases_checked++;
    endtask

    // Waits until the next rising edge starts the given tick of the given
    // period while running; an offset of -2 ps then lands at the end of that
    // tick. A sequencer that never gets there is reset where it stands.
    task automatic assert_at_tick(input int tick, input int period, input int choice);
      int waited = 0;
      @(negedge clk);
      while (!(dut.tick_next === 2'(tick) && dut.period_next === 5'(1 << period)
               && dut.starting === 1'b0) && waited < SEARCH) begin
        @(negedge clk);
        waited++;
      end
      if (waited == SEARCH) cases_unplaced++;
      if (offset(choice) < 0.0) begin
        @(posedge clk);
        #(PERIOD + offset(choice));
      end else begin
        @(posedge clk);
        if (offset(choice) > 0.0) #(offset(choice));
      end
      rst_n    = 1'b0;
      checking = 1'b1;
    endtask

    initial begin
      int case_index;

      // power-up: outputs must start unknown, then reset from there
      if (index == CASES - 1) begin
        @(posedge clk);
        #0.001 checking = 1'b1;
        release_reset(3, 3);
        run_after_release(RUN_CYCLES);
      end else begin
        // rst_n unknown in the first 16 cases, high in the next 16
        if (index >= 16) rst_n = 1'b1;
        repeat (2 + index % 3) @(posedge clk);
        #1.0 known_at_start += 44 - unknown_bits(outputs);
        assert_reset(index % 4);
        release_reset(1 + index % 3, (index / 4) % 4);
        run_after_release(RUN_CYCLES + index);
      end

      // from running: the 64 pairs of tick, assertion and release offsets
      for (int pass = 0; pass < 2; pass++) begin
        case_index = (index + 33 * pass) % 64;
        code = (code + 3) % 8;
        assert_at_tick(case_index % 4, (index + pass) % 5, (case_index / 4) % 4);
        release_reset(case_index % 3, (case_index / 16) % 4);
        run_after_release(RUN_CYCLES);
      end

      // again during the synchroniser's count or the start-up period
      assert_at_tick(index % 4, index % 5, index % 4);
      release_reset(1, (index + 1) % 4);
      repeat ((index % 4 == 0) ? 0 : (index % 4 == 1) ? 1 : (index % 4 == 2) ? 3 : 5)
        @(posedge clk);
      assert_reset((index + 2) % 4);
      release_reset(index % 2, (index + 3) % 4);
      run_after_release(RUN_CYCLES);

      // a 2 ps glitch on rst_n while running
      assert_at_tick((index + 1) % 4, (index + 2) % 5, index % 4);
      #NEAR rst_n = 1'b1;
      run_after_release(RUN_CYCLES);

      finished++;
    end

  end

  // ---- report --------------------------------------------------------------
  initial begin
    wait (finished == CASES);
    @(posedge clk);
    #(PERIOD - 0.5);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("cycles_checked = %0d", cycles_checked);
    $display("cases_checked = %0d", cases_checked);
    $display("cases_unplaced = %0d", cases_unplaced);
    if (known_at_start != 0)
      $fatal(1, "%0d output bits were known before the first reset", known_at_start);
    $finish;
  end

endmodule
