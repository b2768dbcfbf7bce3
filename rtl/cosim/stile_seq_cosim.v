// stile_seq_cosim: d_cosim wrapper of stile_seq for ngspice (built by rtl/Makefile, target cosim).
// One input vector and one output vector, because vlnggen orders separate ports its own way.
// d_cosim maps its port list to vector bits MSB first, so the XSPICE instance reads
//   inputs  [clk rst_n en w17 w16 ... w0]        = din[20:0]
//   outputs [pdbi vari lasti k5 k4 k3 k2 k1 k0]  = dout[8:0]
`timescale 1ps / 1ps

module stile_seq_cosim (
    input  wire [20:0] din,    // {clk, rst_n, en, w[17:0]}
    output wire [8:0]  dout    // {pdbi, vari, lasti, k[5:0]}
);
  stile_seq u_seq (
      .clk  (din[20]),
      .rst_n(din[19]),
      .en   (din[18]),
      .w    (din[17:0]),
      .hold (1'b0),
      .kh   (6'd0),
      .pdbi (dout[8]),
      .vari (dout[7]),
      .lasti(dout[6]),
      .k    (dout[5:0])
  );
endmodule
