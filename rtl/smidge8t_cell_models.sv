// Behavioural models of the kit cells that smidge8t_ctrl instantiates, for RTL simulation only.

`ifndef SYNTHESIS

/* verilator lint_off DECLFILENAME */

module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch begin
    if (!CLK)
      enable = GATE;
  end

  assign GCLK = CLK & enable;

endmodule

module sky130_fd_sc_hd__dlrtn_1 (
  input  logic D,
  input  logic GATE_N,
  input  logic RESET_B,
  output logic Q
);

  always_latch begin
    if (!RESET_B)
      Q = 1'b0;
    else if (!GATE_N)
      Q = D;
  end

endmodule

module sky130_fd_sc_hd__dlrtp_1 (
  input  logic D,
  input  logic GATE,
  input  logic RESET_B,
  output logic Q
);

  always_latch begin
    if (!RESET_B)
      Q = 1'b0;
    else if (GATE)
      Q = D;
  end

endmodule

module sky130_fd_sc_hd__clkdlybuf4s50_1 (input logic A, output logic X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__nor2b_2 (input logic A, input logic B_N, output logic Y);
  assign Y = ~(A | ~B_N);
endmodule

module sky130_fd_sc_hd__and2b_1 (input logic A_N, input logic B, output logic X);
  assign X = ~A_N & B;
endmodule

module sky130_fd_sc_hd__and2_2 (input logic A, input logic B, output logic X);
  assign X = A & B;
endmodule

module sky130_fd_sc_hd__nand2b_2 (input logic A_N, input logic B, output logic Y);
  assign Y = ~(~A_N & B);
endmodule

module sky130_fd_sc_hd__nor2_2 (input logic A, input logic B, output logic Y);
  assign Y = ~(A | B);
endmodule

module sky130_fd_sc_hd__nand2_4 (input logic A, input logic B, output logic Y);
  assign Y = ~(A & B);
endmodule

module sky130_fd_sc_hd__clkbuf_16 (input logic A, output logic X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__clkbuf_8 (input logic A, output logic X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__buf_8 (input logic A, output logic X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__buf_4 (input logic A, output logic X);
  assign X = A;
endmodule

module sky130_fd_sc_hd__buf_2 (input logic A, output logic X);
  assign X = A;
endmodule

`endif
