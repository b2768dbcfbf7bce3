// stile_seq_cosim: d_cosim wrapper of stile_seq for ngspice, one input vector and one output
// vector because vlnggen orders separate ports its own way. d_cosim maps the XSPICE instance's
// port list to the vector bits MSB first:
//   inputs  [clk rst_n en hold kh5 .. kh0 w17 .. w0]  = din[27:0]
//   outputs [pdbi vari lasti k5 .. k0]                = dout[8:0]
`timescale 1ps / 1ps

module stile_seq_cosim (
    input  wire [27:0] din,    // {clk, rst_n, en, hold, kh[5:0], w[17:0]}
    output wire [8:0]  dout    // {pdbi, vari, lasti, k[5:0]}
);
  stile_seq u_seq (
      .clk  (din[27]),
      .rst_n(din[26]),
      .en   (din[25]),
      .hold (din[24]),
      .kh   (din[23:18]),
      .w    (din[17:0]),
      .pdbi (dout[8]),
      .vari (dout[7]),
      .lasti(dout[6]),
      .k    (dout[5:0])
  );
endmodule
