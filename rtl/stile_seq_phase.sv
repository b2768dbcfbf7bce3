// stile_seq_phase: the phase path of the stile-clock sequencer (the stile-clock design
// description, section 2). Each output cycle takes one index j, with word W_j sampled at st0. The low six
// bits of the accumulator add in that cycle, the middle six in the next, and the MASH second
// stage follows one cycle behind each. The top six add W_j[17:12] in the first cycle with the
// carry c1 of index j - 2 and give Q_j = top_j + c2_{j-2}, so
//   P_j = sum(W[17:12] up to j) + sum(c1 up to j - 2) + c2_{j-2},
// a MASH 1-1 whose fraction arrives two cycles after the integer code. Every adder is a
// six-bit slice of three states (stile_seq_add6), so each loop closes within a cycle of three
// states. The slot (K, L) of index j - 1 is written at st1 of the third cycle after W_j was
// sampled, and taken when the next cycle opens.
`timescale 1ps / 1ps

module stile_seq_phase (
    input  logic        clk,
    input  logic        clr,       // load index 0 (sequencer off or reset)
    input  logic        snap,      // st0 or clr: the first state of an output cycle
    input  logic        st0,
    input  logic        st1,
    input  logic        st2,
    input  logic [17:0] w_r,       // frequency word, registered
    input  logic        hold_s,    // code-hold, synchronised
    input  logic [5:0]  kh_s,      // code-hold DAC code, agreed
    output logic [5:0]  k_slot,    // K = 63 - p for the next cycle
    output logic [3:0]  len_slot   // its length, one-hot: bit m for L = 3 + m
);

  // index flags: hold and kh of the index in its first (0), second (1) and third (2) cycle,
  // and the top's held value with its ones. kh_s and its zero prefixes wait one clock so the
  // snapshot takes them together; the second-cycle copies and the middle word bits are taken
  // one state after st0, to share out the strobes' loads. clr lasts past the start count's
  // first states, so all of these follow the pins to index 0.
  logic        h0, h1, h2;
  logic [5:0]  kh_d, kh0, kh1;
  logic [5:0]  kz_d;
  logic [5:0]  w_mid_d, w_mid;
  logic [5:0]  top_hold;
  logic [6:0]  ones_hold;
  logic        en_st1, en_q, en_st2, en_st0, clr_d;
  always_ff @(posedge clk) begin
    kh_d    <= kh_s;
    kz_d    <= {~|kh_s[5:0], ~|kh_s[4:0], ~|kh_s[3:0], ~|kh_s[2:0], ~|kh_s[1:0], ~kh_s[0]};
    w_mid_d <= w_r[11:6] & {6{~clr}};
    if (snap) begin
      h0        <= hold_s;
      kh0       <= kh_d;
      top_hold  <= hold_s ? ~kh_d : 6'd0;
      ones_hold <= hold_s ? {kz_d, 1'b1} : 7'd1;
    end
    clr_d <= clr;
    if (st1 | clr_d) begin
      h1    <= h0;
      kh1   <= kh0;
      h2    <= h1;
      w_mid <= w_mid_d;
    end
  end

  // strobes one state after st0 (en_st1, en_q and st1 | clr_d: the same from three sources,
  // so that synthesis keeps them apart), after st1 and after st2
  always_ff @(posedge clk) begin
    en_st1 <= snap;
    en_q   <= st0 | clr;
    en_st2 <= st1 | clr;
    en_st0 <= st2 | clr;
  end

  // code-hold point: in hold the top loads 63 - kh and the lower slices and the MASH load 0
  logic [5:0] top, low, mid;
  // the MASH second stage's sums stay inside it: only its carries leave
  /* verilator lint_off UNUSEDSIGNAL */
  logic [5:0] mlow, mhigh;
  /* verilator lint_on UNUSEDSIGNAL */
  logic       wrap, c_low, c1, c_mlow, c2;
  logic [6:0] top_ones;

  stile_seq_add6 #(.ONES(1'b1)) u_top (
      .clk(clk), .b(w_r[17:12]), .cin(c1), .st1(st1), .load(h0), .clr(clr), .v(top_hold),
      .cmask(1'b1), .v_ones(ones_hold), .ones(top_ones), .s(top), .cout(wrap));
  // only the top slice gives its ones
  /* verilator lint_off PINCONNECTEMPTY */
  stile_seq_add6 u_low   (.clk(clk), .b(w_r[5:0]), .cin(1'b0), .st1(st1), .load(h0), .clr(clr),
                          .v(6'd0), .cmask(1'b1), .v_ones(7'd1), .ones(), .s(low), .cout(c_low));
  stile_seq_add6 u_mid   (.clk(clk), .b(w_mid), .cin(c_low), .st1(st1), .load(h1), .clr(clr),
                          .v(6'd0), .cmask(1'b1), .v_ones(7'd1), .ones(), .s(mid), .cout(c1));
  stile_seq_add6 u_mlow  (.clk(clk), .b(low), .cin(1'b0), .st1(st1), .load(h1), .clr(clr),
                          .v(6'd0), .cmask(1'b1), .v_ones(7'd1), .ones(), .s(mlow), .cout(c_mlow));
  stile_seq_add6 u_mhigh (.clk(clk), .b(mid), .cin(c_mlow), .st1(st1), .load(h2), .clr(clr),
                          .v(6'd0), .cmask(~h0), .v_ones(7'd1), .ones(), .s(mhigh), .cout(c2));
  /* verilator lint_on PINCONNECTEMPTY */

  // jump flag of index j against j - 1 (hold entry or exit, a kh change), in the first cycle
  logic       hdiff, khd_a, khd_b, jump0;
  always_ff @(posedge clk) begin
    hdiff <= h0 ^ h1;
    khd_a <= |(kh0[2:0] ^ kh1[2:0]);
    khd_b <= |(kh0[5:3] ^ kh1[5:3]);
    if (en_st2) jump0 <= hdiff | (h0 & (khd_a | khd_b));
  end

  // Q_j = top_j + c2_{j-2} in the second cycle: carries at st0, sum at st1. c2 is written as 0
  // when index j holds, and the top holds 63 - kh, so Q = 63 - kh in hold and in clear
  logic [6:0] inc;
  logic [6:0] q, q_prev;
  logic       q_wrap, q_jump;
  always_ff @(posedge clk) begin
    inc <= {7{c2}} & top_ones;
    if (en_q) begin
      q      <= {inc[6], top ^ inc[5:0]};
      q_prev <= q;
      q_wrap <= wrap;
      q_jump <= jump0;
    end
  end

  // p_j - 1 for the next index's jump rule, from q: zero prefixes in two steps, then the
  // difference at the next st1
  logic [2:0] z_lo;
  logic       z_hi3, z_hi4, z_5;
  logic [6:0] zero;
  logic [5:0] q_dec;
  logic       q_zero;
  always_ff @(posedge clk) begin
    z_lo  <= {~|q[2:0], ~|q[1:0], ~q[0]};
    z_hi3 <= ~q[3];
    z_hi4 <= ~|q[4:3];
    z_5   <= ~q[5];
    zero  <= {z_lo[2] & z_hi4 & z_5, z_lo[2] & z_hi4, z_lo[2] & z_hi3, z_lo, 1'b1};
    if (en_st1) begin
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
  logic [3:0] len_floor;
  assign step = 2'd1 + {1'b0, q_wrap} + {1'b0, q[6]} - {1'b0, q_prev[6]};
  always_ff @(posedge clk) begin
    len_floor <= 4'b0001 << step;
    if (en_st1) begin
      k_slot <= ~q_prev[5:0];   // K = 63 - p (design review D1)
      if (q_jump) len_slot <= ge ? 4'b0010 : 4'b0100;
      else        len_slot <= len_floor;
    end
  end

endmodule
