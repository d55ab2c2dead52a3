// Bench wrapper of karlrx_core for the cocotb lanes (tests/rtl/cocotb_karlrx.py).
// Bench code, not the product. The lanes' model gives two bytes a lane once a
// logic clock (q2[i] = {byte j+1, byte j}), right after the logic clock rises;
// the wrapper presents them as the deserialiser does, one byte a word clock,
// 1 ns after WCK rises (Q changes 0.3-1.5 ns after WCK). This halves the
// Python work per word, nothing else.
`timescale 1ps/1ps
module tb_karlrx (
  input  logic               wck,
  input  logic               en,
  input  logic [127:0]       q2,        // lane i: [16i+15:16i]
  output logic               lclk,
  output logic [5:0]         strobe,
  output logic [7:0][4:0]    deskew,
  output logic               trained,
  output logic               timed_out,
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  output logic               pready,
  output logic               pslverr
);
  logic [63:0] q;
  initial q = '0;
  always @(posedge wck) begin
    #1000;
    for (int i = 0; i < 8; i++) q[8*i +: 8] <= lclk ? q2[16*i +: 8] : q2[16*i+8 +: 8];
  end

  karlrx_core dut (
    .wck(wck), .en(en), .q(q), .lclk(lclk), .strobe(strobe), .deskew(deskew),
    .trained(trained), .timed_out(timed_out), .psel(psel), .penable(penable),
    .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
    .pready(pready), .pslverr(pslverr)
  );
endmodule
