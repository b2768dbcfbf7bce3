// model_run: runs stile_model at one word from reset, as the synth bench runs the transistors
// (reset released at 15 ns, EN at 17 ns, CLK rising at 0.3375 ns + n x 1.25 ns), and writes
// each OUT pulse as 'rise_ps fall_ps', counted from EN.
//   +params=FILE +word=W +pulses=N +out=FILE   [+hold=0|1 +kh=K]
// Prints lost_edges at the end; exits through $fatal on a missing plusarg or a stalled OUT.

`timescale 1ps / 1fs

module model_run;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic [17:0] w;
  logic        hold;
  logic [5:0]  kh;
  logic        out;

  stile_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .w    (w),
      .hold (hold),
      .kh   (kh),
      .out  (out)
  );

  localparam real T_EN = 17025.0;

  initial begin
    #337.5;
    forever begin
      clk = 1'b1;
      #625.0;
      clk = 1'b0;
      #625.0;
    end
  end

  int    word, pulses, hold_arg, kh_arg, fd, count;
  string path;
  real   rise;

  initial begin
    if (!$value$plusargs("word=%d", word)) $fatal(1, "model_run: no +word=W");
    if (!$value$plusargs("pulses=%d", pulses)) $fatal(1, "model_run: no +pulses=N");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model_run: no +out=FILE");
    if (!$value$plusargs("hold=%d", hold_arg)) hold_arg = 0;
    if (!$value$plusargs("kh=%d", kh_arg)) kh_arg = 0;
    w = word[17:0];
    hold = hold_arg[0];
    kh = kh_arg[5:0];
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model_run: cannot write %s", path);
    $fdisplay(fd, "# OUT pulses of stile_model, word %0d, ps from EN: rise fall", word);
    #15025.0 rst_n = 1'b1;
    #2000.0 en = 1'b1;
    count = 0;
    while (count < pulses) begin
      fork : wait_edge
        begin
          @(posedge out);
          rise = $realtime;
          @(negedge out);
          $fdisplay(fd, "%.4f %.4f", rise - T_EN, $realtime - T_EN);
          count++;
        end
        begin
          #100000.0;
          $fatal(1, "model_run: no OUT pulse for 100 ns after pulse %0d", count);
        end
      join_any
      disable wait_edge;
    end
    $fclose(fd);
    $display("lost_edges = %0d", dut.lost_edges);
    $finish;
  end

endmodule
