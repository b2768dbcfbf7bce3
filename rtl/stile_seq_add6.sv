// stile_seq_add6: a 6-bit accumulator slice, s <= s + b + cin, as a three-state pipelined
// carry-lookahead adder. b and cin are read in the state before the write; the sum is written
// two states later, when wr_sum is high, or v is loaded when wr_load is high. The three steps
// run on every clock with no enable, so only the state and its carry hold between writes.
`timescale 1ps / 1ps

module stile_seq_add6 (
    input  logic       clk,
    input  logic [5:0] b,
    input  logic       cin,
    input  logic       wr_sum,    // write s + b + cin (b and cin as they were two states ago)
    input  logic       wr_load,   // write v, carry out 0
    input  logic [5:0] v,
    output logic [5:0] s,
    output logic       cout       // carry out of the last write
);

  // step 1: propagate and generate, then spans of 2 (g1, p1) and the propagate over 4 (p4)
  logic [5:0] p, g;
  logic [5:0] g1;
  logic [5:1] p1;
  logic [5:3] p4;
  logic [5:0] pa;
  logic       ca;
  assign p = s ^ b;
  assign g = s & b;
  always_ff @(posedge clk) begin
    g1[0] <= g[0] | (p[0] & cin);
    for (int i = 1; i < 6; i++) begin
      g1[i] <= g[i] | (p[i] & g[i-1]);
      p1[i] <= p[i] & p[i-1];
    end
    p4[3] <= &p[3:0];
    p4[4] <= &p[4:1];
    p4[5] <= &p[5:2];
    pa <= p;
    ca <= cin;
  end

  // step 2: spans of 4 (g2) and 8; c[i] is the carry into bit i
  logic [5:0] g2;
  logic [6:0] c;
  logic [5:0] pb;
  assign g2[0] = g1[0];
  assign g2[1] = g1[1] | (p1[1] & ca);
  assign g2[2] = g1[2] | (p1[2] & g1[0]);
  assign g2[3] = g1[3] | (p1[3] & g1[1]);
  assign g2[4] = g1[4] | (p1[4] & g1[2]);
  assign g2[5] = g1[5] | (p1[5] & g1[3]);
  always_ff @(posedge clk) begin
    c[0] <= ca;
    c[1] <= g2[0];
    c[2] <= g2[1];
    c[3] <= g2[2];
    c[4] <= g2[3] | (p4[3] & ca);
    c[5] <= g2[4] | (p4[4] & g2[0]);
    c[6] <= g2[5] | (p4[5] & g2[1]);
    pb <= pa;
  end

  // step 3: sum, or load
  always_ff @(posedge clk) begin
    if (wr_sum) begin
      s    <= pb ^ c[5:0];
      cout <= c[6];
    end else if (wr_load) begin
      s    <= v;
      cout <= 1'b0;
    end
  end

endmodule
