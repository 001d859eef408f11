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
