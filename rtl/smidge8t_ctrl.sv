// Control block of the smidge8t macro. A hand-placed clock root clocks the address and data
// registers, the AWAKE flop of the sleep handshake, the read and write enable latches and, through
// CLKT, the analog timer. The wordline enables are the high phase of the timer's delayed clock
// CLKD through the kit's clock gates, and the precharges and write drivers release only after the
// timer's dummy-wordline flags have fallen.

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
  output logic        READY,
  output logic        CLKT
);

  logic clk_root;
  logic awake;
  logic rd_next;
  logic wr_next;
  logic rd_gate;
  logic wr_gate;
  logic rd_clk;
  logic wr_clk;
  logic footer_gate;
  logic read_idle;
  logic write_idle;
  logic write_driver_on;

  // Clock root
  // One kit clock buffer drives every register and, through CLKT, the timer, so CLKD follows the
  // registers' own clock. A synthesised tree would put its insertion delay, about 0.5 ns at ss,
  // ahead of the registers only and eat the timer's margin. Twenty-one registers, two latches and
  // the timer's first gate, with the wire of a 50 um block, are about 60 fF, which a clkbuf_16
  // drives with a 0.15 ns edge at the slow corner.
  sky130_fd_sc_hd__clkbuf_16 clock_root (.A(CLK), .X(clk_root));
  assign CLKT = clk_root;

  // Input registers
  // The clear gives the decoder and the write drivers known inputs after a reset with the clock
  // stopped. A reset must not fall while a wordline is open, because the cleared address would
  // then reach the rows before CLKD closes the clock gates.
  always_ff @(posedge clk_root or negedge RST_N) begin
    if (!RST_N) begin
      ADDR <= '0;
      DIN  <= '0;
    end else begin
      ADDR <= A;
      DIN  <= D;
    end
  end

  // Sleep state
  // SLEEP and WAKE_DONE are asynchronous to CLK and reach this flop and the enable latches below
  // with no synchronizer. A sample near their edge moves wake or sleep entry by a cycle, and a
  // metastable enable latch has only the time until CLKD rises to settle before its clock gate
  // closes.
  always_ff @(posedge clk_root or negedge RST_N) begin
    if (!RST_N)
      awake <= 1'b0;
    else
      awake <= ~SLEEP & WAKE_DONE;
  end

  // Wordline clock gates
  // An access needs its enable and the sleep handshake at the same rising edge, which is what
  // rd_q & AWAKE gave from two flops. Here the enable is decoded from the pins by a hand-placed
  // AND4 and held by a latch that is open while the clock is low and closes at its rising edge.
  // The pins settle before that edge, so the latch output is settled when the edge comes, and the
  // clock gate, open while CLKD is low, sees it with no clock-to-output delay. A flop and an AND
  // gate took about 1.2 ns at the slow Liberty corner, longer than CLKD's lag. WAKE_DONE is the
  // last pin to settle, 0.8 ns before the edge when SLEEP falls exactly t_WS ahead of it at ss,
  // and the mapped NOR4 left it 4 ps of the latch's setup there. The clock gate is shut while
  // CLKD is high, so nothing the latch passes during the clock's low phase reaches a wordline.
  // A reset clears both latches.
  sky130_fd_sc_hd__and4bb_2 rd_next_gate (.A_N(WE), .B_N(SLEEP), .C(RE), .D(WAKE_DONE), .X(rd_next));
  sky130_fd_sc_hd__and4bb_2 wr_next_gate (.A_N(RE), .B_N(SLEEP), .C(WE), .D(WAKE_DONE), .X(wr_next));

  sky130_fd_sc_hd__dlrtn_1 rd_enable_latch (.D(rd_next), .GATE_N(clk_root), .RESET_B(RST_N), .Q(rd_gate));
  sky130_fd_sc_hd__dlrtn_1 wr_enable_latch (.D(wr_next), .GATE_N(clk_root), .RESET_B(RST_N), .Q(wr_gate));

  sky130_fd_sc_hd__dlclkp_1 rd_clock_gate (.CLK(CLKD), .GATE(rd_gate), .GCLK(rd_clk));
  sky130_fd_sc_hd__dlclkp_1 wr_clock_gate (.CLK(CLKD), .GATE(wr_gate), .GCLK(wr_clk));

  // Footer, precharge and write driver enables
  // The footer gate, awake | ~SLEEP, turns the footer on as soon as SLEEP falls, with no clock
  // needed. Each precharge enable is a NAND2 of drive 4 on the footer gate and on a NOR2 of the clock
  // gate's output and the wordline flag, placed by hand. It takes the clock gate's output ahead
  // of the RDEN and WREN drivers, so precharge releases within the decoder's step after the
  // wordline enable, and it returns two gates after SLEEP falls, within the footer's step of the
  // wake budget. Mapped logic put two gates and a buffer on each path, 0.8 ns at the slow corner.
  assign write_driver_on = wr_clk | WWL_ACTIVE;

  sky130_fd_sc_hd__nand2b_2 footer_gate_nand (.A_N(awake), .B(SLEEP), .Y(footer_gate));
  sky130_fd_sc_hd__nor2_2   read_idle_nor    (.A(rd_clk), .B(RWL_ACTIVE), .Y(read_idle));
  sky130_fd_sc_hd__nor2_2   write_idle_nor   (.A(wr_clk), .B(WWL_ACTIVE), .Y(write_idle));
  sky130_fd_sc_hd__nand2_4  pre_n_driver     (.A(footer_gate), .B(read_idle), .Y(PRE_N));
  sky130_fd_sc_hd__nand2_4  wpre_n_driver    (.A(footer_gate), .B(write_idle), .Y(WPRE_N));

  // Output drivers
  // READY gets a buffer of its own so that a load outside the macro does not slow AWAKE on its way
  // to FOOTER_ON and the precharges.
  sky130_fd_sc_hd__clkbuf_8 rden_driver      (.A(rd_clk),            .X(RDEN));
  sky130_fd_sc_hd__clkbuf_8 wren_driver      (.A(wr_clk),            .X(WREN));
  sky130_fd_sc_hd__buf_8    wen_driver       (.A(write_driver_on),   .X(WEN));
  sky130_fd_sc_hd__buf_4    footer_on_driver (.A(footer_gate),       .X(FOOTER_ON));
  sky130_fd_sc_hd__buf_2    ready_driver     (.A(awake),             .X(READY));

endmodule
