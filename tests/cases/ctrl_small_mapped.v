// Small hand-written mapped netlist with the smidge8t_ctrl ports, for the netlist_spice.py tests
module smidge8t_ctrl(CLK, RST_N, SLEEP, RE, WE, A, D, CLKD, WAKE_DONE, RWL_ACTIVE, WWL_ACTIVE,
  ADDR, DIN, RDEN, WREN, PRE_N, WPRE_N, WEN, FOOTER_ON, READY, CLKT);
  input CLK;
  input RST_N;
  input SLEEP;
  input RE;
  input WE;
  input [3:0] A;
  input [15:0] D;
  input CLKD;
  input WAKE_DONE;
  input RWL_ACTIVE;
  input WWL_ACTIVE;
  output [3:0] ADDR;
  output [15:0] DIN;
  output RDEN;
  output WREN;
  output PRE_N;
  output WPRE_N;
  output WEN;
  output FOOTER_ON;
  output READY;
  output CLKT;
  wire \awake$q ;
  wire [1:0] gate;
  wire [1:0] enable;
  wire wake;
  wire tie_low;

  sky130_fd_sc_hd__conb_1 tie (.LO(tie_low));
  sky130_fd_sc_hd__clkbuf_16 clock_root (.A(CLK), .X(CLKT));
  sky130_fd_sc_hd__nor2b_1 wake_next (.A(SLEEP), .B_N(WAKE_DONE), .Y(wake));
  sky130_fd_sc_hd__dfrtp_1 awake_reg (.CLK(CLK), .D(wake), .RESET_B(RST_N), .Q(\awake$q ));
  assign READY = \awake$q ;
  sky130_fd_sc_hd__and2_1 read_gate (.A(RE), .B(READY), .X(gate[0]));
  sky130_fd_sc_hd__and2_1 write_gate (.A(WE), .B(READY), .X(gate[1]));
  sky130_fd_sc_hd__dlclkp_1 read_clock_gate (.CLK(CLKD), .GATE(gate[0]), .GCLK(enable[0]));
  sky130_fd_sc_hd__dlclkp_1 write_clock_gate (.CLK(CLKD), .GATE(gate[1]), .GCLK(enable[1]));
  sky130_fd_sc_hd__clkbuf_8 rden_driver (.A(enable[0]), .X(RDEN));
  sky130_fd_sc_hd__clkbuf_8 wren_driver (.A(enable[1]), .X(WREN));
  sky130_fd_sc_hd__or3_4 wen_driver (.A(enable[1]), .B(WWL_ACTIVE), .C(tie_low), .X(WEN));
  sky130_fd_sc_hd__or2_4 pre_n_driver (.A(enable[0]), .B(RWL_ACTIVE), .X(PRE_N));
  sky130_fd_sc_hd__or2_4 wpre_n_driver (.A(enable[1]), .B(WWL_ACTIVE), .X(WPRE_N));
  sky130_fd_sc_hd__nand2b_4 footer_driver (.A_N(READY), .B(SLEEP), .Y(FOOTER_ON));

  /* address and data registers */
  sky130_fd_sc_hd__dfxtp_1 addr_0 (.CLK(CLK), .D(A[0]), .Q(ADDR[0]));
  sky130_fd_sc_hd__dfxtp_1 addr_1 (.CLK(CLK), .D(A[1]), .Q(ADDR[1]));
  sky130_fd_sc_hd__dfxtp_1 addr_2 (.CLK(CLK), .D(A[2]), .Q(ADDR[2]));
  sky130_fd_sc_hd__dfxtp_1 addr_3 (.CLK(CLK), .D(A[3]), .Q(ADDR[3]));
  sky130_fd_sc_hd__dfxtp_1 din_0 (.CLK(CLK), .D(D[0]), .Q(DIN[0]));
  sky130_fd_sc_hd__dfxtp_1 din_1 (.CLK(CLK), .D(D[1]), .Q(DIN[1]));
  sky130_fd_sc_hd__dfxtp_1 din_2 (.CLK(CLK), .D(D[2]), .Q(DIN[2]));
  sky130_fd_sc_hd__dfxtp_1 din_3 (.CLK(CLK), .D(D[3]), .Q(DIN[3]));
  sky130_fd_sc_hd__dfxtp_1 din_4 (.CLK(CLK), .D(D[4]), .Q(DIN[4]));
  sky130_fd_sc_hd__dfxtp_1 din_5 (.CLK(CLK), .D(D[5]), .Q(DIN[5]));
  sky130_fd_sc_hd__dfxtp_1 din_6 (.CLK(CLK), .D(D[6]), .Q(DIN[6]));
  sky130_fd_sc_hd__dfxtp_1 din_7 (.CLK(CLK), .D(D[7]), .Q(DIN[7]));
  sky130_fd_sc_hd__dfxtp_1 din_8 (.CLK(CLK), .D(D[8]), .Q(DIN[8]));
  sky130_fd_sc_hd__dfxtp_1 din_9 (.CLK(CLK), .D(D[9]), .Q(DIN[9]));
  sky130_fd_sc_hd__dfxtp_1 din_10 (.CLK(CLK), .D(D[10]), .Q(DIN[10]));
  sky130_fd_sc_hd__dfxtp_1 din_11 (.CLK(CLK), .D(D[11]), .Q(DIN[11]));
  sky130_fd_sc_hd__dfxtp_1 din_12 (.CLK(CLK), .D(D[12]), .Q(DIN[12]));
  sky130_fd_sc_hd__dfxtp_1 din_13 (.CLK(CLK), .D(D[13]), .Q(DIN[13]));
  sky130_fd_sc_hd__dfxtp_1 din_14 (.CLK(CLK), .D(D[14]), .Q(DIN[14]));
  sky130_fd_sc_hd__dfxtp_1 din_15 (.CLK(CLK), .D(D[15]), .Q(DIN[15]));
endmodule
