// gearbox: captures each lane's deserialiser byte Q[7:0] on WCK's falling edge
// (Q changes 0.3-1.5 ns after WCK rises) and pairs two bytes into one 16-bit word
// at the logic clock (WCK/2): word16 = {later byte, earlier byte}, so word[0] is
// the earliest bit. The pairing follows the logic clock's own divider flop
// (phase), the same for every lane, so lanes that deliver the same byte in the
// same word clock deliver the same word in the same logic cycle. A word is
// written on the falling WCK edge while the logic clock is high and is read on
// the next rising logic-clock edge, 1.5 WCK periods later.
module gearbox #(
  parameter int NL = 8
) (
  input  logic                wck,
  input  logic                rst_n,
  input  logic                phase,     // the logic clock's divider flop
  input  logic [NL-1:0][7:0]  q,
  output logic [NL-1:0][15:0] word
);
  logic [NL-1:0][7:0] early;

  always_ff @(negedge wck or negedge rst_n) begin
    if (!rst_n) begin
      early <= '0;
      word  <= '0;
    end else if (!phase) begin
      early <= q;
    end else begin
      for (int i = 0; i < NL; i++) word[i] <= {q[i], early[i]};
    end
  end
endmodule
