// karlrx_core: the slice's logic (architecture, sections 3 and 5).
// Clocks and reset:
//   wck    word clock from div4 (200 MHz), gated by clkdet's EN on whole cycles;
//   en     clkdet's EN: low holds the whole logic in reset (asserted at once,
//          released on the clock); it falls only when the forwarded clock has
//          stopped, so the codes' return to 0 then squeezes no edge in flight;
//   lclk   logic clock WCK/2 (100 MHz), exported; APB is synchronous to it.
// After each release of reset (power-up, every return of the clock) the training
// waits its start-up hold (register HOLD, default 1.28 us) before its first count,
// while the latch clock and the strobe line's duty loop settle (design review D4).
// Data: each lane's deserialiser byte Q[7:0] (Q0 earliest) is captured on WCK's
// falling edge and paired into 16-bit words (gearbox). Codes: strobe[5:0] and
// each lane's deskew[4:0] move at most one LSB a logic clock (code_slew), from
// the training or from the manual registers.
module karlrx_core #(
  parameter int NL = 8
) (
  input  logic                wck,
  input  logic                en,
  input  logic [NL-1:0][7:0]  q,
  output logic                lclk,
  output logic [5:0]          strobe,
  output logic [NL-1:0][4:0]  deskew,
  output logic                trained,
  output logic                timed_out,
  // APB (on lclk)
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic                pslverr
);
  // ---- reset from EN: asserted at once, released on the clock
  logic [1:0] rs_w;
  logic       rst_w_n;
  always_ff @(posedge wck or negedge en) begin
    if (!en) rs_w <= 2'b00;
    else     rs_w <= {rs_w[0], 1'b1};
  end
  assign rst_w_n = rs_w[1];

  // ---- logic clock WCK/2
  logic div;
  always_ff @(posedge wck or negedge rst_w_n) begin
    if (!rst_w_n) div <= 1'b0;
    else          div <= ~div;
  end
  assign lclk = div;

  logic [1:0] rs_l;
  logic       rst_n;
  always_ff @(posedge lclk or negedge en) begin
    if (!en) rs_l <= 2'b00;
    else     rs_l <= {rs_l[0], 1'b1};
  end
  assign rst_n = rs_l[1];

  // ---- data: capture, pair into words, register into the logic clock
  logic [NL-1:0][15:0] word_w, word_l, gen_w, word_c;
  gearbox #(.NL(NL)) u_gear (
    .wck(wck), .rst_n(rst_w_n), .phase(div), .q(q), .word(word_w)
  );
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) word_l <= '0;
    else        word_l <= word_w;
  end

  // ---- registers
  logic train_en, manual, loopback, restart, err_clear;
  logic [23:0] t_max;
  logic [15:0] hold;
  logic        holding;
  logic [5:0]  man_strobe, strobe_tgt, strobe_t;
  logic [NL-1:0][4:0] man_deskew, deskew_tgt, deskew_t;
  logic busy;
  logic [NL-1:0] flags;
  logic [7:0]  attempts;
  logic [10:0] d8, hw8;
  logic [NL-1:0][15:0] errcnt;
  logic [NL-1:0][10:0] win_l, win_r;
  logic [NL-1:0]       win_whole, fine_lk, fine_rk;
  logic [NL-1:0][4:0]  fine_l, fine_r;

  // ---- self-test source and checkers
  logic [15:0] gen;
  prbs7_gen u_gen (.clk(lclk), .rst_n(rst_n), .en(1'b1), .out(gen));
  assign gen_w = {NL{gen}};
  assign word_c = loopback ? gen_w : word_l;

  logic [NL-1:0]      err;
  logic [NL-1:0][6:0] hist;
  for (genvar i = 0; i < NL; i++) begin : g_chk
    prbs7_chk u_chk (
      .clk(lclk), .rst_n(rst_n), .word(word_c[i]), .clear(err_clear),
      .err(err[i]), .hist(hist[i]), .errcnt(errcnt[i])
    );
  end

  // ---- training
  logic [NL-1:0][15:0] word_d;     // words aligned with the checkers' outputs
  always_ff @(posedge lclk or negedge rst_n) begin
    if (!rst_n) word_d <= '0;
    else        word_d <= word_c;
  end

  logic settled;
  train_seq #(.NL(NL)) u_train (
    .clk(lclk), .rst_n(rst_n), .train_en(train_en && !manual), .restart(restart),
    .t_max(t_max), .hold(hold), .err(err), .word(word_d), .hist(hist), .settled(settled),
    .strobe_tgt(strobe_tgt), .deskew_tgt(deskew_tgt), .holding(holding), .busy(busy), .trained(trained),
    .timed_out(timed_out), .flags(flags), .attempts(attempts), .d8(d8), .hw8(hw8),
    .win_l(win_l), .win_r(win_r), .win_whole(win_whole), .fine_l(fine_l), .fine_r(fine_r),
    .fine_lk(fine_lk), .fine_rk(fine_rk)
  );

  // ---- codes: manual or trained, through the slew limiters
  assign strobe_t = manual ? man_strobe : strobe_tgt;
  always_comb for (int i = 0; i < NL; i++) deskew_t[i] = manual ? man_deskew[i] : deskew_tgt[i];

  logic [NL:0] at_t;
  code_slew #(.W(6)) u_slew_s (.clk(lclk), .rst_n(rst_n), .target(strobe_t), .code(strobe), .at_target(at_t[NL]));
  for (genvar i = 0; i < NL; i++) begin : g_slew
    code_slew #(.W(5)) u_slew_d (.clk(lclk), .rst_n(rst_n), .target(deskew_t[i]), .code(deskew[i]), .at_target(at_t[i]));
  end
  assign settled = &at_t;

  regs #(.NL(NL)) u_regs (
    .pclk(lclk), .presetn(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .train_en(train_en), .manual(manual), .loopback(loopback), .restart(restart),
    .err_clear(err_clear), .t_max(t_max), .hold(hold), .man_strobe(man_strobe), .man_deskew(man_deskew),
    .busy(busy), .holding(holding), .trained(trained), .timed_out(timed_out), .flags(flags), .attempts(attempts),
    .strobe(strobe), .deskew(deskew), .d8(d8), .hw8(hw8), .errcnt(errcnt),
    .win_l(win_l), .win_r(win_r), .win_whole(win_whole), .fine_l(fine_l), .fine_r(fine_r),
    .fine_lk(fine_lk), .fine_rk(fine_rk)
  );
endmodule
