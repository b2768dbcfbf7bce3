// seq_reset: reset test of stile_seq in Icarus. Every flop starts unknown (X), every input is
// driven, rst_n is held low for RST_CLOCKS, and from then on every output bit is sampled at
// each clock for X or Z: through the off state, a start, running at a dithered word, code-hold
// entry and exit, a reset mid-cycle with en high, and a disable.
// Prints unknown_outputs = N (output bits found X or Z, summed over the samples).
`timescale 1ps / 1ps

module seq_reset;

  localparam int TCLK_PS = 1250;
  localparam int RST_CLOCKS = 12;   // the sequencer's reset pipe (10) and its clear flop, plus one

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic hold = 1'b0;
  logic [5:0] kh = 6'd17;
  logic [17:0] w = 18'd116508;
  wire pdbi, vari, lasti;
  wire [5:0] k;

  stile_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .hold(hold), .kh(kh), .w(w),
                 .pdbi(pdbi), .vari(vari), .lasti(lasti), .k(k));

  always #(TCLK_PS / 2) clk = ~clk;

  // sampled 100 ps after each rising edge, from the end of the reset on
  bit checking = 1'b0;
  int samples = 0, unknown = 0, first_bad = -1;
  wire [8:0] outs = {pdbi, vari, lasti, k};
  always @(posedge clk) begin
    #100;
    if (checking) begin
      for (int i = 0; i < 9; i++)
        if ($isunknown(outs[i])) begin
          unknown++;
          if (first_bad < 0) first_bad = samples;
        end
      samples++;
    end
  end

  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  initial begin
    clocks(RST_CLOCKS);
    checking = 1'b1;
    clocks(20);                 // off, reset still low
    rst_n = 1'b1;
    clocks(20);                 // off, out of reset
    en = 1'b1;
    clocks(200);                // start count and running at 180 MHz
    hold = 1'b1;
    clocks(60);                 // code-hold at kh = 17
    kh = 6'd63;
    clocks(60);
    hold = 1'b0;
    clocks(100);                // running again from the held phase
    rst_n = 1'b0;               // logic reset mid-run, en high
    clocks(30);
    rst_n = 1'b1;
    clocks(150);                // a fresh start
    en = 1'b0;
    clocks(30);                 // disable: the cycle finishes, then off
    $display("samples = %0d", samples);
    if (first_bad >= 0) $display("first unknown output at sample %0d", first_bad);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
