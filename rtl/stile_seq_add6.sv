// stile_seq_add6: a 6-bit accumulator slice, s <= s + b + cin, as a three-state pipelined
// carry-lookahead adder. b and cin are read in the first state; two states later the sum is
// written, or v loaded when load is high. The steps run on every clock with no enable, so only
// the state and its carry hold between writes.
`timescale 1ps / 1ps

// kept as a block in synthesis, so that each slice keeps its own write strobes
(* keep_hierarchy *)
module stile_seq_add6 #(
    parameter bit ONES = 1'b0     // also give ones[i] = &s[i-1:0], from the carries
) (
    input  logic       clk,
    input  logic [5:0] b,
    input  logic       cin,
    input  logic       st1,       // the write comes in the next state
    input  logic       load,      // with st1: write v and a carry of 0 in place of the sum
    input  logic       clr,       // load v on every clock
    input  logic [5:0] v,
    input  logic       cmask,     // the carry out is written as c6 & cmask
    input  logic [6:0] v_ones,    // ones of v
    output logic [6:0] ones,      // with ONES: ones[i] = &s[i-1:0], ones[0] = 1
    output logic [5:0] s,
    output logic       cout       // carry out of the last write
);

  // step 1: generate and transmit (s | b, enough for the carries), spans of 2 (g1, t1) and
  // the transmit over 4 (t4); the sum's propagate s ^ b waits in a register
  logic [5:0] g, t;
  logic [5:0] g1;
  logic [5:1] t1;
  logic [5:3] t4;
  logic [5:0] pa;
  logic       ca;
  assign g = s & b;
  assign t = s | b;
  always_ff @(posedge clk) begin
    g1[0] <= g[0] | (t[0] & cin);
    for (int i = 1; i < 6; i++) begin
      g1[i] <= g[i] | (t[i] & g[i-1]);
      t1[i] <= t[i] & t[i-1];
    end
    t4[3] <= &t[3:0];
    t4[4] <= &t[4:1];
    t4[5] <= &t[5:2];
    pa <= s ^ b;
    ca <= cin;
  end

  // step 2: spans of 4 (g2) and 8; c[i] is the carry into bit i
  logic [5:0] g2;
  logic [6:0] c;
  logic [5:0] pb;
  assign g2[0] = g1[0];
  assign g2[1] = g1[1] | (t1[1] & ca);
  assign g2[2] = g1[2] | (t1[2] & g1[0]);
  assign g2[3] = g1[3] | (t1[3] & g1[1]);
  assign g2[4] = g1[4] | (t1[4] & g1[2]);
  assign g2[5] = g1[5] | (t1[5] & g1[3]);
  always_ff @(posedge clk) begin
    c[0] <= ca;
    c[1] <= g2[0];
    c[2] <= g2[1];
    c[3] <= g2[2];
    c[4] <= g2[3] | (t4[3] & ca);
    c[5] <= g2[4] | (t4[4] & g2[0]);
    c[6] <= g2[5] | (t4[5] & g2[1]);
    pb <= pa;
  end

  // step 3: sum, or load
  logic wr, wr_load;
  always_ff @(posedge clk) begin
    wr      <= st1 | clr;
    wr_load <= load | clr;
  end
  always_ff @(posedge clk) begin
    if (wr) begin
      s    <= wr_load ? v : pb ^ c[5:0];
      cout <= ~wr_load & c[6] & cmask;
    end
  end

  // ones of the new sum without its carries: the low i bits of s + b + cin are all ones when
  // bit 0 propagates against cin and each bit k propagates against the generate of bit k - 1
  generate
    if (ONES) begin : g_ones
      logic [5:0] e;
      logic [6:0] ones_c;
      always_ff @(posedge clk) begin
        e[0] <= (s[0] ^ b[0]) ^ cin;
        for (int k = 1; k < 6; k++) e[k] <= (s[k] ^ b[k]) ^ (s[k-1] & b[k-1]);
        ones_c <= {&e[5:0], &e[4:0], &e[3:0], &e[2:0], &e[1:0], e[0], 1'b1};
        if (wr) ones <= wr_load ? v_ones : ones_c;
      end
    end else begin : g_no_ones
      assign ones = 7'd1;
      /* verilator lint_off UNUSEDSIGNAL */
      logic unused_v_ones;
      assign unused_v_ones = ^v_ones;
      /* verilator lint_on UNUSEDSIGNAL */
    end
  endgenerate

endmodule
