`timescale 1ns/1ps

// Real-number model of everything in smidge8t that is not logic: the timer, the row decoder, the
// sixteen columns and the sleep footer. Each analog event is the logic's input or output delayed by
// one term from smidge8t_params.svh, which model/params.py measures on the blocks at one corner, so
// the read access is CLKD + wordline + sense enable + sense + output, the wake-up is WAKE_DONE with
// the footer and VVSS discharge behind it, and the sleep current is the sum of the blocks' leakage.

module smidge8t_analog (
  input  logic        CLK,
  input  logic        SLEEP,
  input  logic        READ_REQUEST,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic        RDEN,
  input  logic        WREN,
  input  logic        PRE_N,
  input  logic        WPRE_N,
  input  logic        WEN,
  input  logic        FOOTER_ON,
  output logic        CLKD,
  output logic        WAKE_DONE,
  output logic        RWL_ACTIVE,
  output logic        WWL_ACTIVE,
  output logic [15:0] Q
);

  `include "smidge8t_params.svh"

  // The model's equations
  localparam real T_ACCESS = T_CLKD_RISE + T_RWL_RISE + T_SENSE_ENABLE + T_SENSE + T_OUTPUT;
  localparam real T_ARRAY_READY = T_FOOTER_ON + T_DISCHARGE;
  localparam real I_SLEEP = I_COLUMNS + I_DECODER + I_TIMER + I_FOOTER + I_LOGIC;

  // The macro powers up asleep, with every word and the sense latches unknown.
  logic [15:0] memory [0:15];
  logic [15:0] sensed;
  logic        read_wordline = 1'b0;
  logic        write_wordline = 1'b0;
  logic        sense_enable = 1'b0;
  logic        sleep_early = 1'b1;
  logic        sleep_late = 1'b1;
  logic        footer_settled = 1'b0;
  logic        array_awake;
  logic        precharged = 1'b0;
  logic [3:0]  read_address;
  logic [3:0]  write_address;
  logic [15:0] write_data;
  realtime     precharge_start = 0;
  realtime     write_start = 0;

  // Levels that the testbench can read
  real vvss_v = V_VVSS_SLEEP;
  real sleep_current_na = I_SLEEP;

  initial begin
    CLKD = 1'b0;
    RWL_ACTIVE = 1'b0;
    WWL_ACTIVE = 1'b0;
    Q = 'x;
    for (int word = 0; word < 16; word++)
      memory[word] = 'x;
  end

  // Timer: CLKD
  always @(CLK)
    CLKD <= #(CLK ? T_CLKD_RISE : T_CLKD_FALL) CLK;

  // Timer: WAKE_DONE
  // As in the timer, WAKE_DONE is the AND of SLEEP low and SLEEP low delayed, so a SLEEP pulse
  // shorter than the delay never raises it.
  always @(SLEEP) begin
    sleep_early <= #(T_WAKE_RELEASE) SLEEP;
    sleep_late  <= #(T_WAKE_DONE) SLEEP;
  end

  assign WAKE_DONE = ~sleep_early & ~sleep_late;

  // Footer and VVSS
  always @(FOOTER_ON)
    footer_settled <= #(FOOTER_ON ? T_ARRAY_READY : 0.0) FOOTER_ON;

  assign array_awake = FOOTER_ON & footer_settled;

  always @(array_awake) begin
    vvss_v = array_awake ? 0.0 : V_VVSS_SLEEP;
    sleep_current_na = array_awake ? 0.0 : I_SLEEP;
  end

  // Wordlines, from the clock gates through the decoder
  always @(RDEN)
    read_wordline <= #(RDEN ? T_RWL_RISE : T_RWL_FALL) RDEN;

  always @(WREN)
    write_wordline <= #(WREN ? T_WWL_RISE : T_WWL_FALL) WREN;

  // Timer: wordline flags and sense enable
  always @(read_wordline) begin
    RWL_ACTIVE <= #(read_wordline ? T_ACTIVE_RISE : T_ACTIVE_FALL) read_wordline;
    sense_enable <= #(T_SENSE_ENABLE) read_wordline;
  end

  always @(write_wordline)
    WWL_ACTIVE <= #(write_wordline ? T_ACTIVE_RISE : T_ACTIVE_FALL) write_wordline;

  // Read bitline precharge
  always @(negedge PRE_N)
    precharge_start = $realtime;

  always @(posedge PRE_N)
    precharged = ($realtime - precharge_start >= T_PRECHARGE) && array_awake;

  // Read
  always @(posedge CLK) begin
    #0.001;
    if (READ_REQUEST === 1'b1)
      Q = 'x;
  end

  always @(posedge read_wordline)
    read_address = ADDR;

  // A read 0 needs the bitline below VREF by the margin when SE fires, and a read 1 needs the
  // bitline restored by the precharge before the wordline rose. Otherwise the word is unknown.
  always @(posedge sense_enable) begin
    if (!array_awake) begin
      $display("smidge8t model: read of word %0d at %0t ns with VVSS not discharged", read_address, $realtime);
      sensed = 'x;
    end else if (!precharged) begin
      $display("smidge8t model: read of word %0d at %0t ns with the bitlines not precharged", read_address, $realtime);
      sensed = 'x;
    end else if (T_SENSE_ENABLE < T_BITLINE) begin
      $display("smidge8t model: sense enable %.3f ns ahead of the bitline swing %.3f ns", T_SENSE_ENABLE, T_BITLINE);
      sensed = 'x;
    end else begin
      sensed = memory[read_address];
    end
    precharged = 1'b0;
    Q <= #(T_SENSE + T_OUTPUT) sensed;
  end

  // Write
  always @(posedge write_wordline) begin
    write_address = ADDR;
    write_data = DIN;
    write_start = $realtime;
  end

  always @(negedge write_wordline) begin
    if (WEN === 1'b1 && WPRE_N === 1'b1 && array_awake && $realtime - write_start >= T_WRITE) begin
      memory[write_address] = write_data;
    end else begin
      $display("smidge8t model: write of word %0d at %0t ns failed", write_address, $realtime);
      memory[write_address] = 'x;
    end
  end

endmodule
