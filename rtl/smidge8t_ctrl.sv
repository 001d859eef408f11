// Control block of the smidge8t macro. Address, data and the decoded read and write enables are
// registered on the rising edge of CLK, and one AWAKE flop follows the sleep handshake with the
// analog timer. The read and write wordline enables are the high phase of the delayed clock CLKD,
// gated by the kit's latch clock gates, and the precharge and write-driver enables combine those
// with the timer's dummy-wordline flags so that they release only after the wordline has fallen.

module smidge8t_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        SLEEP,
  input  logic        RE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        CLKD,
  input  logic        WAKE_DONE,
  input  logic        RWL_ACTIVE,
  input  logic        WWL_ACTIVE,
  output logic [3:0]  ADDR,
  output logic [15:0] DIN,
  output logic        RDEN,
  output logic        WREN,
  output logic        PRE_N,
  output logic        WPRE_N,
  output logic        WEN,
  output logic        FOOTER_ON,
  output logic        READY
);

  logic rd_q;
  logic wr_q;
  logic awake;
  logic rd_gate;
  logic wr_gate;
  logic rd_clk;
  logic wr_clk;
  logic footer_gate;
  logic read_precharge_n;
  logic write_precharge_n;
  logic write_driver_on;

  // Input registers
  // The clear gives the decoder and the write drivers known inputs after a reset with the clock
  // stopped. A reset must not fall while a wordline is open, because the cleared address would
  // then reach the rows before CLKD closes the clock gates.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      ADDR <= '0;
      DIN  <= '0;
      rd_q <= 1'b0;
      wr_q <= 1'b0;
    end else begin
      ADDR <= A;
      DIN  <= D;
      rd_q <= RE & ~WE;
      wr_q <= WE & ~RE;
    end
  end

  // Sleep state
  // SLEEP and WAKE_DONE are asynchronous to CLK and reach this flop with no synchronizer. A sample
  // near their edge moves wake or sleep entry by a cycle, and a metastable one has only the time
  // until CLKD rises to settle before it reaches the clock gates.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      awake <= 1'b0;
    else
      awake <= ~SLEEP & WAKE_DONE;
  end

  // The footer turns on as soon as SLEEP falls, with no clock needed.
  assign footer_gate = awake | ~SLEEP;

  // Wordline clock gates
  // Each gate enable comes one flop and one AND gate after CLK, about 0.25 ns at tt, while CLKD lags
  // CLK by about 0.9 ns. The latch therefore captures a settled enable while CLKD is still low.
  assign rd_gate = rd_q & awake;
  assign wr_gate = wr_q & awake;

  sky130_fd_sc_hd__dlclkp_1 rd_clock_gate (.CLK(CLKD), .GATE(rd_gate), .GCLK(rd_clk));
  sky130_fd_sc_hd__dlclkp_1 wr_clock_gate (.CLK(CLKD), .GATE(wr_gate), .GCLK(wr_clk));

  // Precharge and write driver enables
  // These take the clock gate outputs ahead of the RDEN and WREN drivers, so precharge starts to
  // release in parallel with the wordline enable instead of one buffer later.
  assign read_precharge_n  = ~footer_gate | rd_clk | RWL_ACTIVE;
  assign write_precharge_n = ~footer_gate | wr_clk | WWL_ACTIVE;
  assign write_driver_on   = wr_clk | WWL_ACTIVE;

  // Output drivers
  // READY gets a buffer of its own so that a load outside the macro does not slow AWAKE on its way
  // to the clock gate enables.
  sky130_fd_sc_hd__clkbuf_8 rden_driver      (.A(rd_clk),            .X(RDEN));
  sky130_fd_sc_hd__clkbuf_8 wren_driver      (.A(wr_clk),            .X(WREN));
  sky130_fd_sc_hd__buf_8    wen_driver       (.A(write_driver_on),   .X(WEN));
  sky130_fd_sc_hd__buf_4    pre_n_driver     (.A(read_precharge_n),  .X(PRE_N));
  sky130_fd_sc_hd__buf_4    wpre_n_driver    (.A(write_precharge_n), .X(WPRE_N));
  sky130_fd_sc_hd__buf_4    footer_on_driver (.A(footer_gate),       .X(FOOTER_ON));
  sky130_fd_sc_hd__buf_2    ready_driver     (.A(awake),             .X(READY));

endmodule
