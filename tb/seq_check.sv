// seq_check: self-checking bench of stile_seq against the stile-clock design description, section 2.
// The outputs are read once a state. Each output cycle n gives L_n and p_n = 63 - k_n. Index n
// takes W[17:12] from the VAR state of cycle n - 4 (the three priming passes for n = 1 to 3)
// and W[11:0] two indices later, so the edge of cycle n must lie within 1 LSB of
//   p_0 + sum(W_i[17:12], i = 1..n) + sum(W_i[11:0], i = 1..n-2) / 4096
// and a new W shows in the period of the third cycle after the VAR state that first sees it.
// Code-hold is checked against the pins through the same synchronisers: p = 63 - KH in hold,
// the jump rule for L on entry, exit and a KH change, and the phase continued on exit.
// Every period must be at least 4T - T/64. Ends with "N passed, N failed".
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

  logic hold = 1'b0;
  logic [5:0] kh = 6'd0;
  stile_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .hold(hold), .kh(kh), .w(w),
                 .pdbi(pdbi), .vari(vari), .lasti(lasti), .k(k));

  always #(TCLK_PS / 2) clk = ~clk;

  // ---- records: one per state, taken 100 ps after each rising edge ----------------------
  int  nrec;
  bit  rv[MAXR], rl[MAXR], rp[MAXR], ren[MAXR], rx[MAXR];
  int  rk[MAXR], rw[MAXR], rh[MAXR], rkh[MAXR];
  logic [17:0] w_at_edge;
  logic        en_at_edge, hold_at_edge;
  logic [5:0]  kh_at_edge;
  bit  recording = 1'b0;

  always @(posedge clk) begin
    w_at_edge  = w;      // what the sequencer's w_r takes at this edge
    en_at_edge = en;
    hold_at_edge = hold;
    kh_at_edge = kh;
    #100;
    if (recording && nrec < MAXR) begin
      rx[nrec]  = ((^{pdbi, vari, lasti, k}) === 1'bx);
      rv[nrec]  = vari;
      rl[nrec]  = lasti;
      rp[nrec]  = pdbi;
      rk[nrec]  = k;
      rw[nrec]  = w_at_edge;
      ren[nrec] = en_at_edge;
      rh[nrec]  = hold_at_edge;
      rkh[nrec] = kh_at_edge;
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
  int  widx[MAXC];     // W of index n

  // name: run label; stop_rec: record index of the first state with the stop pin active
  // (en low or rst_n low), -1 if none; window: check the 24-cycle windows
  task automatic analyse(input string name, input int stop_rec, input bit check_window,
                         input bit check_track = 1'b1);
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

    // W of each index, and the M of each period: 64 M_n = 256 + W_{n+1}[17:12] + W_{n-1}[11:0] / 4096
    for (n = 1; n <= ncyc; n++) widx[n] = (n >= 4) ? cw[n - 4] : rw[s + START_STATES - 8 + 3 * (n - 1)];
    widx[0] = 0;
    for (n = 0; n < ncyc; n++)
      m_of[n] = 4.0 + (4096.0 * (widx[n + 1] / 4096) + (n >= 1 ? widx[n - 1] % 4096 : 0)) / 262144.0;

    // tracking and minimum period
    ok_track = 1; ok_period = 1; maxerr = 0.0; minper = 1000;
    ideal = cp[0];
    sum_act = 0.0;
    for (n = 0; n < ncyc; n++) begin
      err = (sum_act + cp[n]) - ideal;
      if (err < 0) err = -err;
      if (err > maxerr) maxerr = err;
      if (n + 1 < ncyc) begin
        per = 64 * cl[n] + cp[n + 1] - cp[n];
        if (per < minper) minper = int'(per);
      end
      sum_act += 64 * cl[n] - 256;
      if (n + 1 <= ncyc) ideal += widx[n + 1] / 4096;
      if (n >= 1) ideal += (widx[n - 1] % 4096) / 4096.0;
    end
    ok_track = (maxerr < 1.0);
    ok_period = (minper >= 255);
    if (check_track)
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
    check_w_latency("W steps");
  endtask

  // ---- a new W shows in the period of the third cycle after the VAR state that first sees it:
  // period n = 256 + W_{n+1}[17:12] + y, y in -1..2 from the MASH; the period before still runs
  // at the old word, so the latency is exactly three cycles
  task automatic check_w_latency(input string name);
    int c, nsteps, per_new, per_old;
    bit ok;
    ok = 1; nsteps = 0;
    for (c = 1; c + 4 < ncyc; c++) begin
      if (cw[c] == cw[c - 1]) continue;
      nsteps++;
      per_new = 64 * cl[c + 3] + cp[c + 4] - cp[c + 3] - 256 - cw[c] / 4096;
      per_old = 64 * cl[c + 2] + cp[c + 3] - cp[c + 2] - 256 - cw[c - 1] / 4096;
      if (per_new < -1 || per_new > 2 || per_old < -1 || per_old > 2) begin
        ok = 0;
        $display("  W %0d -> %0d first seen in cycle %0d: periods %0d, %0d", cw[c - 1], cw[c], c,
                 per_old, per_new);
      end
    end
    verdict(ok && nsteps >= 4, {name, " W latency"},
            $sformatf("%0d steps, each new W in the period of the third cycle after its VAR state",
                      nsteps));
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


  // ---- code-hold ----------------------------------------------------------------------------
  // The pins reach the phase path through the synchronisers: hold_s in state r is the pin at
  // edge r - 1, and kh_s takes the pin of edge r - 3 when the pins of edges r - 2 and r - 3
  // agree; an index takes hold_s of its first state and kh_s of the state before.
  int  hs[MAXR], khs[MAXR];
  int  n_entry64 = 0;      // hold entries from Q = 64 (k = 63 with c2 = 1), seen inside the DUT

  always @(posedge clk)
    if (recording && dut.u_phase.en_st1 && dut.u_phase.q_jump && dut.u_phase.q_prev == 7'd64)
      n_entry64++;

  task automatic analyse_hold(input string name);
    int r, n, s, e, m, pe, hn[MAXC], khn[MAXC], u, lsum, bad_p, bad_l, bad_e, nj, ne, nh;
    real ideal, err, maxerr;
    bit jump;
    s = -1;
    for (r = 0; r < nrec; r++) if (rp[r] === 1'b1) begin s = r; break; end
    khs[0] = rkh[0];
    for (r = 0; r < nrec; r++) begin
      hs[r] = (r >= 1) ? rh[r - 1] : 0;
      if (r >= 3) khs[r] = (rkh[r - 2] == rkh[r - 3]) ? rkh[r - 3] : khs[r - 1];
      else if (r > 0) khs[r] = khs[r - 1];
    end
    // flags of each index: index 0 at the end of the clear, 1..3 the priming passes
    hn[0] = hs[s + START_STATES - 11]; khn[0] = khs[s + START_STATES - 12];
    for (n = 1; n < ncyc; n++) begin
      r = (n >= 4) ? cstart[n - 4] : s + START_STATES - 8 + 3 * (n - 1);
      hn[n] = hs[r]; khn[n] = khs[r - 1];
    end
    bad_p = 0; bad_l = 0; bad_e = 0; nj = 0; ne = 0; nh = 0; maxerr = 0.0;
    for (n = 1; n < ncyc; n++) begin
      if (hn[n]) begin
        nh++;
        if (cp[n] != 63 - khn[n]) begin
          if (bad_p == 0) $display("  cycle %0d: p = %0d in hold at kh = %0d", n, cp[n], khn[n]);
          bad_p++;
        end
      end
      jump = (hn[n] != hn[n - 1]) || (hn[n] && khn[n] != khn[n - 1]);
      if (jump) begin
        nj++;
        if (cl[n - 1] != ((cp[n] >= cp[n - 1] - 1) ? 4 : 5)) begin
          if (bad_l == 0) $display("  cycle %0d: L = %0d on a jump from p = %0d to %0d", n - 1,
                                   cl[n - 1], cp[n - 1], cp[n]);
          bad_l++;
        end
      end else if (hn[n] && cl[n - 1] != 4) begin
        if (bad_l == 0) $display("  cycle %0d: L = %0d in hold", n - 1, cl[n - 1]);
        bad_l++;
      end
      // exit: the phase continues from 63 - KH, as the model of the whole accumulator
      if (!hn[n] && hn[n - 1]) begin
        e = n; ne++;
        if (cp[e] != (cp[e - 1] + widx_of(e) / 4096) % 64) begin
          if (bad_e == 0) $display("  cycle %0d: p = %0d after exit from p = %0d", e, cp[e], cp[e - 1]);
          bad_e++;
        end
        lsum = 0; ideal = 0.0;
        for (m = e + 1; m < ncyc && !hn[m]; m++) begin
          lsum += 64 * (cl[m - 1] - 4);
          ideal += widx_of(m) / 4096;
          if (m - 2 >= e) ideal += (widx_of(m - 2) % 4096) / 4096.0;
          err = (lsum + cp[m] - cp[e]) - ideal;
          if (err < 0) err = -err;
          if (err > maxerr) maxerr = err;
        end
      end
    end
    verdict(bad_p == 0 && nh > 100, {name, " p = 63 - KH"}, $sformatf("%0d cycles in hold, %0d wrong",
                                                                     nh, bad_p));
    verdict(bad_l == 0 && nj > 50, {name, " jump rule"}, $sformatf("%0d jumps, %0d wrong L", nj, bad_l));
    verdict(bad_e == 0 && maxerr < 1.0 && ne > 50, {name, " exit"},
            $sformatf("%0d exits continue from the held phase, max |phase error| = %0.4f LSB",
                      ne, maxerr));
    verdict(n_entry64 > 0, {name, " entry from Q = 64"},
            $sformatf("%0d entries from k = 63 with c2 = 1 (p = 0) into KH = 63", n_entry64));
  endtask

  // W of index n (analyse fills widx)
  function automatic int widx_of(input int n);
    return widx[n];
  endfunction

  // W = 4095 makes k step by one a cycle with c2 mostly 1, so Q = 64 comes every 64 cycles;
  // hold entries swept over 100 delays meet it. KH also steps over every code, with a
  // one-clock glitch that must not be taken.
  task automatic run_hold();
    int i, d;
    nrec = 0;
    n_entry64 = 0;
    recording = 1'b1;
    rst_n = 1'b0; en = 1'b0; w = 18'd4095; hold = 1'b0; kh = 6'd63;
    clocks(12);
    rst_n = 1'b1;
    clocks(2);
    en = 1'b1;
    clocks(200);
    hold = 1'b1;
    for (i = 0; i < 64; i++) begin
      kh = (i % 2) ? 6'(63 - i / 2) : 6'(i / 2);
      clocks(9);
    end
    for (d = 0; d < 100; d++) begin
      kh = 6'd63; hold = 1'b1;
      clocks(40);
      kh = 6'd20;
      clocks(12);
      kh = 6'd63;
      clocks(12);
      kh = 6'd7;           // one clock only: never agreed
      clocks(1);
      kh = 6'd63;
      clocks(10);
      hold = 1'b0;
      clocks(200 + d);
    end
    en = 1'b0;
    stop_at = nrec;
    clocks(20);
    recording = 1'b0;
    analyse("hold", stop_at, 1'b0, 1'b0);
    analyse_hold("hold");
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
    run_hold();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
