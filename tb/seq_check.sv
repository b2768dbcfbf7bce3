// seq_check: self-checking bench of stile_seq against architecture.md section 2.
//
// Only the outputs (pdbi, vari, lasti, k) are read, one record per state. Each output cycle
// gives L_n (states from its vari to the next) and p_n = 63 - k_n. Checked per run:
//   start      pdbi rises with START_STATES states of vari = lasti = 1, k = 0, then one lead-in
//              state (vari = 0, lasti = 1) so the K latches open before the first VAR
//   structure  every cycle is one vari state, then states with vari = 0, the last with lasti;
//              k constant through the cycle; followed by a VAR state or by the off state
//   L/p        L in 3..6, L = 3 only with p_n = 0, L = 6 only with p_n = 63
//   tracking   edge_n = 64*sum(L) + p_n tracks the ideal sum of 64*M (in T/64) within +-1 LSB
//              at every cycle, M taken from the W seen at the VAR state two cycles earlier
//              (the pipeline latency; the priming passes for the first two)
//   period     every period 64*L_n + p_{n+1} - p_n >= 255 (4T - T/64)
//   window     worst digital error of any 24-cycle mean, in ppm (design review D4: <= 326)
//   stop       en low or rst_n low: the running cycle finishes, then pdbi, vari, lasti and
//              k are 0 and stay 0, within 2 sync states + one cycle
// plus a reset test from X (outputs known after rst_n low for 12 clocks).
// Ends with "N passed, N failed".
`timescale 1ps / 1ps

module seq_check;

  localparam int TCLK_PS = 1250;
  localparam int START_STATES = 24;
  localparam int MAXR = 60000;
  localparam int MAXC = 12000;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic [17:0] w;
  wire pdbi, vari, lasti;
  wire [5:0] k;

  stile_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .w(w),
                 .pdbi(pdbi), .vari(vari), .lasti(lasti), .k(k));

  always #(TCLK_PS / 2) clk = ~clk;

  // ---- records: one per state, taken 100 ps after each rising edge ----------------------
  int  nrec;
  bit  rv[MAXR], rl[MAXR], rp[MAXR], ren[MAXR], rx[MAXR];
  int  rk[MAXR], rw[MAXR];
  logic [17:0] w_at_edge;
  logic        en_at_edge;
  bit  recording = 1'b0;

  always @(posedge clk) begin
    w_at_edge  = w;      // what the sequencer's w_r takes at this edge
    en_at_edge = en;
    #100;
    if (recording && nrec < MAXR) begin
      rx[nrec]  = ((^{pdbi, vari, lasti, k}) === 1'bx);
      rv[nrec]  = vari;
      rl[nrec]  = lasti;
      rp[nrec]  = pdbi;
      rk[nrec]  = k;
      rw[nrec]  = w_at_edge;
      ren[nrec] = en_at_edge;
      nrec++;
    end
  end

  // ---- pass / fail bookkeeping --------------------------------------------------------
  int passed = 0, failed = 0;
  task automatic verdict(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s  %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s  %s", name, detail);
    end
  endtask

  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  // ---- analysis of the records of one run -------------------------------------------------
  int cl[MAXC], cp[MAXC], cw[MAXC], cstart[MAXC];
  int ncyc;
  real m_of[MAXC];     // M of period n

  // name: run label; stop_rec: record index of the first state with the stop pin active
  // (en low or rst_n low), -1 if none; window: check the 24-cycle windows
  task automatic analyse(input string name, input int stop_rec, input bit check_window);
    int s, i, j, n, L, p, off_rec;
    bit ok_start, ok_struct, ok_lp, ok_track, ok_period, ok_stop, ok_x;
    string why_struct, why_lp;
    real edge0, ideal, err, maxerr, per, worst_ppm, ppm, sum_act, sum_ideal;
    int  minper, n3, n6, worst_at;
    bit  same;

    // start sequence
    s = -1;
    for (i = 0; i < nrec; i++) if (rp[i] === 1'b1) begin s = i; break; end
    ok_start = (s >= 0) && (s + START_STATES + 1 < nrec);
    if (ok_start) begin
      for (i = s; i < s + START_STATES; i++)
        if (!(rp[i] && rv[i] && rl[i] && rk[i] == 0)) ok_start = 0;
      if (!(rp[s + START_STATES] && !rv[s + START_STATES] && rl[s + START_STATES]
            && rk[s + START_STATES] == 0)) ok_start = 0;
    end
    verdict(ok_start, {name, " start"}, $sformatf("pdbi at state %0d, %0d START states + lead-in",
                                                  s, START_STATES));
    if (!ok_start) return;

    // cycles
    ok_struct = 1; why_struct = "";
    ok_x = 1;
    ncyc = 0;
    off_rec = -1;
    i = s + START_STATES + 1;
    while (i < nrec) begin
      if (rx[i]) begin ok_x = 0; break; end
      if (!rp[i]) begin off_rec = i; break; end
      if (!(rv[i] && !rl[i])) begin
        ok_struct = 0; why_struct = $sformatf("state %0d: cycle does not open with VAR", i);
        break;
      end
      j = i + 1;
      while (j < nrec && rp[j] && !rv[j] && !rl[j] && rk[j] == rk[i]) j++;
      if (j >= nrec) break;               // run ended inside a cycle
      if (!(rp[j] && !rv[j] && rl[j] && rk[j] == rk[i])) begin
        ok_struct = 0; why_struct = $sformatf("state %0d: cycle broken (v%0d l%0d p%0d k%0d)",
                                              j, rv[j], rl[j], rp[j], rk[j]);
        break;
      end
      cl[ncyc] = j - i + 1;
      cp[ncyc] = 63 - rk[i];
      cw[ncyc] = rw[i];
      cstart[ncyc] = i;
      ncyc++;
      i = j + 1;
    end
    if (off_rec >= 0)
      for (j = off_rec; j < nrec; j++)
        if (rx[j] || rp[j] || rv[j] || rl[j] || rk[j] != 0) begin
          ok_struct = 0; why_struct = $sformatf("state %0d: not off after pdbi fell", j);
          break;
        end
    verdict(ok_struct && ok_x && ncyc > 30, {name, " structure"},
            $sformatf("%0d cycles%s%s", ncyc, ok_x ? "" : ", X on an output", {" ", why_struct}));

    // L and p rules
    ok_lp = 1; why_lp = ""; n3 = 0; n6 = 0;
    for (n = 0; n < ncyc; n++) begin
      L = cl[n]; p = cp[n];
      if (L == 3) n3++;
      if (L == 6) n6++;
      if (L < 3 || L > 6 || (L == 3 && p != 0) || (L == 6 && p != 63)) begin
        if (ok_lp) why_lp = $sformatf("cycle %0d: L = %0d with p = %0d", n, L, p);
        ok_lp = 0;
      end
    end
    verdict(ok_lp, {name, " L/p"}, $sformatf("L=3 x%0d, L=6 x%0d %s", n3, n6, why_lp));

    // M of each period: W from the VAR state two cycles earlier, priming passes before
    for (n = 0; n < ncyc; n++) begin
      if (n == 0)      m_of[n] = 4.0 + rw[s + START_STATES - 5] / 262144.0;
      else if (n == 1) m_of[n] = 4.0 + rw[s + START_STATES - 2] / 262144.0;
      else             m_of[n] = 4.0 + cw[n - 2] / 262144.0;
    end

    // tracking and minimum period
    ok_track = 1; ok_period = 1; maxerr = 0.0; minper = 1000;
    edge0 = cp[0];
    ideal = edge0;
    sum_act = 0.0;
    for (n = 0; n < ncyc; n++) begin
      err = (sum_act + cp[n]) - ideal;
      if (err < 0) err = -err;
      if (err > maxerr) maxerr = err;
      if (n + 1 < ncyc) begin
        per = 64 * cl[n] + cp[n + 1] - cp[n];
        if (per < minper) minper = int'(per);
      end
      sum_act += 64 * cl[n];
      ideal += 64.0 * m_of[n];
    end
    ok_track = (maxerr <= 1.0);
    ok_period = (minper >= 255);
    verdict(ok_track, {name, " tracking"}, $sformatf("max |phase error| = %0.4f LSB", maxerr));
    verdict(ok_period, {name, " period"}, $sformatf("min period = %0d T/64", minper));

    // 24-cycle windows (only where M is constant over the window)
    if (check_window) begin
      worst_ppm = 0.0; worst_at = -1;
      for (n = 0; n + 24 < ncyc; n++) begin
        same = 1;
        for (j = n; j < n + 24; j++) if (m_of[j] != m_of[n]) same = 0;
        if (!same) continue;
        sum_act = 0.0;
        for (j = n; j < n + 24; j++) sum_act += 64 * cl[j] + cp[j + 1] - cp[j];
        sum_ideal = 24.0 * 64.0 * m_of[n];
        ppm = (sum_act - sum_ideal) / sum_ideal * 1.0e6;
        if (ppm < 0) ppm = -ppm;
        if (ppm > worst_ppm) begin worst_ppm = ppm; worst_at = n; end
      end
      verdict(worst_ppm <= 326.0, {name, " window"},
              $sformatf("worst 24-cycle digital error = %0.1f ppm (at cycle %0d)", worst_ppm,
                        worst_at));
    end

    // stop: the cycle running when the stop pin is seen finishes, then off
    if (stop_rec >= 0) begin
      ok_stop = (off_rec >= 0) && ncyc > 0;
      if (ok_stop) begin
        // the off state follows a complete cycle (checked in structure) and comes within
        // 2 sync states + the longest cycle + 1 of the stop pin
        ok_stop = (off_rec - stop_rec <= 2 + 6 + 1) && (off_rec >= stop_rec);
      end
      verdict(ok_stop, {name, " stop"}, $sformatf("stop pin at state %0d, off at state %0d",
                                                 stop_rec, off_rec));
    end
  endtask

  // first record at or after 'from' whose sampled pin (en or rst_n, via en_at_edge) is low
  int stop_at;

  // ---- one word: reset, enable, run, disable ---------------------------------------------
  task automatic run_word(input int word, input int cycles, input int stop_phase);
    string name;
    name = $sformatf("w=%0d", word);
    nrec = 0;
    recording = 1'b1;
    rst_n = 1'b0; en = 1'b0; w = word[17:0];
    clocks(12);
    rst_n = 1'b1;
    clocks(2);
    en = 1'b1;
    clocks(40 + 5 * cycles + stop_phase);
    en = 1'b0;
    stop_at = nrec;          // the next edge samples en = 0
    clocks(20);
    recording = 1'b0;
    analyse(name, stop_at, 1'b1);
  endtask

  // ---- words that change while running -----------------------------------------------------
  task automatic run_steps();
    nrec = 0;
    recording = 1'b1;
    rst_n = 1'b0; en = 1'b0; w = 18'd86016;
    clocks(12);
    rst_n = 1'b1;
    clocks(2);
    en = 1'b1;
    clocks(1500); w = 18'd172032;
    clocks(1501); w = 18'd116508;
    clocks(1502); w = 18'd100;
    clocks(1503); w = 18'd262143;
    clocks(1504);
    en = 1'b0;
    stop_at = nrec;
    clocks(20);
    recording = 1'b0;
    analyse("W steps", stop_at, 1'b1);
  endtask

  // ---- logic reset while running, then a fresh start ----------------------------------------
  task automatic run_reset_mid();
    int i, second;
    nrec = 0;
    recording = 1'b1;
    rst_n = 1'b0; en = 1'b0; w = 18'd116508;
    clocks(12);
    rst_n = 1'b1;
    clocks(2);
    en = 1'b1;
    clocks(403);
    rst_n = 1'b0;             // en stays high
    stop_at = nrec;
    clocks(15);
    recording = 1'b0;
    analyse("rst_n mid-run", stop_at, 1'b0);
    // restart after reset: a new start sequence and correct cycles
    nrec = 0;
    recording = 1'b1;
    rst_n = 1'b1;
    clocks(600);
    recording = 1'b0;
    analyse("restart after rst_n", -1, 1'b1);
  endtask

  // ---- en dropped during the start count: pdbi falls after the 2 sync flops, no cycle runs --
  task automatic run_short_enable();
    int i, s, off;
    bit ok;
    nrec = 0;
    recording = 1'b1;
    rst_n = 1'b0; en = 1'b0; w = 18'd116508;
    clocks(12);
    rst_n = 1'b1;
    clocks(2);
    en = 1'b1;
    clocks(10);
    en = 1'b0;
    stop_at = nrec;
    clocks(20);
    recording = 1'b0;
    s = -1; off = -1;
    for (i = 12; i < nrec; i++) if (rp[i] && s < 0) s = i;   // after the 12 reset clocks
    for (i = stop_at; i < nrec; i++) if (!rp[i] && off < 0) off = i;
    ok = (s >= 0) && (off >= 0) && (off - stop_at <= 3);
    for (i = s; i >= 0 && i < off; i++) if (!(rv[i] && rl[i] && rk[i] == 0)) ok = 0;
    for (i = off; off >= 0 && i < nrec; i++) if (rx[i] || rp[i] || rv[i] || rl[i] || rk[i] != 0) ok = 0;
    verdict(ok, "en low in start", $sformatf("only START states from %0d, off at %0d (en low at %0d)",
                                             s, off, stop_at));
  endtask

  // ---- reset test from X ------------------------------------------------------------------
  task automatic reset_from_x();
    bit ok;
    nrec = 0;
    recording = 1'b1;
    rst_n = 1'b0; en = 1'b0; w = 18'd0;
    clocks(12);
    recording = 1'b0;
    ok = (nrec > 0) && !rx[nrec - 1] && !rp[nrec - 1] && !rv[nrec - 1] && !rl[nrec - 1]
         && rk[nrec - 1] == 0;
    verdict(ok, "reset from X", $sformatf("outputs after 12 clocks of rst_n low: %b %b %b %b",
                                          pdbi, vari, lasti, k));
  endtask

  initial begin
    reset_from_x();
    run_word(86016, 5000, 0);     // M = 4 + 21/64, MASH bits zero
    run_word(172032, 5000, 1);    // M = 4 + 42/64, MASH bits zero
    run_word(116508, 5000, 2);    // 180 MHz, MASH bits nonzero
    run_word(0, 3000, 3);         // M = 4
    run_word(100, 5000, 4);       // below 4096: borrows give L = 3
    run_word(262143, 5000, 3);    // top word: L = 6
    run_steps();
    run_reset_mid();
    run_short_enable();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
