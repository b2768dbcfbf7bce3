// stile_seq: the stile-clock sequencer (architecture.md section 2), one 800 MHz clock.
//
// Outputs are registered on clk, one state ahead: sc_drv retimes vari/lasti/pdbi on the next
// rising clk edge; k goes to latches transparent while the retimed VAR is low, so k changes
// only at the edge where vari rises and holds for the whole cycle.
//
// Output cycle (L = 3..6 states, L from stile_seq_phase):
//   state   0     1     2      3..L-2   L-1
//   vari    1     0     0      0        0       (VAR, CST, CST2, extra states)
//   lasti   0     0     0      0        1       (last state: RST in its second half)
//   L = 4 is VAR CST CST2 RST; a wrap adds a state before RST, a borrow drops CST2.
//
// Enable: en passes two flops. Off -> start: pdbi rises together with START_STATES states of
// vari = lasti = 1, k = 0 (the driver decodes VAR AND LAST as START: RST on, DAC dumped, OUT
// low), then one lead-in state vari = 0, lasti = 1 (the K latches open once before the first
// VAR; see notes/seq-k-latch-closed-after-start.md), then normal cycles from a VAR state.
// Disable (en low) or logic reset (rst_n low) finishes the current cycle, then pdbi drops with
// vari = lasti = 0 and k = 0. A start sequence is abandoned at once (OUT is held low there).
//
// Reset: rst_n passes a shift chain of RST_PIPE flops. Its second flop asks for a stop (the
// cycle finishes); when all RST_PIPE flops are 1 (rst_n low for RST_PIPE clocks) every
// register is cleared synchronously (through one more flop, 'hard'). That clear fires only
// after any cycle has finished (2 sync + at most 6 states < RST_PIPE) and makes every output
// a known 0 from any start state, X included: RST_PIPE + 2 clocks of rst_n low.

`timescale 1ps / 1ps

module stile_seq (
    input  logic        clk,      // 800 MHz state clock
    input  logic        rst_n,    // logic reset, active low (asynchronous pin, synchronised)
    input  logic        en,       // enable (asynchronous pin, synchronised)
    input  logic [17:0] w,        // frequency word: M = 4 + w / 2^18
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        hold,     // code-hold (taken in by the code-hold work, unused here)
    input  logic [5:0]  kh,       // code-hold's K (unused here)
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        pdbi,     // power-up request to sc_drv (retimed there to PDB)
    output logic        vari,     // VAR state, one state ahead
    output logic        lasti,    // last state of the cycle, one state ahead
    output logic [5:0]  k         // DAC code 63 - p, changes only with vari rising
);

  localparam int START_STATES = 24;  // 30 ns of START after pdbi rises (V_REF, bias settle)
  localparam int RST_PIPE     = 10;  // > 2 sync flops + the longest cycle (6 states)
  localparam int PRIME_FIRST  = 5;   // start count value of the first priming st0 (two passes)

  typedef enum logic [1:0] {S_OFF = 2'd0, S_START = 2'd1, S_RUN = 2'd2} mode_t;

  // ---- synchronisers -----------------------------------------------------------------
  logic [1:0]          en_s;
  logic [RST_PIPE-1:0] rst_p;
  logic [17:0]         w_r;
  always_ff @(posedge clk) begin
    en_s  <= {en_s[0], en};
    rst_p <= {rst_p[RST_PIPE-2:0], ~rst_n};
    w_r   <= w;
  end
  logic stop;
  assign stop = ~en_s[1] | rst_p[1];
  // the clears fan out to every flop: each starts from a flop of its own
  logic hard, phase_clr;
  always_ff @(posedge clk) hard <= &rst_p;

  // ---- controller --------------------------------------------------------------------
  mode_t      mode;
  logic [4:0] scnt;      // start count: START_STATES .. 1 = START, 0 = lead-in
  logic [2:0] rem;       // states left in the cycle after this one
  logic [2:0] st;        // one-hot st0/st1/st2 strobes to the phase path
  logic [5:0] k_slot;
  logic [2:0] lm1_slot;

  stile_seq_phase u_phase (
      .clk     (clk),
      .clr     (phase_clr),
      .st0     (st[0]),
      .st1     (st[1]),
      .st2     (st[2]),
      .w_r     (w_r),
      .k_slot  (k_slot),
      .lm1_slot(lm1_slot)
  );

  // the phase path is held at index 0 while the sequencer is off (one clock later)
  always_ff @(posedge clk) phase_clr <= hard | (mode == S_OFF);

  always_ff @(posedge clk) begin
    if (hard) begin
      mode <= S_OFF;
      scnt <= '0; rem <= '0; st <= '0;
      pdbi <= 1'b0; vari <= 1'b0; lasti <= 1'b0; k <= '0;
    end else begin
      case (mode)
        S_START: begin
          if (stop) begin
            mode <= S_OFF;
            st <= '0;
            pdbi <= 1'b0; vari <= 1'b0; lasti <= 1'b0; k <= '0;
          end else if (scnt == 5'd0) begin
            // lead-in done: the first VAR state
            mode <= S_RUN;
            rem  <= lm1_slot;
            st   <= 3'b001;
            vari <= 1'b1; lasti <= 1'b0; k <= k_slot;
          end else begin
            // priming passes: st0 at counts PRIME_FIRST and PRIME_FIRST - 3, st1/st2 follow
            scnt <= scnt - 5'd1;
            st   <= (scnt == 5'(PRIME_FIRST + 1) || scnt == 5'(PRIME_FIRST - 2)) ? 3'b001
                                                                                 : {st[1:0], 1'b0};
            vari <= (scnt != 5'd1);
            lasti <= 1'b1;
          end
        end
        S_RUN: begin
          if (rem == 3'd0) begin
            if (stop) begin
              mode <= S_OFF;
              st <= '0;
              pdbi <= 1'b0; vari <= 1'b0; lasti <= 1'b0; k <= '0;
            end else begin
              rem  <= lm1_slot;
              st   <= 3'b001;
              vari <= 1'b1; lasti <= 1'b0; k <= k_slot;
            end
          end else begin
            rem   <= rem - 3'd1;
            st    <= {st[1:0], 1'b0};
            vari  <= 1'b0;
            lasti <= (rem == 3'd1);
          end
        end
        default: begin  // S_OFF (and the unused code)
          mode <= S_OFF;
          scnt <= '0; rem <= '0; st <= '0;
          pdbi <= 1'b0; vari <= 1'b0; lasti <= 1'b0; k <= '0;
          if (!stop) begin
            mode <= S_START;
            scnt <= 5'(START_STATES);
            pdbi <= 1'b1; vari <= 1'b1; lasti <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
