// train_seq: strobe centring with per-lane deskew across eight lanes
// (architecture, section 5; design review R4, L5; second review, cases 1 and 4).
//
// The host sends in-phase PRBS7 on every lane. Every code setting is judged by
// each lane's checker over N_WORDS words after M_SETTLE settling words (counted
// once every code has reached its target through code_slew); a lane passes a
// setting when none of those words had an error or was stuck.
//
// 0. Start-up hold (design review D4; architecture, section 3): after reset,
//    which clkdet's EN gives at power-up and at every return of the forwarded
//    clock, nothing is judged for `hold` logic cycles (a register, default 128:
//    1.28 us at the 100 MHz logic clock), longer than the few hundred ns that
//    the latch clock driver's coupling and the strobe line's duty loop take to
//    settle from a static clock (the review's figures; no transistor run of that
//    start is built yet). The hold comes before the training's time-out count
//    starts. `holding` is high while it runs.
// 1. Sweep the strobe 0..63 with every deskew at 0 (sweep A), then again with
//    every deskew at 31 (sweep B). Each run of passing codes is one lane's window
//    of one bit; the bit is told by the data (the lane's sequence position less a
//    free-running phase, both mod 127), not by the window's order, so windows
//    are matched by bit. A and B are joined on one axis in 1/8 strobe codes:
//    A's code c at 8c, B's code c at 8c + D8, where D8, the deskew range in
//    strobe codes, is measured in place as the mean shift of the edges that both
//    sweeps saw (the same lane, the same bit).
// 2. Take the earliest bit whose window is whole (both edges seen) in the most
//    lanes, and set the strobe where the most lanes' window centres of that bit
//    lie within deskew reach (midpoint of the best run of strobe codes), so that a
//    lane beyond reach is the one that fails and is flagged (L5).
// 3. Coarse deskew from each centre through the measured ratio (31 / D8); then
//    both edges of each lane again: at strobe s - a the deskew sweeps 0..31 for
//    the left edge, at s + a it sweeps 31..0 for the right edge (a = the mean
//    half-window in strobe codes), and the deskew goes to the middle of the two
//    edges; the strobe offsets cancel when neither s - a nor s + a saturates,
//    and are converted through the measured ratio when one does.
// 4. Pass only when every lane is error-free and all lanes give the same word in
//    the same cycle for K_WORDS words; else try the next bit with a whole window
//    in as many lanes; when none is left, sweep again. After t_max cycles time
//    out, flagging the lanes that failed the last check (or, if no check was
//    reached, the lanes with no whole window), and return to that check's codes.
// All code arithmetic saturates. Built for NL = 8 lanes and NSLOT = 16 bit slots
// (the loop counter and the slot and lane indices are sized for them).
module train_seq #(
  parameter int NL         = 8,
  parameter int N_WORDS    = 8,
  parameter int M_SETTLE   = 4,
  parameter int K_WORDS    = 32,
  parameter int NSLOT      = 16,
  parameter int D8_DEFAULT = 128      // used only if no edge was seen by both sweeps
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 train_en,
  input  logic                 restart,
  input  logic [23:0]          t_max,
  input  logic [15:0]          hold,     // start-up hold, logic cycles after reset
  input  logic [NL-1:0]        err,
  input  logic [NL-1:0][15:0]  word,
  input  logic [NL-1:0][6:0]   hist,     // each checker's last seven bits, [6] the latest
  input  logic                 settled,
  output logic [5:0]           strobe_tgt,
  output logic [NL-1:0][4:0]   deskew_tgt,
  output logic                 holding,  // the start-up hold is running
  output logic                 busy,
  output logic                 trained,
  output logic                 timed_out,
  output logic [NL-1:0]        flags,
  output logic [7:0]           attempts,
  output logic [10:0]          d8,
  output logic [10:0]          hw8,
  output logic [NL-1:0][10:0]  win_l,
  output logic [NL-1:0][10:0]  win_r,
  output logic [NL-1:0]        win_whole,
  output logic [NL-1:0][4:0]   fine_l,
  output logic [NL-1:0][4:0]   fine_r,
  output logic [NL-1:0]        fine_lk,
  output logic [NL-1:0]        fine_rk
);
  localparam int SW = $clog2(NSLOT);
  localparam int LW = $clog2(NL);

  // ---------------------------------------------------------------- start-up hold
  // Counts logic cycles from reset until it reaches `hold`, then ends for good
  // (until the next reset: a later write of the register starts no new hold);
  // the training leaves S_IDLE only once it has ended.
  logic [15:0] hcnt;
  logic        hold_done;
  assign holding = !hold_done;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hcnt <= '0; hold_done <= 1'b0;
    end else if (!hold_done) begin
      if (hcnt >= hold) hold_done <= 1'b1;
      else              hcnt <= hcnt + 16'd1;
    end
  end

  // ---------------------------------------------------------------- phase, labels
  // ph advances 16 a cycle mod 127, as an in-phase lane's sequence position does,
  // so pos - ph is constant for a lane sampling a fixed bit: the bit's label.
  logic [6:0] ph;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)            ph <= 7'd0;
    else if (ph >= 7'd111) ph <= ph - 7'd111;
    else                   ph <= ph + 7'd16;
  end

  function automatic logic [6:0] sub127(input logic [6:0] a, input logic [6:0] b);
    logic [7:0] t;
    t = {1'b0, a} + 8'd127 - {1'b0, b};
    if (t >= 8'd127) t = t - 8'd127;
    if (t >= 8'd127) t = t - 8'd127;
    return t[6:0];
  endfunction

  // Sequence position of a 7-bit state (stream order, [6] the latest bit): the
  // number of steps from the all-ones state. The loop compares with constants
  // only, so it synthesises to a small ROM; it reads the measurement's snapshot,
  // which changes once a setting.
  function automatic logic [6:0] prbs7_pos(input logic [6:0] s);
    logic [6:0] st;
    logic [6:0] k;
    prbs7_pos = 7'd0;
    st = 7'h7F;
    k  = 7'd0;
    for (int i = 0; i < 127; i++) begin
      if (st == s) prbs7_pos = k;
      st = {st[1] ^ st[0], st[6:1]};
      k  = k + 7'd1;
    end
  endfunction

  function automatic logic [6:0] add127(input logic [6:0] a, input logic [6:0] b);
    logic [7:0] t;
    t = {1'b0, a} + {1'b0, b};
    if (t >= 8'd127) t = t - 8'd127;
    return t[6:0];
  endfunction

  // ---------------------------------------------------------------- word agreement
  // A lane agrees when its word equals the words of a strict majority of lanes
  // (itself included).
  function automatic logic [NL-1:0] agree(input logic [NL-1:0][15:0] w);
    logic [NL-1:0] a;
    for (int i = 0; i < NL; i++) begin
      int c;
      c = 0;
      for (int j = 0; j < NL; j++) if (w[j] == w[i]) c = c + 1;
      a[i] = (c > NL / 2);
    end
    return a;
  endfunction

  // ---------------------------------------------------------------- measurement
  typedef enum logic [2:0] {MS_IDLE, MS_SLEW, MS_SETTLE, MS_COUNT, MS_LABEL} mstate_t;
  mstate_t           ms;
  logic              meas_done;     // a setting judged (benches trace these)
  logic [NL-1:0]     meas_pass;
  logic [5:0]        mcnt;
  logic              meas_go;
  logic              meas_eq;
  logic [5:0]        meas_len;
  logic [NL-1:0]     mfail;
  logic [NL-1:0][6:0] mlbl;
  logic [NL-1:0][6:0] snap;      // the checkers' states at the last counted word
  logic [6:0]         snap_ph;
  logic [NL-1:0][6:0] snap_pos;
  always_comb for (int i = 0; i < NL; i++) snap_pos[i] = prbs7_pos(snap[i]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ms <= MS_IDLE; mcnt <= '0; mfail <= '0; mlbl <= '0; snap <= '0; snap_ph <= '0;
      meas_done <= 1'b0; meas_pass <= '0;
    end else begin
      meas_done <= 1'b0;
      case (ms)
        MS_IDLE:   if (meas_go) ms <= MS_SLEW;
        MS_SLEW:   if (settled) begin ms <= MS_SETTLE; mcnt <= 6'(M_SETTLE - 1); end
        MS_SETTLE: begin
          if (mcnt == 0) begin ms <= MS_COUNT; mcnt <= meas_len - 6'd1; mfail <= '0; end
          else mcnt <= mcnt - 6'd1;
        end
        MS_COUNT: begin
          logic [NL-1:0] mfail_next;
          mfail_next = mfail | err;
          if (meas_eq) mfail_next = mfail_next | ~agree(word);
          mfail <= mfail_next;
          if (mcnt == 0) begin
            ms        <= MS_LABEL;
            meas_pass <= ~mfail_next;
            snap      <= hist;
            snap_ph   <= ph;
          end else mcnt <= mcnt - 6'd1;
        end
        MS_LABEL: begin
          ms        <= MS_IDLE;
          meas_done <= 1'b1;
          for (int i = 0; i < NL; i++) mlbl[i] <= sub127(snap_pos[i], snap_ph);
        end
        default: ms <= MS_IDLE;
      endcase
      if (restart) ms <= MS_IDLE;
    end
  end

  // ---------------------------------------------------------------- window tables
  // Per lane and per bit slot (label - base), what sweep A and sweep B saw:
  // first and last passing code, whether each edge was seen (a failing code, or
  // another bit, on that side within the sweep).
  // (kept per lane in win_rec)

  // Joined edges of one lane's window in one slot, in 1/8 strobe codes; an edge
  // lies half a code outside the first and last passing codes.
  typedef struct packed {
    logic        lk;
    logic        rk;
    logic [10:0] xl;
    logic [10:0] xr;
  } jwin_t;

  function automatic jwin_t joined(input logic al, input logic [5:0] ast, input logic alk,
                                   input logic [5:0] aen, input logic ark,
                                   input logic bl, input logic [5:0] bst, input logic blk,
                                   input logic [5:0] ben, input logic brk,
                                   input logic [10:0] dd);
    jwin_t w;
    w.lk = 1'b0; w.rk = 1'b0; w.xl = '0; w.xr = '0;
    if (al && alk)      begin w.lk = 1'b1; w.xl = {2'b0, ast, 3'b0} - 11'd4; end
    else if (bl && blk) begin w.lk = 1'b1; w.xl = {2'b0, bst, 3'b0} + dd - 11'd4; end
    if (al && ark)      begin w.rk = 1'b1; w.xr = {2'b0, aen, 3'b0} + 11'd4; end
    else if (bl && brk) begin w.rk = 1'b1; w.xr = {2'b0, ben, 3'b0} + dd + 11'd4; end
    return w;
  endfunction


  // ---------------------------------------------------------------- main state
  typedef enum logic [4:0] {
    S_IDLE, S_INIT, S_SWP_GO, S_SWP_WAIT, S_DELTA, S_DSTART, S_DDIV, S_RDIV, S_COUNT,
    S_CAND, S_HWSTART, S_HWDIV, S_SSEARCH, S_COARSE, S_CORR, S_REF_GO, S_REF_WAIT,
    S_FINE, S_CHK_GO, S_CHK_WAIT, S_DONE, S_TOUT
  } state_t;
  state_t state;

  logic        sweep;           // 0: deskew 0 (A), 1: deskew 31 (B)
  logic [5:0]  code;            // strobe code in the sweeps, deskew code in refinement
  logic [6:0]  base;
  logic        base_valid;
  logic [23:0] tcnt;
  logic [6:0]  idx;
  logic [14:0] dsum;
  logic [8:0]  dn;
  logic [13:0] ratio;           // 31 * 4096 / D8: deskew codes per 1/8 strobe code, x4096
  logic [NSLOT-1:0][3:0] cnt;
  logic [3:0]  maxc;
  logic [SW:0] cand;            // current candidate slot; NSLOT = none yet
  logic [5:0]  s_ch, s_l, s_r, s_first, s_last;
  logic [3:0]  best;
  logic        s_run;
  logic [NL-1:0][4:0]  dco;     // coarse deskew
  logic [NL-1:0]       fl_seen, fr_seen;
  logic signed [15:0]  corr_l8, corr_r8, hwd8;
  logic        refr;            // refinement: 0 left edge, 1 right edge
  logic        chk_valid;       // a step-4 check was made: its codes
  logic [5:0]  chk_s;
  logic [NL-1:0][4:0] chk_d;

  // divider
  logic        dv_start, dv_done;
  logic [19:0] dv_num, dv_quo;
  logic [11:0] dv_den;
  udiv #(.WN(20), .WD(12)) u_div (
    .clk(clk), .rst_n(rst_n), .start(dv_start), .num(dv_num), .den(dv_den),
    .quo(dv_quo), .done(dv_done)
  );

  // label of the lowest passing lane, for the base
  logic [6:0] first_lbl;
  logic       any_pass;
  always_comb begin
    first_lbl = '0; any_pass = 1'b0;
    for (int i = NL - 1; i >= 0; i--) if (meas_pass[i]) begin first_lbl = mlbl[i]; any_pass = 1'b1; end
  end
  logic [6:0] base_now;
  assign base_now = base_valid ? base : sub127(first_lbl, 7'd4);

  // One read port into the tables: every lane's entry in one slot, the loop's
  // slot (idx) while counting and measuring the shift, else the candidate's.
  logic              port_idx;
  logic [SW-1:0]     slot_p;
  jwin_t [NL-1:0]    jw;
  logic  [NL-1:0]    whole;
  logic  [NL-1:0][10:0] ctr;    // window centre, 1/8 strobe codes
  logic  [NL-1:0]    pa_v, pa_lk, pa_rk, pb_v, pb_lk, pb_rk;
  logic  [NL-1:0][5:0] pa_st, pa_en, pb_st, pb_en;
  assign slot_p = port_idx ? idx[SW-1:0] : cand[SW-1:0];
  logic  [NL-1:0][14:0] ra, rb;
  logic              rec_clear, rec;
  assign rec_clear = (state == S_INIT);
  assign rec       = (state == S_SWP_WAIT) && meas_done;
  for (genvar i = 0; i < NL; i++) begin : g_rec
    win_rec #(.NSLOT(NSLOT)) u_rec (
      .clk(clk), .rst_n(rst_n), .clear(rec_clear), .rec(rec), .sweep(sweep), .code(code),
      .pass(meas_pass[i]), .lbl(mlbl[i]), .base(base_now), .slot_p(slot_p),
      .ra(ra[i]), .rb(rb[i])
    );
  end
  always_comb begin
    for (int i = 0; i < NL; i++) begin
      {pa_v[i], pa_lk[i], pa_rk[i], pa_st[i], pa_en[i]} = ra[i];
      {pb_v[i], pb_lk[i], pb_rk[i], pb_st[i], pb_en[i]} = rb[i];
      jw[i]    = joined(pa_v[i], pa_st[i], pa_lk[i], pa_en[i], pa_rk[i],
                        pb_v[i], pb_st[i], pb_lk[i], pb_en[i], pb_rk[i], d8);
      whole[i] = jw[i].lk && jw[i].rk && (jw[i].xr > jw[i].xl);
      ctr[i]   = 11'(({1'b0, jw[i].xl} + {1'b0, jw[i].xr}) >> 1);
    end
  end

  // whole windows in the slot, their summed width; edge shifts seen by both sweeps
  logic [3:0]  nwhole;
  logic [13:0] wsum;
  logic [10:0] dsum_slot;
  logic [4:0]  dn_slot;
  always_comb begin
    nwhole = '0; wsum = '0; dsum_slot = '0; dn_slot = '0;
    for (int i = 0; i < NL; i++) begin
      nwhole = nwhole + {3'b0, whole[i]};
      if (whole[i]) wsum = wsum + {3'b0, jw[i].xr - jw[i].xl};
      if (pa_v[i] && pb_v[i] && pa_lk[i] && pb_lk[i] && pa_st[i] > pb_st[i]) begin
        dsum_slot = dsum_slot + {5'b0, pa_st[i] - pb_st[i]}; dn_slot = dn_slot + 5'd1;
      end
      if (pa_v[i] && pb_v[i] && pa_rk[i] && pb_rk[i] && pa_en[i] > pb_en[i]) begin
        dsum_slot = dsum_slot + {5'b0, pa_en[i] - pb_en[i]}; dn_slot = dn_slot + 5'd1;
      end
    end
  end

  // next candidate: lowest slot after cand with the most whole windows
  logic [SW:0] next_cand;
  always_comb begin
    next_cand = (SW+1)'(NSLOT);
    for (int s = NSLOT - 1; s >= 0; s--) begin
      if ((cand == (SW+1)'(NSLOT) || (SW+1)'(s) > cand) && cnt[s] == maxc && maxc != 0)
        next_cand = (SW+1)'(s);
    end
  end

  // lanes whose candidate centre lies within deskew reach of strobe code idx
  logic [3:0] nreach;
  always_comb begin
    nreach = '0;
    for (int i = 0; i < NL; i++) begin
      if (whole[i] && ctr[i] >= {2'b0, idx[5:0], 3'b0} &&
          {1'b0, ctr[i]} <= {3'b0, idx[5:0], 3'b0} + {1'b0, d8})
        nreach = nreach + 4'd1;
    end
  end

  // per-lane coarse deskew (lane idx): centre from both edges, or one edge and the
  // mean half-window; converted through the measured ratio, rounded, saturated
  logic [LW-1:0]      lane_i;
  logic signed [13:0] c_rel;      // centre less 8 * s_ch, 1/8 strobe codes
  logic               c_none;
  logic signed [29:0] c_prod;
  logic signed [17:0] c_dq;
  logic [4:0]         c_code;
  assign lane_i = idx[LW-1:0];
  always_comb begin
    c_none = 1'b0;
    if (whole[lane_i])      c_rel = $signed({3'b0, ctr[lane_i]}) - $signed({5'b0, s_ch, 3'b0});
    else if (jw[lane_i].lk) c_rel = $signed({3'b0, jw[lane_i].xl}) + $signed({3'b0, hw8}) - $signed({5'b0, s_ch, 3'b0});
    else if (jw[lane_i].rk) c_rel = $signed({3'b0, jw[lane_i].xr}) - $signed({3'b0, hw8}) - $signed({5'b0, s_ch, 3'b0});
    else begin c_rel = '0; c_none = 1'b1; end
    c_prod = c_rel * $signed({1'b0, ratio}) + 30'sd2048;
    c_dq   = 18'(c_prod >>> 12);
    if (c_none)             c_code = 5'd16;
    else if (c_dq < 0)      c_code = 5'd0;
    else if (c_dq > 31)     c_code = 5'd31;
    else                    c_code = c_dq[4:0];
  end

  // fine deskew of lane idx from the re-found edges, 1/8 deskew codes
  logic signed [15:0] f_l8, f_r8, f_c8, f_q;
  logic [4:0]         f_code;
  always_comb begin
    f_l8 = $signed({8'b0, fine_l[lane_i], 3'b0}) - 16'sd4 - corr_l8;
    f_r8 = $signed({8'b0, fine_r[lane_i], 3'b0}) + 16'sd4 + corr_r8;
    if (fine_lk[lane_i] && fine_rk[lane_i] && f_r8 > f_l8) f_c8 = (f_l8 + f_r8) >>> 1;
    else if (fine_lk[lane_i])                              f_c8 = f_l8 + hwd8;
    else if (fine_rk[lane_i])                              f_c8 = f_r8 - hwd8;
    else                                                   f_c8 = $signed({8'b0, dco[lane_i], 3'b0});
    f_q = (f_c8 + 16'sd4) >>> 3;
    if (f_q < 0)       f_code = 5'd0;
    else if (f_q > 31) f_code = 5'd31;
    else               f_code = f_q[4:0];
  end

  logic [6:0] lbl_c;              // label of the candidate bit
  assign lbl_c = add127(base, {{(7-SW){1'b0}}, cand[SW-1:0]});


  logic [5:0] a_strobe;          // mean half-window, strobe codes
  assign a_strobe = 6'((hw8 + 11'd4) >> 3);

  logic [NL-1:0] nowhole_any;    // lanes with no whole window in any slot (during S_COUNT)
  assign port_idx = (state == S_DELTA) || (state == S_COUNT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE; sweep <= 1'b0; code <= '0; base <= '0; base_valid <= 1'b0;
      tcnt <= '0; idx <= '0; dsum <= '0; dn <= '0; ratio <= '0; cnt <= '0; maxc <= '0;
      cand <= (SW+1)'(NSLOT); s_ch <= '0; s_l <= '0; s_r <= '0; s_first <= '0; s_last <= '0;
      best <= '0; s_run <= 1'b0; dco <= '0; fl_seen <= '0; fr_seen <= '0;
      corr_l8 <= '0; corr_r8 <= '0; hwd8 <= '0; refr <= 1'b0;
      chk_valid <= 1'b0; chk_s <= '0; chk_d <= '0;
      strobe_tgt <= '0; deskew_tgt <= '0; busy <= 1'b0; trained <= 1'b0; timed_out <= 1'b0;
      flags <= '0; attempts <= '0; d8 <= 11'(D8_DEFAULT); hw8 <= '0;
      win_l <= '0; win_r <= '0; win_whole <= '0;
      fine_l <= '0; fine_r <= '0; fine_lk <= '0; fine_rk <= '0;
      meas_go <= 1'b0; meas_eq <= 1'b0; meas_len <= 6'(N_WORDS);
      dv_start <= 1'b0; dv_num <= '0; dv_den <= '0; nowhole_any <= '0;
    end else begin
      meas_go  <= 1'b0;
      dv_start <= 1'b0;
      if (busy) tcnt <= tcnt + 24'd1;

      case (state)
        S_IDLE: begin
          busy <= 1'b0;
          if (train_en && !trained && !timed_out && !holding) begin
            busy <= 1'b1; tcnt <= '0; attempts <= '0; flags <= '1; chk_valid <= 1'b0;
            state <= S_INIT;
          end
        end

        S_INIT: begin
          base_valid <= 1'b0;
          cand <= (SW+1)'(NSLOT);
          sweep <= 1'b0; code <= '0; strobe_tgt <= '0;
          for (int i = 0; i < NL; i++) deskew_tgt[i] <= 5'd0;
          state <= S_SWP_GO;
        end

        // ---- step 1: the two strobe sweeps
        S_SWP_GO: begin
          meas_go <= 1'b1; meas_eq <= 1'b0; meas_len <= 6'(N_WORDS);
          state <= S_SWP_WAIT;
        end
        S_SWP_WAIT: if (meas_done) begin
          if (any_pass && !base_valid) begin base <= base_now; base_valid <= 1'b1; end
          if (code == 6'd63) begin
            if (!sweep) begin
              sweep <= 1'b1; code <= '0; strobe_tgt <= '0;
              for (int i = 0; i < NL; i++) deskew_tgt[i] <= 5'd31;
              state <= S_SWP_GO;
            end else begin
              idx <= '0; dsum <= '0; dn <= '0;
              state <= S_DELTA;
            end
          end else begin
            code <= code + 6'd1; strobe_tgt <= code + 6'd1;
            state <= S_SWP_GO;
          end
        end

        // ---- joining: mean shift of the edges both sweeps saw
        S_DELTA: begin
          dsum <= dsum + {4'b0, dsum_slot};
          dn   <= dn + {4'b0, dn_slot};
          if (idx == 7'(NSLOT - 1)) state <= S_DSTART;
          idx <= idx + 7'd1;
        end
        S_DSTART: begin
          state <= S_DDIV;
          if (dn != 0) begin
            dv_start <= 1'b1;
            dv_num   <= 20'({dsum, 3'b0}) + 20'(dn >> 1);
            dv_den   <= 12'(dn);
          end
        end
        S_DDIV: begin
          if (dn == 0 || dv_done) begin
            logic [10:0] dnew;
            if (dn == 0)                  dnew = 11'(D8_DEFAULT);
            else if (dv_quo > 20'd2047)   dnew = 11'd2047;
            else if (dv_quo < 20'd8)      dnew = 11'd8;
            else                          dnew = dv_quo[10:0];
            d8 <= dnew;
            dv_start <= 1'b1;
            dv_num   <= 20'd126976 + 20'(dnew >> 1);   // 31 * 4096, rounded
            dv_den   <= {1'b0, dnew};
            state    <= S_RDIV;
          end
        end
        S_RDIV: if (dv_done) begin
          ratio <= (dv_quo > 20'd16383) ? 14'd16383 : dv_quo[13:0];
          idx <= '0; maxc <= '0; nowhole_any <= '1;
          state <= S_COUNT;
        end

        // ---- step 2: whole windows per bit
        S_COUNT: begin
          cnt[idx[SW-1:0]] <= nwhole;
          if (nwhole > maxc) maxc <= nwhole;
          nowhole_any <= nowhole_any & ~whole;
          if (idx == 7'(NSLOT - 1)) state <= S_CAND;
          idx <= idx + 7'd1;
        end
        S_CAND: begin
          if (next_cand == (SW+1)'(NSLOT)) begin
            // no further bit: if nothing was whole anywhere, flag the lanes without a window
            if (maxc == 0) flags <= nowhole_any;
            state <= S_INIT;
          end else begin
            cand     <= next_cand;
            attempts <= (attempts == 8'hFF) ? attempts : attempts + 8'd1;
            state    <= S_HWSTART;
          end
        end
        S_HWSTART: begin                 // the port reads the new candidate now
          dv_start <= 1'b1;
          dv_num   <= 20'(wsum);
          dv_den   <= 12'({nwhole, 1'b0});
          state    <= S_HWDIV;
        end
        S_HWDIV: if (dv_done) begin
          hw8 <= (dv_quo > 20'd2047) ? 11'd2047 : dv_quo[10:0];
          idx <= '0; best <= '0; s_run <= 1'b0; s_first <= '0; s_last <= '0;
          state <= S_SSEARCH;
        end
        S_SSEARCH: begin
          if (nreach > best) begin
            best <= nreach; s_first <= idx[5:0]; s_last <= idx[5:0]; s_run <= 1'b1;
          end else if (nreach == best && s_run) begin
            s_last <= idx[5:0];
          end else begin
            s_run <= 1'b0;
          end
          if (idx == 7'd63) begin
            state <= S_COARSE;
            idx   <= '0;
          end else idx <= idx + 7'd1;
          if (idx == 7'd0) begin
            for (int i = 0; i < NL; i++) begin
              win_l[i] <= jw[i].xl; win_r[i] <= jw[i].xr; win_whole[i] <= whole[i];
            end
          end
        end

        // ---- step 3: coarse deskew, then both edges again
        S_COARSE: begin
          if (idx == 7'd0) begin
            logic [6:0] smid;
            logic [6:0] sr;
            smid = ({1'b0, s_first} + {1'b0, s_last}) >> 1;
            sr   = smid + {1'b0, a_strobe};
            s_ch <= smid[5:0];
            s_l  <= (smid[5:0] >= a_strobe) ? smid[5:0] - a_strobe : 6'd0;
            s_r  <= (sr > 7'd63) ? 6'd63 : sr[5:0];
            idx  <= 7'd1;
          end else begin
            dco[lane_i] <= c_code;      // lane_i = idx[2:0]: lanes 1..7, then 0 at idx 8
            idx <= idx + 7'd1;
            if (idx == 7'(NL)) state <= S_CORR;
          end
        end
        S_CORR: begin
          logic [24:0] pl, pr, ph8;      // unsigned: both factors are >= 0
          pl  = 25'({s_ch - s_l, 3'b0}) * 25'(ratio);
          pr  = 25'({s_r - s_ch, 3'b0}) * 25'(ratio);
          ph8 = 25'(hw8) * 25'(ratio);
          corr_l8 <= $signed(16'((pl + 25'd256) >> 9));
          corr_r8 <= $signed(16'((pr + 25'd256) >> 9));
          hwd8    <= $signed(16'((ph8 + 25'd256) >> 9));
          fl_seen <= '0; fr_seen <= '0; fine_lk <= '0; fine_rk <= '0;
          refr <= 1'b0; code <= '0;
          strobe_tgt <= s_l;
          for (int i = 0; i < NL; i++) deskew_tgt[i] <= 5'd0;
          state <= S_REF_GO;
        end
        S_REF_GO: begin
          meas_go <= 1'b1; meas_eq <= 1'b0; meas_len <= 6'(N_WORDS);
          state <= S_REF_WAIT;
        end
        S_REF_WAIT: if (meas_done) begin
          for (int i = 0; i < NL; i++) begin
            if (meas_pass[i] && mlbl[i] == lbl_c) begin
              if (!refr && !fl_seen[i]) begin
                fl_seen[i] <= 1'b1; fine_l[i] <= code[4:0]; fine_lk[i] <= (code != 6'd0);
              end
              if (refr && !fr_seen[i]) begin
                fr_seen[i] <= 1'b1; fine_r[i] <= code[4:0]; fine_rk[i] <= (code != 6'd31);
              end
            end
          end
          if (!refr) begin
            if (code == 6'd31) begin
              refr <= 1'b1; strobe_tgt <= s_r;          // deskew stays at 31, sweeps down
            end else begin
              code <= code + 6'd1;
              for (int i = 0; i < NL; i++) deskew_tgt[i] <= code[4:0] + 5'd1;
            end
            state <= S_REF_GO;
          end else begin
            if (code == 6'd0) begin
              idx <= '0; state <= S_FINE;
            end else begin
              code <= code - 6'd1;
              for (int i = 0; i < NL; i++) deskew_tgt[i] <= code[4:0] - 5'd1;
              state <= S_REF_GO;
            end
          end
        end
        S_FINE: begin
          deskew_tgt[lane_i] <= f_code;
          if (idx == 7'(NL - 1)) begin
            strobe_tgt <= s_ch;
            state <= S_CHK_GO;
          end
          idx <= idx + 7'd1;
        end

        // ---- step 4: every lane error-free, every word the same, K words
        S_CHK_GO: begin
          chk_valid <= 1'b1; chk_s <= strobe_tgt; chk_d <= deskew_tgt;
          meas_go <= 1'b1; meas_eq <= 1'b1; meas_len <= 6'(K_WORDS);
          state <= S_CHK_WAIT;
        end
        S_CHK_WAIT: if (meas_done) begin
          flags <= ~meas_pass;
          if (&meas_pass) begin
            trained <= 1'b1; busy <= 1'b0; state <= S_DONE;
          end else begin
            state <= S_CAND;
          end
        end

        S_DONE: busy <= 1'b0;
        S_TOUT: busy <= 1'b0;
        default: state <= S_IDLE;
      endcase

      if (busy && tcnt >= t_max && state != S_DONE) begin
        timed_out <= 1'b1; busy <= 1'b0; state <= S_TOUT;
        if (chk_valid) begin              // back to the last checked codes: the lanes
          strobe_tgt <= chk_s;            // that passed that check keep working
          deskew_tgt <= chk_d;
        end
      end
      if (restart) begin
        trained <= 1'b0; timed_out <= 1'b0; busy <= 1'b0; state <= S_IDLE;
      end
    end
  end

endmodule
