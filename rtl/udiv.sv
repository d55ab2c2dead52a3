// udiv: sequential unsigned divider (restoring, one quotient bit a clock), shared
// by the training's few divisions (mean shift of the deskew sweep, step ratio,
// mean window width). A zero divisor gives an all-ones quotient.
module udiv #(
  parameter int WN = 20,
  parameter int WD = 12
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic [WN-1:0] num,
  input  logic [WD-1:0] den,
  output logic [WN-1:0] quo,
  output logic          done
);
  logic [WD-1:0]        rem;
  logic [WN-1:0]        n_sh;
  logic [WD-1:0]        d;
  logic [$clog2(WN+1)-1:0] cnt;
  logic                 run;
  logic [WD:0]          trial;

  assign trial = {rem, n_sh[WN-1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rem <= '0; n_sh <= '0; d <= '0; cnt <= '0; run <= 1'b0; quo <= '0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rem  <= '0;
        n_sh <= num;
        d    <= den;
        cnt  <= WN[$clog2(WN+1)-1:0];
        run  <= 1'b1;
        quo  <= '0;
      end else if (run) begin
        if (trial >= {1'b0, d}) begin
          rem <= WD'(trial - {1'b0, d});
          quo <= {quo[WN-2:0], 1'b1};
        end else begin
          rem <= trial[WD-1:0];
          quo <= {quo[WN-2:0], 1'b0};
        end
        n_sh <= {n_sh[WN-2:0], 1'b0};
        cnt  <= cnt - 1'b1;
        if (cnt == 1) begin
          run  <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end
endmodule
