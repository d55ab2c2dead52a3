// prbs7_gen: PRBS7 generator, x^7 + x^6 + 1, 16 bits a cycle (self-test source).
// Bit order: out[0] is the earliest bit of the word, as in the gearbox's word16.
// x[n] = x[n-6] ^ x[n-7], the same recursion the checker uses.
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  output logic [15:0] out
);
  // stream in order, state first: x[k] = st[k + 7] = st[k + 1] ^ st[k]
  logic [6:0]  g;                // the last seven bits sent, g[6] the latest
  logic [15:0] nx;

  // the next sixteen bits after state s
  function automatic logic [15:0] next16(input logic [6:0] s);
    logic [22:0] v;
    v = {16'd0, s};
    for (int k = 7; k < 23; k++) v[k] = v[k - 6] ^ v[k - 7];
    return v[22:7];
  endfunction

  assign nx = next16(g);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g   <= 7'h7F;             // any non-zero seed
      out <= 16'h0000;
    end else if (en) begin
      g   <= nx[15:9];
      out <= nx;
    end
  end
endmodule
