// stile_seq_phase: the phase path of the stile-clock sequencer (the stile-clock architecture,
// section 2). Each output cycle takes one index j, with word W_j sampled at st0. The low six
// bits of the accumulator add in that cycle, the middle six in the next, and the MASH second
// stage follows one cycle behind each. The top six add W_j[17:12] in the first cycle with the
// carry c1 of index j - 2 and give Q_j = top_j + c2_{j-2}, so
//   P_j = sum(W[17:12] up to j) + sum(c1 up to j - 2) + c2_{j-2},
// a MASH 1-1 whose fraction arrives two cycles after the integer code. Every adder is a
// six-bit slice of three states (stile_seq_add6), so no path spans more than two gates.
// The slot (K, L) of index j - 1 is written at st1 of the third cycle after W_j was sampled.
`timescale 1ps / 1ps

module stile_seq_phase (
    input  logic        clk,
    input  logic        clr,       // load index 0 (sequencer off or reset)
    input  logic        st0,       // first state of an output cycle (or priming pass)
    input  logic        st1,
    input  logic        st2,
    input  logic [17:0] w_r,       // frequency word, registered
    input  logic        hold_s,    // code-hold, synchronised
    input  logic [5:0]  kh_s,      // code-hold DAC code, agreed
    output logic [5:0]  k_slot,    // K = 63 - p for the next cycle
    output logic [3:0]  len_slot   // its length, one-hot: bit m for L = 3 + m
);

  // index flags: hold and kh of the index in its first (0), second (1) and third (2) cycle;
  // clr lasts past the start count's first states, so these follow the pins to index 0
  logic        h0, h1, h2;
  logic [5:0]  kh0, kh1;
  logic [5:0]  w_mid;
  always_ff @(posedge clk) begin
    if (st0 | clr) begin
      h0    <= hold_s;
      kh0   <= kh_s;
      h1    <= h0;
      kh1   <= kh0;
      h2    <= h1;
      w_mid <= w_r[11:6] & {6{~clr}};
    end
  end

  // write strobes, one state ahead of st2; in hold or clear an adder loads its held value
  logic sum0, load0, sum1, load1, sum2, load2;
  always_ff @(posedge clk) begin
    sum0  <= st1 & ~h0 & ~clr;
    load0 <= (st1 & h0) | clr;
    sum1  <= st1 & ~h1 & ~clr;
    load1 <= (st1 & h1) | clr;
    sum2  <= st1 & ~h2 & ~clr;
    load2 <= (st1 & h2) | clr;
  end

  // code-hold point: in hold the top loads 63 - kh and the lower slices and the MASH load 0
  logic [5:0] top, low, mid;
  // the MASH second stage's sums stay inside it: only its carries leave
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0] mlow, mhigh;
  /* verilator lint_on UNUSEDSIGNAL */
  logic       wrap, c_low, c1, c_mlow, c2;
  logic [5:0] top_hold;
  assign top_hold = h0 ? ~kh0 : 6'd0;

  stile_seq_add6 u_top   (.clk(clk), .b(w_r[17:12]), .cin(c1), .wr_sum(sum0), .wr_load(load0),
                          .v(top_hold), .s(top), .cout(wrap));
  stile_seq_add6 u_low   (.clk(clk), .b(w_r[5:0]), .cin(1'b0), .wr_sum(sum0), .wr_load(load0),
                          .v(6'd0), .s(low), .cout(c_low));
  stile_seq_add6 u_mid   (.clk(clk), .b(w_mid), .cin(c_low), .wr_sum(sum1), .wr_load(load1),
                          .v(6'd0), .s(mid), .cout(c1));
  stile_seq_add6 u_mlow  (.clk(clk), .b(low), .cin(1'b0), .wr_sum(sum1), .wr_load(load1),
                          .v(6'd0), .s(mlow), .cout(c_mlow));
  stile_seq_add6 u_mhigh (.clk(clk), .b(mid), .cin(c_mlow), .wr_sum(sum2), .wr_load(load2),
                          .v(6'd0), .s(mhigh), .cout(c2));

  // jump flag of index j against j - 1 (hold entry or exit, a kh change), in the first cycle
  logic       hdiff, khd_a, khd_b, jump0;
  always_ff @(posedge clk) begin
    hdiff <= h0 ^ h1;
    khd_a <= |(kh0[2:0] ^ kh1[2:0]);
    khd_b <= |(kh0[5:3] ^ kh1[5:3]);
    if (st2 | clr) jump0 <= hdiff | (h0 & (khd_a | khd_b));
  end

  // the enables of st0 and st1, one state early; in clear they follow index 0
  logic en_st1, en_st0;
  always_ff @(posedge clk) begin
    en_st1 <= st0 | clr;
    en_st0 <= st2 | clr;
  end

  // Q_j = top_j + c2_{j-2} in the second cycle: carries at st0, sum at st1; in hold and clear
  // the carry is masked and the top holds 63 - kh, so Q = 63 - kh
  logic       c2_mask, c2_use;
  logic [6:0] inc;
  logic [6:0] q, q_prev;
  logic       q_wrap, q_jump;
  assign c2_use = c2 & c2_mask;
  always_ff @(posedge clk) begin
    c2_mask <= ~h0 & ~clr;
    inc[0] <= c2_use;
    inc[1] <= c2_use & top[0];
    inc[2] <= c2_use & (&top[1:0]);
    inc[3] <= c2_use & (&top[2:0]);
    inc[4] <= c2_use & (&top[3:0]);
    inc[5] <= c2_use & (&top[4:0]);
    inc[6] <= c2_use & (&top[5:0]);
    if (en_st1) begin
      q      <= {inc[6], top ^ inc[5:0]};
      q_prev <= q;
      q_wrap <= wrap;
      q_jump <= jump0;
    end
  end

  // p_{j-1} - 1 for the jump rule, from q in the next cycle: borrows, then the difference
  logic [6:0] zero;
  logic [5:0] q_dec;
  logic       q_zero;
  always_ff @(posedge clk) begin
    zero[0] <= 1'b1;
    zero[1] <= ~q[0];
    zero[2] <= ~|q[1:0];
    zero[3] <= ~|q[2:0];
    zero[4] <= ~|q[3:0];
    zero[5] <= ~|q[4:0];
    zero[6] <= ~|q[5:0];
    if (en_st0) begin
      q_dec  <= q[5:0] ^ zero[5:0];
      q_zero <= zero[6];
    end
  end

  // jump rule: p_j >= p_{j-1} - 1, a six-bit compare in two states (carry of p_j - (p_{j-1} - 1))
  logic [5:1] cg;
  logic [5:0] cp;
  logic       g10, g32, p32, g54, p54, ge_a, ge;
  assign cg = q[5:1] & ~q_dec[5:1];
  assign cp = q[5:0] | ~q_dec;
  always_ff @(posedge clk) begin
    g10  <= cg[1] | (cp[1] & cp[0]);
    g32  <= cg[3] | (cp[3] & cg[2]);
    p32  <= cp[3] & cp[2];
    g54  <= cg[5] | (cp[5] & cg[4]);
    p54  <= cp[5] & cp[4];
    ge_a <= q_zero;
    if (en_st0) ge <= ge_a | g54 | (p54 & g32) | (p54 & p32 & g10);
  end

  // L of index j - 1, computed here only: 4 + wrap + floor difference, or on a jump 4 if
  // p_j >= p_{j-1} - 1 and otherwise 5, so that no period is below 4T - T/64
  logic [1:0] step;   // wrap + q[6] - q_prev[6] + 1, 0..3
  assign step = 2'd1 + {1'b0, q_wrap} + {1'b0, q[6]} - {1'b0, q_prev[6]};
  always_ff @(posedge clk) begin
    if (en_st1) begin
      k_slot <= ~q_prev[5:0];   // K = 63 - p (design review D1)
      if (q_jump) len_slot <= ge ? 4'b0010 : 4'b0100;
      else        len_slot <= 4'b0001 << step;
    end
  end

endmodule
