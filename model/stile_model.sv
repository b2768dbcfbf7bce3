// stile_model: real-number model of the stile-clock synthesizer (the stile-clock design
// description, section 1). The sequencer is the RTL itself; the analog part is its equations, with the
// corner's and mismatch sample's parameters from model/characterise.py (plusarg +params=FILE).
//
// From the clock edge that opens a VAR state, the K = 63 - p units charge C for the VAR length
// (group 5's own, t_msb, and groups 0 to 4's, t_lsbs), then all 64 units ramp it to V_REF;
// OUT rises the comparator delay later, which depends on where the ramp started, and falls the
// self-timed high time after it rises:
//   q_var  = I_msb(K) t_msb + (I_K - I_msb(K)) t_lsbs      charge the K units left
//   t_x    = t_open + t_lsbs + (C V_REF - q_var) / I_all
//   t_rise = t_x + t_d(q_var / C)
//   t_fall = t_rise + t_high
// An edge whose OUTL would set after RST rises is lost, as in sc_drv.

`timescale 1ps / 1fs

module stile_model (
    input  logic        clk,      // 800 MHz state clock
    input  logic        rst_n,    // logic reset, active low
    input  logic        en,       // enable
    input  logic [17:0] w,        // frequency word: M = 4 + w / 2^18
    input  logic        hold,     // code-hold
    input  logic [5:0]  kh,       // code-hold's K
    output logic        out       // the synthesized clock
);

  // sequencer
  logic       pdbi, vari, lasti;
  logic [5:0] k;
  stile_seq u_seq (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .w    (w),
      .hold (hold),
      .kh   (kh),
      .pdbi (pdbi),
      .vari (vari),
      .lasti(lasti),
      .k    (k)
  );

  // parameters of the corner and sample, SI units
  real i_code[64];
  real i_all, v_ref, cap, t_msb, t_lsbs, t_open, t_high, t_outl_to_out, t_rst;
  real v_start[3], t_d[3];

  task automatic read_params();
    string path, name, index;
    int fd, code, got;
    real value;
    int seen;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "stile_model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "stile_model: cannot open %s", path);
    seen = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f\n", name, value);
      if (got == 2) begin
        seen++;
        index = name.substr(7, 8);
        if (name.substr(0, 6) == "i_code_") i_code[index.atoi()] = value;
        else if (name == "i_all") i_all = value;
        else if (name == "v_ref") v_ref = value;
        else if (name == "cap") cap = value;
        else if (name == "t_var_msb") t_msb = value;
        else if (name == "t_var_lsbs") t_lsbs = value;
        else if (name == "t_open") t_open = value;
        else if (name == "t_high") t_high = value;
        else if (name == "t_outl_to_out") t_outl_to_out = value;
        else if (name == "t_rst") t_rst = value;
        else if (name == "v_start_0") v_start[0] = value;
        else if (name == "v_start_32") v_start[1] = value;
        else if (name == "v_start_63") v_start[2] = value;
        else if (name == "t_d_0") t_d[0] = value;
        else if (name == "t_d_32") t_d[1] = value;
        else if (name == "t_d_63") t_d[2] = value;
        else $fatal(1, "stile_model: unknown parameter %s in %s", name, path);
      end
      else if (got != -1) begin
        // a comment line: skip the rest of it
        void'($fgets(name, fd));
      end
    end
    $fclose(fd);
    if (seen != 64 + 15) $fatal(1, "stile_model: %0d parameters in %s, 79 expected", seen, path);
  endtask

  initial read_params();

  // comparator delay against the ramp's start: straight lines through the three points
  function automatic real comparator_delay(real start);
    int n;
    n = (start < v_start[1]) ? 0 : 1;
    return t_d[n] + (t_d[n+1] - t_d[n]) * (start - v_start[n]) / (v_start[n+1] - v_start[n]);
  endfunction

  // driver: VAR, LAST and PDB retimed on CLK; K in latches closed while VAR is high
  logic       var_q, last_q, pdb_q;
  logic [5:0] k_latch;
  always_ff @(posedge clk) begin
    var_q  <= vari;
    last_q <= lasti;
    pdb_q  <= pdbi;
  end
  always_latch if (!var_q) k_latch = k;

  // one pending edge at a time; a later cycle or a lost edge retires it
  int  cycle_id = 0;
  int  lost_edges = 0;
  real outl_at;
  logic pending = 1'b0;
  initial out = 1'b0;

  task automatic pulse(input int id, input real rise_ps, input real high_ps);
    #(rise_ps);
    if (pending && id == cycle_id) begin
      pending = 1'b0;
      out = 1'b1;
      #(high_ps);
      out = 1'b0;
    end
  endtask

  // a VAR state opens at this edge (START, VAR with LAST, makes none)
  always @(posedge clk) begin
    if (vari && !lasti && !var_q && pdbi) begin : open_cycle
      real i_msb, q_var, t_x, t_rise;
      i_msb  = k_latch[5] ? i_code[32] - i_code[0] : 0.0;
      q_var  = i_msb * t_msb + (i_code[k_latch] - i_msb) * t_lsbs;
      t_x    = t_open + t_lsbs + (cap * v_ref - q_var) / i_all;
      t_rise = t_x + comparator_delay(q_var / cap);
      cycle_id++;
      pending = 1'b1;
      outl_at = $realtime + (t_rise - t_outl_to_out) * 1e12;
      fork
        pulse(cycle_id, t_rise * 1e12, t_high * 1e12);
      join_none
    end
  end

  // RST rises t_rst after the clock falls in the last state: an OUTL not yet set is cleared
  always @(negedge clk) begin
    if (last_q && !var_q && pdb_q && pending && outl_at > $realtime + t_rst * 1e12) begin
      pending = 1'b0;
      lost_edges++;
    end
  end

endmodule
