`timescale 1ns/1ps

// Read, sleep and wake of the smidge8t model, with its figures printed as name = value
module smidge8t_read_tb;

  localparam real PERIOD = 10.0;
  localparam real T_WS = 4.0;
  localparam real SLEEP_TIME = 1000.0;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        SLEEP = 1'b1;
  logic        RE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  logic        READY;

  int errors = 0;
  real access_ns = 0.0;
  real wake_to_read_ns = 0.0;
  real sleep_current_na = 0.0;
  real sleep_vvss_v = 0.0;
  realtime edge_time;
  realtime release_time;

  smidge8t dut (.*);

  function automatic logic [15:0] pattern(int word);
    return word % 2 ? 16'hFFFF : 16'h0000;
  endfunction

  // Inputs change at the falling edge, half a period before the edge that takes them.
  task automatic cycle(input logic read, input logic write, input int address, input logic [15:0] data);
    RE = read;
    WE = write;
    A = address[3:0];
    D = data;
    #(PERIOD / 2) CLK = 1'b1;
    edge_time = $realtime;
    #(PERIOD / 2) CLK = 1'b0;
  endtask

  // Waits for Q to show the word and returns the time from the read's edge.
  task automatic read_back(input int address, output real delay);
    logic [15:0] expected;
    expected = pattern(address);
    RE = 1'b1;
    WE = 1'b0;
    A = address[3:0];
    #(PERIOD / 2) CLK = 1'b1;
    edge_time = $realtime;
    fork
      begin
        wait (Q === expected);
        delay = $realtime - edge_time;
      end
      begin
        #(PERIOD - 0.001);
        delay = -1.0;
      end
    join_any
    disable fork;
    if (delay < 0.0) begin
      $display("read of word %0d gave %h, expected %h", address, Q, expected);
      errors++;
    end
    #(edge_time + PERIOD / 2 - $realtime);
    CLK = 1'b0;
  endtask

  initial begin
    real delay;

    // reset released and SLEEP low before the first edge
    #3.0;
    RST_N = 1'b1;
    SLEEP = 1'b0;
    cycle(0, 0, 0, '0);

    for (int word = 0; word < 16; word++)
      cycle(0, 1, word, pattern(word));

    // every bit falls, then rises
    for (int word = 0; word < 16; word++) begin
      read_back(word, delay);
      if (delay > access_ns)
        access_ns = delay;
    end

    // sleep with the clock stopped
    RE = 1'b0;
    SLEEP = 1'b1;
    cycle(0, 0, 0, '0);
    if (READY !== 1'b0) begin
      $display("READY is %b in sleep", READY);
      errors++;
    end
    #(SLEEP_TIME);
    sleep_current_na = dut.analog.sleep_current_na;
    sleep_vvss_v = dut.analog.vvss_v;

    // release t_WS before the edge that must serve the read
    fork
      read_back(14, delay);
      begin
        #(PERIOD / 2 - T_WS);
        SLEEP = 1'b0;
        release_time = $realtime;
      end
    join
    if (READY !== 1'b1) begin
      $display("READY is %b after the wake edge", READY);
      errors++;
    end
    wake_to_read_ns = edge_time - release_time + delay;

    $display("model_access_ns = %.4f", access_ns);
    $display("model_access_sum_ns = %.4f", dut.analog.T_ACCESS);
    $display("model_wake_done_ns = %.4f", dut.analog.T_WAKE_DONE);
    $display("model_array_ready_ns = %.4f", dut.analog.T_ARRAY_READY);
    $display("model_wake_to_read_ns = %.4f", wake_to_read_ns);
    $display("model_sleep_current_na = %.4f", sleep_current_na);
    $display("model_sleep_vvss_mv = %.1f", sleep_vvss_v * 1e3);
    $display("model_errors = %0d", errors);
    $finish;
  end

endmodule
