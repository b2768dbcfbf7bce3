// stile_seq_phase: the phase path of the stile-clock sequencer (architecture.md section 2).
//
// Per output cycle j it advances an 18-bit phase accumulator by W and a 12-bit MASH 1-1:
//   acc_j = acc_{j-1} + W (mod 2^18)             first MASH stage = acc[11:0], carry c1 into bit 12
//   s_j   = s_{j-1} + acc_j[11:0] (mod 2^12)     second stage, carry c2_j is the dither
//   P_j   = 64*(wraps up to j) + acc_j[17:12] + c2_j
// so P_j - j*W/4096 = (s_{j-1} - s_j)/4096 lies within +-1 LSB (T/64) and is first-order
// shaped. It hands the controller, one cycle ahead, the next cycle's DAC code and length:
//   p_n = P_n mod 64,   K_n = 63 - p_n,   L_n = 4 + floor(P_{n+1}/64) - floor(P_n/64)   (3..6)
//
// Timing: no carry chain is longer than 6 bits + carry-in. The controller pulses st0, st1, st2
// in the first three states of every output cycle (a cycle has at least three), and each
// 6-bit slice adds in its own state, carries held in flops between them:
//   st0: acc[5:0]   += W[5:0]                   Q_j  = acc_j[17:12] + c2_j   (7-bit increment)
//   st1: acc[11:6]  += W[11:6]  + ca            s[5:0]  += acc[5:0]           slot <- (K, L-1)
//   st2: acc[17:12] += W[17:12] + cb (-> wrap)  s[11:6] += acc[11:6] + cs  (-> c2)
// Index j is summed in output cycle c (st0..st2), becomes Q_j at st0 of cycle c+1, and
// (K_{j-1}, L_{j-1}) enters the slot at st1 of cycle c+1; the controller takes the slot when
// cycle c+2 opens. W is sampled (w_r) at st0 of cycle c, so it sets the period that starts with
// the edge of cycle c+2. Two priming passes during the start count fill the pipe (stile_seq.sv).
//
// clr (synchronous) returns every register to index 0: acc = 0, s = 0, Q_0 = 0, so the first
// cycle after a start has p_0 = 0 and no phase error.

`timescale 1ps / 1ps

module stile_seq_phase (
    input  logic        clk,
    input  logic        clr,       // synchronous clear to index 0 (sequencer off or reset)
    input  logic        st0,       // first state of an output cycle (or priming pass)
    input  logic        st1,       // second state
    input  logic        st2,       // third state
    input  logic [17:0] w_r,       // frequency word, registered
    output logic [5:0]  k_slot,    // DAC code 63 - p_n for the next cycle
    output logic [2:0]  lm1_slot   // L_n - 1 for the next cycle (2..5)
);

  // accumulator slices and their carries
  logic [5:0]  acc_a, acc_b, acc_c;
  logic        ca, cb, wrap;        // wrap: carry out of bit 17 (a 64-code wrap of P)
  logic [11:0] w_hi;                // W[17:6], taken at st0 so the three slices use one word
  // MASH second stage
  logic [5:0]  s_a, s_b;
  logic        cs, c2;
  // P modulo the wraps: Q = k + c2 (0..64), its bit 6 adds to floor(P/64)
  logic [6:0]  q_cur, q_prev;
  logic        wrap_d;              // wrap between index j-1 and j, aligned with q_cur

  // ---- code-hold multiplexer point ------------------------------------------------------
  // Code-hold is a later issue. Here {hold, kh} will select p: while hold is high the phase
  // entering Q is {1'b0, kh} instead of acc[17:12] + c2 (and the accumulator follows {kh, 0}).
  // L is computed once, below, from whatever this point selects. Rule for jumps (second
  // review, R5): on any jump (hold entry or exit, or a KH change) ignore the floor difference
  // and use L = 4 if p_{n+1} >= p_n - 1, otherwise L = 5; no period may be below
  // 4T - T/64 in any change of mode.
  logic        hold;
  logic [5:0]  kh;
  logic        jump;                // set for the L between two Q entries of different source
  assign hold = 1'b0;
  assign kh   = 6'd0;
  assign jump = 1'b0;

  logic [6:0] q_next;
  assign q_next = hold ? {1'b0, kh} : ({1'b0, acc_c} + {6'd0, c2});

  // L_{j-1} - 1 = 3 + wrap + Q_j[6] - Q_{j-1}[6]; on a jump 3 or 4 by the rule above
  logic [2:0] lm1_calc;
  assign lm1_calc = jump ? (({1'b0, q_cur[5:0]} + 7'd1 >= {1'b0, q_prev[5:0]}) ? 3'd3 : 3'd4)
                         : (3'd3 + {2'b0, wrap_d} + {2'b0, q_cur[6]} - {2'b0, q_prev[6]});

  always_ff @(posedge clk) begin
    if (clr) begin
      acc_a <= '0; acc_b <= '0; acc_c <= '0;
      ca <= 1'b0; cb <= 1'b0; wrap <= 1'b0;
      w_hi <= '0;
      s_a <= '0; s_b <= '0; cs <= 1'b0; c2 <= 1'b0;
      q_cur <= '0; q_prev <= '0; wrap_d <= 1'b0;
      k_slot <= '0; lm1_slot <= 3'd3;
    end else begin
      if (st0) begin
        {ca, acc_a} <= {1'b0, acc_a} + {1'b0, w_r[5:0]};
        w_hi        <= w_r[17:6];
        q_prev      <= q_cur;
        q_cur       <= q_next;
        wrap_d      <= wrap;
      end
      if (st1) begin
        {cb, acc_b} <= {1'b0, acc_b} + {1'b0, w_hi[5:0]} + {6'd0, ca};
        {cs, s_a}   <= {1'b0, s_a} + {1'b0, acc_a};
        k_slot      <= ~q_prev[5:0];          // K = 63 - p (design review D1)
        lm1_slot    <= lm1_calc;
      end
      if (st2) begin
        {wrap, acc_c} <= {1'b0, acc_c} + {1'b0, w_hi[11:6]} + {6'd0, cb};
        {c2, s_b}     <= {1'b0, s_b} + {1'b0, acc_b} + {6'd0, cs};
      end
    end
  end

endmodule
