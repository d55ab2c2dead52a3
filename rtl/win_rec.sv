// win_rec: one lane's windows in the two strobe sweeps of train_seq.
// After each judged strobe code it follows the lane's run of passing codes; a run
// is one window of one bit (its label: the bit's sequence position less the free-
// running phase, mod 127). When the run ends (a failing code, another bit, or the
// sweep's last code) its first and last passing codes are written into the slot
// of its bit (label - base), for sweep A (deskew 0) or sweep B (deskew 31), with
// whether each edge was seen inside the sweep: the left edge when the run began
// after code 0, the right edge when it ended before code 63, so neither is stored.
// One read port gives the lane's entry of one slot for both sweeps.
module win_rec #(
  parameter int NSLOT = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      clear,     // a new pair of sweeps
  input  logic                      rec,       // one strobe code judged
  input  logic                      sweep,     // 0: A, 1: B
  input  logic [5:0]                code,
  input  logic                      pass,
  input  logic [6:0]                lbl,
  input  logic [6:0]                base,
  input  logic [$clog2(NSLOT)-1:0]  slot_p,
  output logic [14:0]               ra,        // {valid, left seen, right seen, first, last}
  output logic [14:0]               rb
);
  localparam int SW = $clog2(NSLOT);

  logic [NSLOT-1:0]       va, vb;    // slot holds a window
  logic [NSLOT-1:0][11:0] ta, tb;    // {first, last} passing code
  logic       run_on;
  logic [6:0] run_lbl;
  logic [5:0] run_st;

  function automatic logic [6:0] sub127(input logic [6:0] a, input logic [6:0] b);
    logic [7:0] t;
    t = {1'b0, a} + 8'd127 - {1'b0, b};
    if (t >= 8'd127) t = t - 8'd127;
    if (t >= 8'd127) t = t - 8'd127;
    return t[6:0];
  endfunction

  logic [6:0]    rel;
  logic          in_slots, close, open_run, close_last, open_last;
  logic [SW-1:0] sl_new, sl_old;
  logic [11:0]   w_old, w_new;
  logic          wr_old, wr_new;
  always_comb begin
    rel        = sub127(lbl, base);
    in_slots   = pass && (rel < 7'(NSLOT));
    sl_new     = rel[SW-1:0];
    sl_old     = SW'(sub127(run_lbl, base));
    close      = run_on && (!in_slots || lbl != run_lbl);          // ends before this code
    open_run   = in_slots && (!run_on || close);
    close_last = run_on && !close && code == 6'd63;                // still open at the last code
    open_last  = open_run && code == 6'd63;                        // opens at the last code
    w_old      = {run_st, close ? code - 6'd1 : code};
    w_new      = {code, code};
    wr_old     = rec && (close || close_last);
    wr_new     = rec && open_last;
  end

  logic [11:0] ea, eb;
  assign ea = ta[slot_p];
  assign eb = tb[slot_p];
  assign ra = {va[slot_p], ea[11:6] != 6'd0, ea[5:0] != 6'd63, ea};
  assign rb = {vb[slot_p], eb[11:6] != 6'd0, eb[5:0] != 6'd63, eb};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      va <= '0; vb <= '0; ta <= '0; tb <= '0;
      run_on <= 1'b0; run_lbl <= '0; run_st <= '0;
    end else if (clear) begin
      va <= '0; vb <= '0;
      run_on <= 1'b0;
    end else if (rec) begin
      for (int k = 0; k < NSLOT; k++) begin   // one enable and one data choice an entry
        if ((wr_old && sl_old == SW'(k)) || (wr_new && sl_new == SW'(k))) begin
          if (!sweep) begin va[k] <= 1'b1; ta[k] <= (wr_new && sl_new == SW'(k)) ? w_new : w_old; end
          else        begin vb[k] <= 1'b1; tb[k] <= (wr_new && sl_new == SW'(k)) ? w_new : w_old; end
        end
      end
      if (open_run) begin
        run_lbl <= lbl;
        run_st  <= code;
      end
      run_on <= (open_run && !open_last) || (run_on && !close && !close_last);
    end
  end
endmodule
