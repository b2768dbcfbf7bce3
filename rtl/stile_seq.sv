// stile_seq: the stile-clock sequencer (the stile-clock design description, section 2), one 800 MHz
// clock. Outputs are registered one state ahead of sc_drv, which retimes vari, lasti and pdbi;
// k goes to latches that close when the retimed VAR rises.
// A cycle of L states sends vari in its first and lasti in its last. On en, pdbi rises with
// START_STATES states of vari = lasti = 1 (sc_drv's START), then a lead-in state with
// lasti = 1 alone, so the K latches open before the first VAR. Disable or a logic reset
// finishes the running cycle, then drops pdbi. rst_n low for RST_PIPE + 2 clocks clears the
// controller and the phase path from any state.
`timescale 1ps / 1ps

module stile_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        hold,
    input  logic [5:0]  kh,
    input  logic [17:0] w,
    output logic        pdbi,
    output logic        vari,
    output logic        lasti,
    output logic [5:0]  k
);

  localparam int START_STATES = 24;  // 30 ns for bias and V_REF to settle
  localparam int RST_PIPE     = 10;  // > 2 synchroniser flops + the longest cycle (6 states)

  // synchronisers; kh is taken when two samples agree
  logic [1:0]          en_s, hold_p;
  logic [RST_PIPE-1:0] rst_p;
  logic [17:0]         w_r;
  logic [5:0]          kh_p1, kh_p2, kh_p3, kh_s;
  logic                kh_eq_a, kh_eq_b;
  always_ff @(posedge clk) begin
    en_s    <= {en_s[0], en};
    hold_p  <= {hold_p[0], hold};
    rst_p   <= {rst_p[RST_PIPE-2:0], ~rst_n};
    w_r     <= w;
    kh_p1   <= kh;
    kh_p2   <= kh_p1;
    kh_p3   <= kh_p2;
    kh_eq_a <= kh_p1[2:0] == kh_p2[2:0];
    kh_eq_b <= kh_p1[5:3] == kh_p2[5:3];
    if (kh_eq_a & kh_eq_b) kh_s <= kh_p3;
  end

  // stop now, and at the next edge (from the synchronisers' first flops)
  logic stop, stop_next, hard;
  assign stop      = ~en_s[1] | rst_p[1];
  assign stop_next = ~en_s[0] | rst_p[0];
  always_ff @(posedge clk) hard <= &rst_p;

  // one-hot mode, start count (sc[i]: i states to the first VAR) and states left in the cycle
  logic                  m_off, m_start, m_run;
  logic [START_STATES:0] sc;
  logic [5:0]            left;
  logic [2:0]            st;
  logic                  open_next, phase_clr, snap;
  logic                  go, close_next, st0_next, clr_next, prime;
  // open_k is open_next for k alone (pdbi is high in every state that opens a cycle), and
  // clr_ctl is phase_clr for this block's own decodes (pdbi is high through the start count):
  // second flops that synthesis keeps apart
  logic                  open_k, clr_ctl;
  logic [5:0]            k_slot;
  logic [3:0]            len_slot;

  stile_seq_phase u_phase (
      .clk     (clk),
      .clr     (phase_clr),
      .snap    (snap),
      .st0     (st[0]),
      .st1     (st[1]),
      .st2     (st[2]),
      .w_r     (w_r),
      .hold_s  (hold_p[1]),
      .kh_s    (kh_s),
      .k_slot  (k_slot),
      .len_slot(len_slot)
  );

  // each event is decided one state early, from the stop the next edge will see: a cycle
  // opens (open_next) or the sequencer stops (close_next); go leaves the off state
  assign go       = m_off & ~stop;
  assign st0_next = open_next | prime;
  assign clr_next = hard | m_off | (clr_ctl & ~sc[11]);

  always_ff @(posedge clk) begin
    open_next  <= ~hard & ~close_next & ~stop_next & ((m_start & sc[1]) | (m_run & left[1]));
    open_k     <= ~hard & ~close_next & ~stop_next & pdbi
                  & ((m_start & sc[1]) | (m_run & left[1]));
    close_next <= ~hard & ~close_next & stop_next & (m_start | (m_run & left[1]));
  end

  always_ff @(posedge clk) begin
    m_off   <= hard | close_next | (m_off & stop);
    m_start <= ~hard & (go | (m_start & ~close_next & ~open_next));
    m_run   <= ~hard & (open_next | (m_run & ~close_next));
    pdbi    <= ~hard & (go | (pdbi & ~close_next));
    vari    <= ~hard & ~close_next & (open_next | go | (m_start & ~sc[1]));
    lasti   <= ~hard & ~close_next & (go | (m_start & ~open_next) | (m_run & left[1]));
    if (hard | close_next) k <= '0;
    else if (open_k)       k <= k_slot;

    // the start count; three priming passes of the phase path end with the lead-in, and the
    // path is held at index 0 until shortly before them
    sc[START_STATES] <= go;
    for (int i = 0; i < START_STATES; i++) sc[i] <= sc[i+1] & m_start;
    prime     <= sc[10] | sc[7] | sc[4];
    st        <= {st[1:0], st0_next};
    phase_clr <= clr_next;
    clr_ctl   <= hard | m_off | (clr_ctl & ~sc[11] & pdbi);
    snap      <= st0_next | clr_next;
    left      <= open_next ? {len_slot, 2'b00} : (left >> 1);
  end

endmodule
