// prbs7_chk: self-synchronising PRBS7 checker (x^7 + x^6 + 1) for one lane, 16 bits a cycle.
// Each received bit is predicted from the two received bits 6 and 7 back, so the
// checker locks to any phase of the sequence without a seed; one wrong bit gives
// up to three error flags. A stuck lane is a fixed point of that prediction (all
// zeros predicts zero), so a word of sixteen equal bits, which PRBS7 (longest run
// 7) never sends, counts as 16 errors: a lane stuck at 0 or at 1 always fails.
// hist, the last seven bits, is a state of the sequence: the training turns it
// into a position (prbs7_pos) to tell which bit a lane is sampling.
module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,      // word[0] earliest bit
  input  logic        clear,     // clears the error counter
  output logic        err,       // this word had an error or was stuck
  output logic [6:0]  hist,      // the last seven bits received, hist[6] the latest
  output logic [15:0] errcnt     // saturating error count since clear
);
  // The stream in order, seven bits of history first: r[k] = {word, hist}[k + 7],
  // so the bits 6 and 7 back of word[k] are {word, hist}[k + 1] and [k].
  logic [15:0] e;
  logic [4:0]  pop;
  logic        stuck;
  logic [4:0]  n_now;
  logic [16:0] sum;


  assign e     = word ^ {word[9:0], hist[6:1]} ^ {word[8:0], hist};
  assign pop   = 5'($countones(e));
  assign stuck = (word == 16'h0000) || (word == 16'hFFFF);
  assign n_now = stuck ? 5'd16 : pop;
  assign sum   = {1'b0, errcnt} + {12'd0, n_now};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist   <= 7'd0;
      err    <= 1'b1;            // nothing checked yet counts as failing
      errcnt <= 16'd0;
    end else begin
      hist   <= word[15:9];
      err    <= (n_now != 5'd0);
      errcnt <= clear ? 16'd0 : (sum[16] ? 16'hFFFF : sum[15:0]);
    end
  end
endmodule
