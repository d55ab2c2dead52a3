// regs: APB register block, synchronous to the exported logic clock (WCK/2).
// With no forwarded clock there is no logic clock, so an APB access then waits
// (the integrator sees lclk stop; architecture, section 3). PREADY is always 1;
// an unmapped address answers PSLVERR.
//
//  0x00 CTRL     RW  [0] train_en (reset 1)  [1] manual codes  [2] loopback (checkers read
//                    prbs7_gen)  W1 pulses: [8] restart training  [9] clear error counts
//  0x04 STATUS   RO  [0] busy [1] trained [2] timed out [3] start-up hold running
//                    [15:8] flagged lanes [23:16] windows tried
//  0x08 STROBE   RO [5:0] strobe code now;  RW [13:8] manual strobe code
//  0x0C TIMEOUT  RW  [23:0] training time-out in logic cycles
//  0x10 TRAIN    RO  [10:0] deskew range in 1/8 strobe codes (measured)  [26:16] mean half-window, 1/8 strobe codes
//  0x14 HOLD     RW  [15:0] start-up hold in logic cycles (reset 128: 1.28 us at 100 MHz), counted from
//                    reset, which clkdet's EN gives at power-up and at every return of the clock;
//                    the training judges nothing before it ends (design review D4). Like every
//                    register it returns to its reset value when the clock stops, so the hold
//                    after a return of the clock is always the reset value's.
//  0x20+4i DESKEW_i  RO [4:0] lane i's deskew code now;  RW [12:8] manual deskew code
//  0x40+4i ERR_i     RO [15:0] lane i's error count (saturating)
//  0x60+4i WIN_i     RO lane i's window of the chosen bit on the joined sweep, 1/8 strobe codes:
//                    [10:0] left edge  [26:16] right edge  [31] both edges seen
//  0x80+4i FINE_i    RO lane i's re-found edges, deskew codes: [4:0] left  [12:8] right
//                    [16] left seen  [17] right seen
module regs #(
  parameter int NL = 8,
  parameter logic [23:0] T_DEFAULT = 24'd16384,
  parameter logic [15:0] HOLD_DEFAULT = 16'd128    // 1.28 us: at least 1 us after EN (D4)
) (
  input  logic                pclk,
  input  logic                presetn,
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic                pslverr,
  // control
  output logic                train_en,
  output logic                manual,
  output logic                loopback,
  output logic                restart,
  output logic                err_clear,
  output logic [23:0]         t_max,
  output logic [15:0]         hold,
  output logic [5:0]          man_strobe,
  output logic [NL-1:0][4:0]  man_deskew,
  // status
  input  logic                busy,
  input  logic                holding,
  input  logic                trained,
  input  logic                timed_out,
  input  logic [NL-1:0]       flags,
  input  logic [7:0]          attempts,
  input  logic [5:0]          strobe,
  input  logic [NL-1:0][4:0]  deskew,
  input  logic [10:0]         d8,
  input  logic [10:0]         hw8,
  input  logic [NL-1:0][15:0] errcnt,
  input  logic [NL-1:0][10:0] win_l,
  input  logic [NL-1:0][10:0] win_r,
  input  logic [NL-1:0]       win_whole,
  input  logic [NL-1:0][4:0]  fine_l,
  input  logic [NL-1:0][4:0]  fine_r,
  input  logic [NL-1:0]       fine_lk,
  input  logic [NL-1:0]       fine_rk
);
  logic wr;
  logic unused_pwdata;
  assign unused_pwdata = ^pwdata[31:24];   // no register holds these bits
  assign wr     = psel && penable && pwrite;
  assign pready = 1'b1;

  logic [2:0] lane;
  assign lane = paddr[4:2];

  logic [31:0] rd;
  logic        bad;
  always_comb begin
    rd  = 32'd0;
    bad = 1'b0;
    case (paddr[7:5])
      3'd0: case (paddr[4:0])
        5'h00: rd = {29'd0, loopback, manual, train_en};
        5'h04: rd = {8'd0, attempts, 8'(flags), 4'd0, holding, timed_out, trained, busy};
        5'h08: rd = {18'd0, man_strobe, 2'd0, strobe};
        5'h0C: rd = {8'd0, t_max};
        5'h10: rd = {5'd0, hw8, 5'd0, d8};
        5'h14: rd = {16'd0, hold};
        default: bad = 1'b1;
      endcase
      3'd1: rd = {19'd0, man_deskew[lane], 3'd0, deskew[lane]};
      3'd2: rd = {16'd0, errcnt[lane]};
      3'd3: rd = {win_whole[lane], 4'd0, win_r[lane], 5'd0, win_l[lane]};
      3'd4: rd = {14'd0, fine_rk[lane], fine_lk[lane], 3'd0, fine_r[lane], 3'd0, fine_l[lane]};
      default: bad = 1'b1;
    endcase
    if (paddr[1:0] != 2'b00) bad = 1'b1;
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      train_en   <= 1'b1;
      manual     <= 1'b0;
      loopback   <= 1'b0;
      restart    <= 1'b0;
      err_clear  <= 1'b0;
      t_max      <= T_DEFAULT;
      hold       <= HOLD_DEFAULT;
      man_strobe <= '0;
      man_deskew <= '0;
      prdata     <= '0;
      pslverr    <= 1'b0;
    end else begin
      restart   <= 1'b0;
      err_clear <= 1'b0;
      pslverr   <= 1'b0;
      if (psel && !penable) begin        // setup phase: data is ready in the access phase
        prdata  <= rd;
        pslverr <= bad;
      end
      if (wr && !bad) begin
        case (paddr[7:5])
          3'd0: case (paddr[4:0])
            5'h00: begin
              train_en  <= pwdata[0];
              manual    <= pwdata[1];
              loopback  <= pwdata[2];
              restart   <= pwdata[8];
              err_clear <= pwdata[9];
            end
            5'h08: man_strobe <= pwdata[13:8];
            5'h0C: t_max      <= pwdata[23:0];
            5'h14: hold       <= pwdata[15:0];
            default: ;
          endcase
          3'd1: man_deskew[lane] <= pwdata[12:8];
          default: ;
        endcase
      end
    end
  end
endmodule
