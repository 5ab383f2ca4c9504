// ----------------------------------------------------------------------------
// cavnul_model.sv : real-number charge model of the filter
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// Charge is counted in volt-periods: an input v held for one period Ts brings
// the charge v. Unit capacitances are in units of eight eighths (C0):
// unit 1 and unit 3 weigh 1, unit 2 weighs a of the code whose s2 lines are on.
//
// Parameters (read at time 0 from +params=FILE, one "name value" a line;
// '#' starts a comment):
//   a_0 .. a_7  a of each code
//   pole_pre    share of a period's charge left on samp at the handover
//   pole_post   share of the read bus's old value kept at a read
//   gain        vout / vin for a DC input, the same at every code
//
// The whole filter, for the period means x[n] of vin and no code change:
//   u[n] = (1 - pole_pre) x[n] + pole_pre u[n-1]               samp memory
//   f[n] = gain (u[n-3] + a u[n-2] + u[n-1]) / (2 + a)         read in period n
//   y[n] = (1 - pole_post) f[n] + pole_post y[n-1]             read-bus memory
// (one gain serves every code: the block runs at tt read 1.495 to 1.498 over the codes).

module cavnul_model (
  input  logic [39:0] phase,
  input  logic        pclk,
  input  logic        flop_set,
  input  logic        flop_clr_n,
  input  logic        strobe,  // unused: vout holds from rd's rise past strobe's fall
  input  real         vin,
  output real         vout
);

  localparam real TS = 20.0;  // period, ns

  // line order within a bank
  localparam int S1 = 0, S2_8 = 1, S2_4 = 2, S2_2 = 3, S2_1 = 4, S3 = 5, RD = 6, RS = 7;

  // ---- Parameters --------------------------------------------------------------
  real a [0:7];
  real pole_pre, pole_post, gain;

  initial begin : read_params
    string  file_name, text, name, value_text;
    int     handle, count, line_number, index;
    real    value;
    bit     seen [0:10];  // a_0 .. a_7, pole_pre, pole_post, gain

    for (index = 0; index <= 10; index++) seen[index] = 0;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "cavnul_model: no +params=FILE given");
    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "cavnul_model: cannot open params file %s", file_name);

    line_number = 0;
    while ($fgets(text, handle) != 0) begin
      line_number++;
      words(text, count, name, value_text);
      if (count == 0) continue;
      if (count != 2)
        $fatal(1, "cavnul_model: %s line %0d: not a 'name value' pair: %s",
               file_name, line_number, text);
      if (!is_number(value_text) || $sscanf(value_text, "%f", value) != 1)
        $fatal(1, "cavnul_model: %s line %0d: unparsable value '%s' for %s",
               file_name, line_number, value_text, name);
      index = name_index(name);
      if (index < 0)
        $fatal(1, "cavnul_model: %s line %0d: unknown name %s", file_name, line_number, name);
      if (seen[index])
        $fatal(1, "cavnul_model: %s line %0d: %s given twice", file_name, line_number, name);
      seen[index] = 1;
      if (index < 8)       a[index]  = value;
      else if (index == 8) pole_pre  = value;
      else if (index == 9) pole_post = value;
      else                 gain      = value;
    end
    $fclose(handle);

    for (index = 0; index <= 10; index++)
      if (!seen[index]) $fatal(1, "cavnul_model: %s gives no %s", file_name, index_name(index));
    for (index = 0; index < 8; index++)
      if (!(a[index] > 0.0)) $fatal(1, "cavnul_model: a_%0d = %g must be positive", index, a[index]);
    if (!(pole_pre >= 0.0 && pole_pre < 1.0) || !(pole_post >= 0.0 && pole_post < 1.0))
      $fatal(1, "cavnul_model: poles must lie in [0, 1)");
    if (!(gain > 0.0 || gain < 0.0)) $fatal(1, "cavnul_model: gain must be non-zero");
  end

  function automatic string index_name(int index);
    if (index < 8) return $sformatf("a_%0d", index);
    return (index == 8) ? "pole_pre" : (index == 9) ? "pole_post" : "gain";
  endfunction

  function automatic int name_index(string name);
    for (int index = 0; index <= 10; index++) if (name == index_name(index)) return index;
    return -1;
  endfunction

  // Words of a line before any '#': their count and the first two.
  task automatic words(input string text, output int count, output string first,
                       output string second);
    int i = 0, start;
    count = 0; first = ""; second = "";
    while (i < text.len() && text[i] != "#") begin
      if (is_space(text[i])) begin
        i++;
        continue;
      end
      start = i;
      while (i < text.len() && !is_space(text[i]) && text[i] != "#") i++;
      count++;
      if (count == 1) first = text.substr(start, i - 1);
      if (count == 2) second = text.substr(start, i - 1);
    end
  endtask

  // Space, tab, line feed, carriage return (Icarus reads "\r" as r).
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // A decimal number and nothing else: digits, one point, an exponent.
  function automatic bit is_number(string s);
    int  i = 0, digits = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      digits = 0;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  // ---- Retiming flops ----------------------------------------------------------
  // Thirty cavnul_rt flops on pclk, six a bank (s1, s2_8, s2_4, s2_2, s2_1, s3):
  // s1 flops set by flop_set, the rest cleared by flop_clr_n, as the top level
  // wires them.
  // The sequencer moves its lines and pclk on the same clock edge; a flop takes
  // D as it stood before its edge, so D is read 1 ps late.
  logic [29:0] sampling;  // retimed sampling lines, bank b's at 6*b + line
  logic [39:0] flop_d;    // the flops' D: phase 1 ps ago

  always @(phase) flop_d <= #0.001 phase;

  for (genvar b = 0; b < 5; b++) begin : g_bank
    for (genvar line = S1; line <= S3; line++) begin : g_flop
      wire held = (line == S1) ? flop_set : !flop_clr_n;
      always @(posedge pclk or posedge held)
        sampling[6*b + line] <= held ? (line == S1) : flop_d[8*b + line];
    end
  end

  // ---- Units -------------------------------------------------------------------
  real q [0:4][1:3];      // charge of unit u of bank b
  real c [0:4][1:3];      // its capacitance while its sampling line is on, else 0
  real c_on;              // capacitance of the units on samp
  real q_samp;            // charge on samp's parasitic
  real t_last, v_last;    // last event: time, input
  logic [29:0] s_last;    // retimed lines since the last handover
  logic [39:0] lines_last;

  initial begin
    for (int b = 0; b < 5; b++)
      for (int u = 1; u <= 3; u++) begin q[b][u] = 0.0; c[b][u] = 0.0; end
    c_on = 0.0; q_samp = 0.0; t_last = 0.0; v_last = 0.0;
    s_last = '0; lines_last = '0;
  end

  // Capacitances of the units that the retimed lines turn on.
  task automatic connect(logic [29:0] s);
    logic [2:0] k;
    c_on = 0.0;
    for (int b = 0; b < 5; b++) begin
      k = {s[6*b + S2_4] === 1'b1, s[6*b + S2_2] === 1'b1, s[6*b + S2_1] === 1'b1};
      c[b][1] = (s[6*b + S1] === 1'b1) ? 1.0 : 0.0;
      c[b][2] = (s[6*b + S2_8] === 1'b1) ? a[k]
              : (4.0*k[2] + 2.0*k[1] + 1.0*k[0]) / 8.0;  // s2_8 off: a fault
      c[b][3] = (s[6*b + S3] === 1'b1) ? 1.0 : 0.0;
      c_on += c[b][1] + c[b][2] + c[b][3];
    end
  endtask

  // A bank in reset holds its units at vrst, and samp with them while one is on.
  task automatic clamp(logic [39:0] lines);
    bit tied = 0;
    for (int b = 0; b < 5; b++)
      if (lines[8*b + RS] === 1'b1)
        for (int u = 1; u <= 3; u++) begin
          if (c[b][u] > 0.0) tied = 1;
          q[b][u] = 0.0;
        end
    if (tied) begin
      q_samp = 0.0;
      for (int b = 0; b < 5; b++)
        for (int u = 1; u <= 3; u++) if (c[b][u] > 0.0) q[b][u] = 0.0;
    end
  endtask

  // ---- Integration -------------------------------------------------------------
  // Over each interval between events, for a piecewise-constant vin:
  //   dQ = v dt / Ts, shared by capacitance over the units that are on and samp:
  //   q_j += (1 - pole_pre) c_j / c_on dQ,   q_samp += pole_pre dQ.
  // When the units that are on change, samp and the incoming units share:
  //   Q = q_samp + sum q_j,  q_j = (1 - pole_pre) c_j / c_on Q,  q_samp = pole_pre Q.
  always @(vin or sampling or phase) begin : integrate
    real dq, total;
    dq = v_last * ($realtime - t_last) / TS;
    if (c_on > 0.0) begin
      for (int b = 0; b < 5; b++)
        for (int u = 1; u <= 3; u++)
          if (c[b][u] > 0.0) q[b][u] += (1.0 - pole_pre) * c[b][u] / c_on * dq;
      q_samp += pole_pre * dq;
    end else
      q_samp += dq;
    clamp(lines_last);

    if (sampling !== s_last) begin
      connect(sampling);
      if (c_on > 0.0) begin
        total = q_samp;
        for (int b = 0; b < 5; b++)
          for (int u = 1; u <= 3; u++) if (c[b][u] > 0.0) total += q[b][u];
        for (int b = 0; b < 5; b++)
          for (int u = 1; u <= 3; u++)
            if (c[b][u] > 0.0) q[b][u] = (1.0 - pole_pre) * c[b][u] / c_on * total;
        q_samp = pole_pre * total;
      end
      s_last = sampling;
    end
    clamp(phase);

    t_last = $realtime; v_last = vin; lines_last = phase;
  end

  // ---- Read and reset ----------------------------------------------------------
  // A read shares the bank's charge onto the bus, which keeps pole_post of its
  // old value:  vout = (1 - pole_post) gain (q_1 + q_2 + q_3) + pole_post vout.
  // Reset (rs) is the clamp above: it ties the bank's units to vrst.
  initial vout = 0.0;

  for (genvar b = 0; b < 5; b++) begin : g_read
    always @(posedge phase[8*b + RD]) begin
      #0;  // after this instant's integration
      vout = (1.0 - pole_post) * gain * (q[b][1] + q[b][2] + q[b][3]) + pole_post * vout;
    end
  end

endmodule
