// code_slew: a delay code that moves at most one LSB a clock toward its target.
// Clocked by the logic clock (WCK/2), so a code moves at most one LSB every two
// word clocks: no edge in flight is squeezed by more than one step and WCK never
// shows a runt (design review R6). Manual codes pass through here too.
module code_slew #(
  parameter int W = 6
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] target,
  output logic [W-1:0] code,
  output logic         at_target
);
  assign at_target = (code == target);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)               code <= '0;
    else if (code < target)   code <= code + 1'b1;
    else if (code > target)   code <= code - 1'b1;
  end
endmodule
