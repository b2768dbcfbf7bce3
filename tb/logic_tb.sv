// logic_tb: self-checking bench of the sequencer around the real-number model (the
// stile-clock design description, section 2; design review R5). Scenarios: hops between the test
// words and both ends of the range, code-hold entries (one from k = 63 with c2 = 1 into
// p = 0), KH changes and exits, enable and disable mid-cycle, logic reset mid-cycle.
// Checks, from the model's OUT and the cycle openings:
//   one OUT rising edge in every cycle, none outside a cycle (OUT low through the start count)
//   no period below 4T - T/64
//   a new W in the period of the third cycle after the first VAR state that sees it
//   mean frequency over 24 cycles within 500 ppm of 800 MHz / M once a hop has shown
//   in hold, periods of 4T once the jump has passed
// Prints each failure, then 'failures = N'. +params=FILE as for the model.
`timescale 1ps / 1fs

module logic_tb;

  localparam real T = 1250.0;
  localparam real MIN_PERIOD = 4.0 * T - T / 64.0;
  // the model's periods carry the transistors' step and delay errors: at one code the 2 ps that
  // design description's section 4 allows the comparator delay's change over codes and 0.4 ps of step
  // (2%, the code_step row); at a wrap of 64 codes the step's 25 ps and the delay's change, so
  // 50 ps, under the 13 codes (254 ps) between any two words here. The sequencer's own periods,
  // L T + (p_next - p) T/64, are checked exactly
  localparam real PERIOD_SLACK = 2.5;
  localparam real WRAP_SLACK = 50.0;
  localparam int  SETTLE = 3;      // cycles after the first VAR state that sees a new W
  localparam int  SETTLE_HOLD = 5; // the same for a start, HOLD or KH (two flops, then the path)
  localparam int  WINDOW = 24;     // cycles of the mean-frequency check
  localparam int  MAX_CYCLES = 8000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        hold = 1'b0;
  logic [5:0]  kh = 6'd0;
  logic [17:0] w = 18'd86016;
  logic        out;

  stile_model dut (.clk(clk), .rst_n(rst_n), .en(en), .w(w), .hold(hold), .kh(kh), .out(out));

  initial begin
    #337.5;
    forever begin
      clk = 1'b1;
      #(T / 2);
      clk = 1'b0;
      #(T / 2);
    end
  end

  // ---- records ---------------------------------------------------------------------------
  // cycles: opening time, segment (a run from one start count to its stop), code p, word,
  // hold and KH at the opening; events: the first cycle that opens after a change of pins
  real         c_open[MAX_CYCLES];
  int          c_seg[MAX_CYCLES];
  int          c_p[MAX_CYCLES];
  int          c_w[MAX_CYCLES];
  bit          c_hold[MAX_CYCLES];
  int          c_kh[MAX_CYCLES];
  bit          c_event[MAX_CYCLES];
  int          ncyc = 0;
  real         rises[$], falls[$], seg_end[$], seg_start[$];
  int          seg = -1;
  bit          changed = 1'b0;
  real         changed_at = 0.0;
  int          failures = 0;
  int          hold_case = 0;  // entries from Q = 64 (k = 63, c2 = 1) into p = 0

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // a cycle opens at the clock edge where the retimed VAR rises (START makes none)
  always @(posedge clk) begin
    if (dut.vari && !dut.lasti && !dut.var_q && dut.pdbi) begin
      if (ncyc == MAX_CYCLES) $fatal(1, "logic_tb: more than %0d cycles", MAX_CYCLES);
      c_open[ncyc]  = $realtime;
      c_seg[ncyc]   = seg;
      c_p[ncyc]     = 63 - dut.k;
      c_w[ncyc]     = w;
      c_hold[ncyc]  = hold;
      c_kh[ncyc]    = kh;
      // the phase path takes the pins' registered copies at this edge: a change in the last
      // state is seen by the next cycle
      c_event[ncyc] = changed && changed_at < $realtime - T;
      if (c_event[ncyc]) changed = 1'b0;
      ncyc++;
    end
  end

  // segments: the retimed PDB rising starts one, falling ends it
  bit pdb_was = 1'b0;
  always @(dut.pdb_q) begin
    if (dut.pdb_q === 1'b1 && !pdb_was) begin
      seg++;
      seg_start.push_back($realtime);
      changed = 1'b1;
      changed_at = 0.0;
    end
    if (dut.pdb_q !== 1'b1 && pdb_was) seg_end.push_back($realtime);
    pdb_was = dut.pdb_q === 1'b1;
  end

  always @(posedge out) rises.push_back($realtime);
  always @(negedge out) falls.push_back($realtime);

  // OUT low through each start count: from PDB rising to the first cycle's opening
  always @(posedge clk) begin
    if (dut.pdb_q && !dut.var_q && dut.last_q && dut.vari && dut.lasti && out)
      fail($sformatf("OUT high in the start count at %.1f ns", $realtime / 1000.0));
  end

  // the hold case of the second review, case 4: the index before hold had Q = 64
  always @(posedge clk) begin
    if (dut.u_seq.u_phase.en_q && dut.u_seq.u_phase.q_prev == 7'd64 && dut.u_seq.u_phase.q_jump &&
        dut.u_seq.u_phase.kh0 == 6'd63)
      hold_case++;
  end

  // ---- pins ------------------------------------------------------------------------------
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // a change between clock edges, at a fixed-seed offset into the state
  task automatic between();
    @(posedge clk);
    #(100.0 + $urandom_range(900));
  endtask

  task automatic set_word(input int word);
    between();
    w = word[17:0];
    changed = 1'b1;
    changed_at = $realtime;
  endtask

  task automatic set_hold(input bit h, input int code);
    between();
    hold = h;
    kh = code[5:0];
    changed = 1'b1;
    changed_at = $realtime;
  endtask

  // cycles of about 6 ns: enough clocks for SETTLE + WINDOW + 2 cycles at the longest M
  localparam int RUN_CLOCKS = (SETTLE + WINDOW + 3) * 5;

  initial begin
    int seed, i;
    seed = 20261220;
    void'($urandom(seed));
    clocks(12);
    rst_n = 1'b1;
    clocks(2);
    en = 1'b1;
    clocks(40 + RUN_CLOCKS);

    // hops: the test words and both ends of the range
    set_word(172032); clocks(RUN_CLOCKS);
    set_word(116508); clocks(RUN_CLOCKS);
    set_word(0);      clocks(RUN_CLOCKS);
    set_word(262143); clocks(RUN_CLOCKS);
    set_word(86016);  clocks(RUN_CLOCKS);
    set_word(262143); clocks(RUN_CLOCKS);
    set_word(0);      clocks(RUN_CLOCKS);
    set_word(116508); clocks(RUN_CLOCKS);

    // code-hold: W adds 64 codes less one 4096th a cycle, so after an exit from hold the top
    // code settles about two below the held one and c2 is 1 in nearly every cycle; from a hold
    // at KH = 60 to 62 the entry into KH = 63 comes from Q = 64 (k = 63, c2 = 1) into p = 0.
    // KH changes in some entries
    set_word(262143); clocks(RUN_CLOCKS);
    for (i = 0; i < 6; i++) begin
      set_hold(1'b1, 60 + i % 3);
      clocks(40);
      set_hold(1'b0, 60 + i % 3);
      clocks(60 + $urandom_range(5));
      set_hold(1'b1, 63);
      clocks(40);
      if (i % 2 == 1) begin
        set_hold(1'b1, 0);  clocks(40);
        set_hold(1'b1, 31); clocks(40);
        set_hold(1'b1, 63); clocks(40);
      end
      set_hold(1'b0, 63);
      clocks(RUN_CLOCKS + $urandom_range(5));
    end
    if (hold_case == 0) fail("code-hold entry from k = 63 with c2 = 1 into p = 0 never met");

    // disable mid-cycle, then enable again
    set_word(172032); clocks(RUN_CLOCKS);
    between(); en = 1'b0;
    clocks(30);
    between(); en = 1'b1;
    clocks(40 + RUN_CLOCKS);

    // logic reset mid-cycle with EN high, then running again
    between(); rst_n = 1'b0;
    clocks(14);
    between(); rst_n = 1'b1;
    clocks(40 + RUN_CLOCKS);

    // disable while in hold
    set_hold(1'b1, 20); clocks(40);
    between(); en = 1'b0;
    clocks(30);
    hold = 1'b0;
    clocks(10);

    analyse();
    $display("cycles = %0d", ncyc);
    $display("hold_entries_from_q64 = %0d", hold_case);
    $display("failures = %0d", failures);
    $finish;
  end

  // ---- analysis --------------------------------------------------------------------------
  function automatic real period_target(input int c);
    if (c_hold[c]) return 4.0 * T;
    return (4.0 + c_w[c] / 262144.0) * T;
  endfunction

  task automatic analyse();
    int  c, e, n, first, edge_of[MAX_CYCLES], count, codes;
    real lo, hi, period, mean, target;
    bit  used[];
    bit  word_only;
    used = new[rises.size()];
    // one edge in each cycle's window: its opening to the next opening in the segment, or to
    // the segment's end (PDB falls after the last cycle)
    for (c = 0; c < ncyc; c++) begin
      lo = c_open[c];
      if (c + 1 < ncyc && c_seg[c + 1] == c_seg[c]) hi = c_open[c + 1];
      else if (c_seg[c] < seg_end.size()) hi = seg_end[c_seg[c]] + 1000.0;
      else hi = $realtime;
      count = 0;
      edge_of[c] = -1;
      for (e = 0; e < rises.size(); e++)
        if (rises[e] >= lo && rises[e] < hi) begin
          count++;
          used[e] = 1'b1;
          edge_of[c] = e;
        end
      if (count != 1) fail($sformatf("cycle %0d at %.3f ns has %0d OUT edges", c, lo / 1000.0, count));
    end
    if ($test$plusargs("trace"))
      for (c = 0; c < ncyc; c++)
        $display("cycle %0d seg %0d open %.3f ns p %0d w %0d hold %0d kh %0d event %0d edge %.3f", c,
                 c_seg[c], c_open[c] / 1000.0, c_p[c], c_w[c], c_hold[c], c_kh[c], c_event[c],
                 edge_of[c] >= 0 ? rises[edge_of[c]] / 1000.0 : -1.0);
    if ($test$plusargs("trace"))
      for (e = 0; e < seg_end.size(); e++)
        $display("segment %0d from %.3f to %.3f ns", e, seg_start[e] / 1000.0, seg_end[e] / 1000.0);
    for (e = 0; e < rises.size(); e++)
      if (!used[e]) fail($sformatf("OUT edge at %.3f ns outside any cycle", rises[e] / 1000.0));

    // periods of consecutive cycles in a segment: the sequencer's in codes, then the model's
    for (c = 0; c + 1 < ncyc; c++) begin
      if (c_seg[c + 1] != c_seg[c]) continue;
      codes = 64 * $rtoi((c_open[c + 1] - c_open[c]) / T + 0.5) + c_p[c + 1] - c_p[c];
      if (codes < 255)
        fail($sformatf("cycle %0d at %.3f ns: L T + (p_next - p) T/64 is %0d codes, below 255", c,
                       c_open[c] / 1000.0, codes));
    end
    for (c = 0; c + 1 < ncyc; c++) begin
      if (c_seg[c + 1] != c_seg[c] || edge_of[c] < 0 || edge_of[c + 1] < 0) continue;
      period = rises[edge_of[c + 1]] - rises[edge_of[c]];
      if (period < MIN_PERIOD - PERIOD_SLACK)
        fail($sformatf("period %.2f ps after %.3f ns, below 4T - T/64", period, rises[edge_of[c]] / 1000.0));
    end

    // after each change: the third cycle's period on the new word, then 24 cycles' mean
    for (c = 0; c < ncyc; c++) begin
      if (!c_event[c]) continue;
      word_only = c > 0 && c_seg[c] == c_seg[c - 1] && c_hold[c] == c_hold[c - 1] &&
                  c_kh[c] == c_kh[c - 1] && c_w[c] != c_w[c - 1];
      first = c + (word_only ? SETTLE : SETTLE_HOLD);
      // the steady run after the change: no other change and the same segment
      for (n = c + 1; n < ncyc && !c_event[n] && c_seg[n] == c_seg[c]; n++);
      if (first + 1 >= n) continue;
      target = period_target(c);
      for (e = first; e + 1 < n; e++) begin
        if (edge_of[e] < 0 || edge_of[e + 1] < 0) continue;
        period = rises[edge_of[e + 1]] - rises[edge_of[e]];
        // the MASH adds -1 to +2 codes to a period (the fraction arrives two cycles late)
        if (period < target - T / 64.0 - WRAP_SLACK || period > target + 2.0 * T / 64.0 + WRAP_SLACK)
          fail($sformatf("cycle %0d (%0d after a change at cycle %0d): period %.2f ps against %.2f",
                         e, e - c, c, period, target));
      end
      if (first + WINDOW < n && edge_of[first] >= 0 && edge_of[first + WINDOW] >= 0) begin
        mean = (rises[edge_of[first + WINDOW]] - rises[edge_of[first]]) / WINDOW;
        if (mean / target - 1.0 > 500e-6 || target / mean - 1.0 > 500e-6)
          fail($sformatf("mean period %.3f ps over cycles %0d to %0d against %.3f ps",
                         mean, first, first + WINDOW - 1, target));
      end
    end
  endtask

endmodule
