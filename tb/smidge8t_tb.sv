// Self-checking testbench of the smidge8t logic around the macro's real-number model
`timescale 1ns/1ps

module smidge8t_tb;

  localparam real PERIOD = 10.0;
  localparam real HALF_PERIOD = PERIOD / 2.0;
  localparam real WAKE_SETUP = 4.0;
  localparam real READ_ACCESS = 5.0;
  localparam real SETTLE_TIME = 1.0;
  localparam real RACE_WINDOW = 0.01;
  localparam int RANDOM_CYCLES = 2000;
  localparam int MAX_CYCLES = 8000;
  localparam int PRINTED_FAILURES = 40;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic        SLEEP = 1'b1;
  logic        RE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = 4'h0;
  logic [15:0] D = 16'h0000;
  wire  [15:0] Q;
  wire         READY;

  smidge8t dut (.*);

  // Scoreboard
  logic [15:0] memory [16];
  logic [15:0] held_q = 16'hxxxx;
  logic        awake = 1'b0;
  real         sleep_fall = -1.0e9;
  real         reset_fall = -1.0e9;
  real         last_edge = -1.0e9;
  int          q_events = 0;
  logic        monitoring = 1'b0;
  int          cycles = 0;
  int          failures = 0;
  int          case_cycles = 0;
  int          case_failures = 0;
  int          served_reads = 0;
  int          served_writes = 0;
  int          wakes = 0;
  int          sleep_entries = 0;
  int          resets = 0;
  int          pauses = 0;
  int          races = 0;
  real         wake_delay = -1.0;
  string       case_name = "power-up";

  // What the last rising edge took, judged at the following falling edge
  logic        edge_read;
  logic        edge_write;
  logic [3:0]  edge_addr;
  logic [15:0] edge_data;
  logic        edge_ready;
  logic        edge_race;

  task automatic fail(input string what);
    failures++;
    case_failures++;
    if (failures <= PRINTED_FAILURES)
      $display("FAIL %s, cycle %0d, %0.3f ns: %s", case_name, cycles, $realtime, what);
  endtask

  // Sleep handshake
  // The nets between the logic and the analog model are named as the logic's ports. WAKE_DONE is
  // the timer's: the logic must set AWAKE at the first edge that finds it high with SLEEP low, and
  // the timer must raise it within t_WS. FOOTER_ON must follow the fall of SLEEP with no clock.
  always @(negedge SLEEP) begin
    sleep_fall = $realtime;
    fork
      begin
        #(SETTLE_TIME);
        if (SLEEP === 1'b0 && dut.FOOTER_ON !== 1'b1)
          fail($sformatf("FOOTER_ON is %b %0.1f ns after SLEEP fell", dut.FOOTER_ON, SETTLE_TIME));
      end
    join_none
  end

  always @(posedge dut.WAKE_DONE)
    if (SLEEP === 1'b0)
      wake_delay = $realtime - sleep_fall;

  // Output monitors
  // Q may move only in the read access window after an edge; whether that edge served a read is
  // judged at the falling edge from q_events. READY may move only at an edge or with RST_N.
  always @(Q) begin
    if (monitoring && $realtime - last_edge > READ_ACCESS)
      fail($sformatf("Q moved to %h outside a read access window", Q));
    q_events++;
  end

  always @(READY) begin
    if (monitoring && $realtime - last_edge > SETTLE_TIME && $realtime - reset_fall > SETTLE_TIME)
      fail($sformatf("READY moved to %b away from a clock edge or reset", READY));
  end

  // Precharge and write driver order
  // A precharge may turn on, and WEN fall, only once the wordline enables and the timer's dummy
  // wordline flags of that port are low.
  always @(negedge dut.PRE_N)
    if (monitoring && (dut.RDEN !== 1'b0 || dut.RWL_ACTIVE !== 1'b0))
      fail($sformatf("PRE_N fell with RDEN %b and RWL_ACTIVE %b", dut.RDEN, dut.RWL_ACTIVE));

  always @(negedge dut.WPRE_N)
    if (monitoring && (dut.WREN !== 1'b0 || dut.WWL_ACTIVE !== 1'b0))
      fail($sformatf("WPRE_N fell with WREN %b and WWL_ACTIVE %b", dut.WREN, dut.WWL_ACTIVE));

  always @(negedge dut.WEN)
    if (monitoring && (dut.WREN !== 1'b0 || dut.WWL_ACTIVE !== 1'b0))
      fail($sformatf("WEN fell with WREN %b and WWL_ACTIVE %b", dut.WREN, dut.WWL_ACTIVE));

  // Rising edge
  task automatic rise();
    edge_read = RE & ~WE;
    edge_write = WE & ~RE;
    edge_addr = A;
    edge_data = D;
    // WAKE_DONE that rises at the edge itself races the AWAKE flop, so either level is accepted.
    edge_race = RST_N === 1'b1 && !SLEEP && !awake && wake_delay > 0.0
                && $realtime - sleep_fall > wake_delay - RACE_WINDOW && $realtime - sleep_fall < wake_delay + RACE_WINDOW;
    if (RST_N !== 1'b1 || SLEEP) begin
      edge_ready = 1'b0;
    end else if (awake || dut.WAKE_DONE === 1'b1) begin
      edge_ready = 1'b1;
    end else begin
      edge_ready = 1'b0;
      if ($realtime - sleep_fall >= WAKE_SETUP)
        fail($sformatf("WAKE_DONE is %b %0.3f ns after SLEEP fell, past t_WS", dut.WAKE_DONE,
                       $realtime - sleep_fall));
    end

    q_events = 0;
    CLK = 1'b1;
    last_edge = $realtime;
    cycles++;
    case_cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("logic bench: over %0d cycles, stopped", MAX_CYCLES);
      $fatal(1);
    end
  endtask

  // Falling edge checks
  // ready_seen is READY as the edge left it, which a reset inside the cycle may since have cleared.
  task automatic judge(input logic ready_seen);
    logic served;
    logic [15:0] stored;

    if (edge_race)
      races++;
    if (ready_seen !== edge_ready && !(edge_race && (ready_seen === 1'b0 || ready_seen === 1'b1)))
      fail($sformatf("READY is %b, expected %b", ready_seen, edge_ready));
    if (dut.FOOTER_ON !== (READY | ~SLEEP))
      fail($sformatf("FOOTER_ON is %b with READY %b and SLEEP %b", dut.FOOTER_ON, READY, SLEEP));

    served = (ready_seen === 1'b1);
    if (served && !awake)
      wakes++;
    if (!served && awake && SLEEP)
      sleep_entries++;
    awake = served;

    // A reduction XOR stands in for $isunknown, which Icarus 13 misjudged here on a memory word.
    if (edge_read && served) begin
      served_reads++;
      stored = memory[edge_addr];
      if ((^stored) === 1'bx)
        fail($sformatf("bench error: read of word %0d, never written", edge_addr));
      else if (Q !== stored)
        fail($sformatf("read of word %0d gave Q = %h, expected %h", edge_addr, Q, stored));
      held_q = stored;
    end else begin
      if (q_events != 0)
        fail($sformatf("Q moved with no read served (RE %b, WE %b, READY %b)", edge_read, edge_write, ready_seen));
      if (Q !== held_q)
        fail($sformatf("Q = %h, expected %h held from the last read", Q, held_q));
    end

    if (edge_write && served) begin
      served_writes++;
      memory[edge_addr] = edge_data;
    end
  endtask

  // One cycle
  // Inputs change with CLK low, half a period ahead of the edge. A release of SLEEP given by
  // release_at (ns after the falling edge, below PERIOD) falls before this cycle's edge or, past
  // HALF_PERIOD, before the next one. A negative release_at leaves SLEEP as sleep says.
  task automatic cycle(input logic sleep, input logic read, input logic write, input logic [3:0] addr,
                       input logic [15:0] data, input real release_at);
    RE = read;
    WE = write;
    A = addr;
    D = data;
    if (release_at < 0.0) begin
      SLEEP = sleep;
      #(HALF_PERIOD) rise();
      #(HALF_PERIOD) judge(READY);
    end else if (release_at < HALF_PERIOD) begin
      SLEEP = 1'b1;
      #(release_at) SLEEP = 1'b0;
      #(HALF_PERIOD - release_at) rise();
      #(HALF_PERIOD) judge(READY);
    end else begin
      SLEEP = 1'b1;
      #(HALF_PERIOD) rise();
      #(release_at - HALF_PERIOD) SLEEP = 1'b0;
      #(PERIOD - release_at) judge(READY);
    end
    CLK = 1'b0;
  endtask

  task automatic idle(input logic sleep);
    cycle(sleep, 1'b0, 1'b0, 4'h0, 16'h0000, -1.0);
  endtask

  task automatic write_word(input logic [3:0] addr, input logic [15:0] data);
    cycle(1'b0, 1'b0, 1'b1, addr, data, -1.0);
  endtask

  task automatic read_word(input logic [3:0] addr);
    cycle(1'b0, 1'b1, 1'b0, addr, 16'h0000, -1.0);
  endtask

  // Stopped clock
  // CLK stays low for the given time. SLEEP may rise or fall inside, at_time ns into the pause.
  task automatic pause(input real duration, input real at_time, input logic sleep_after);
    pauses++;
    if (at_time < 0.0) begin
      #(duration);
    end else begin
      #(at_time) SLEEP = sleep_after;
      #(duration - at_time);
    end
  endtask

  // Reset inside a cycle
  // RST_N falls after_edge ns after this cycle's rising edge, is held for hold_cycles more cycles
  // and rises with CLK low. A stopped clock holds it for hold_time ns instead. We keep after_edge at
  // 2 ns or more because a reset before CLKD rises drops that cycle's access, a case that the
  // macro's rules leave undefined.
  task automatic reset_in_cycle(input logic sleep, input logic read, input logic write, input logic [3:0] addr,
                                input logic [15:0] data, input real after_edge, input int hold_cycles);
    logic ready_seen;
    RE = read;
    WE = write;
    A = addr;
    D = data;
    SLEEP = sleep;
    #(HALF_PERIOD) rise();
    #(after_edge) ready_seen = READY;
    assert_reset();
    #(HALF_PERIOD - after_edge) judge(ready_seen);
    awake = 1'b0;
    CLK = 1'b0;
    repeat (hold_cycles) cycle(sleep, random_bit(), random_bit(), random_addr(), random_data(), -1.0);
    RST_N = 1'b1;
  endtask

  task automatic assert_reset();
    reset_fall = $realtime;
    resets++;
    RST_N = 1'b0;
    fork
      begin
        #(SETTLE_TIME);
        if (READY !== 1'b0)
          fail($sformatf("READY is %b with RST_N low", READY));
      end
    join_none
  endtask

  task automatic reset_stopped(input real hold_time);
    assert_reset();
    awake = 1'b0;
    #(hold_time) RST_N = 1'b1;
  endtask

  // Random stimulus
  integer seed = 1;

  function automatic int pick(input int count);
    pick = ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  function automatic logic random_bit();
    random_bit = pick(2);
  endfunction

  function automatic logic [3:0] random_addr();
    random_addr = pick(16);
  endfunction

  function automatic logic [15:0] random_data();
    random_data = $random(seed);
  endfunction

  // SLEEP release times on a 0.1 ns grid, leaving out the edges themselves
  function automatic real random_release();
    int step;
    step = 1 + pick(98);
    if (step >= 50)
      step++;
    random_release = step / 10.0;
  endfunction

  task automatic random_access(input logic sleep);
    int kind;
    kind = pick(10);
    if (kind < 4)
      cycle(sleep, 1'b1, 1'b0, random_addr(), random_data(), -1.0);
    else if (kind < 8)
      cycle(sleep, 1'b0, 1'b1, random_addr(), random_data(), -1.0);
    else if (kind < 9)
      cycle(sleep, 1'b1, 1'b1, random_addr(), random_data(), -1.0);
    else
      cycle(sleep, 1'b0, 1'b0, random_addr(), random_data(), -1.0);
  endtask

  task automatic random_run(input integer run_seed, input int count);
    int kind;
    int length;
    real release_at;
    seed = run_seed;
    begin_case($sformatf("random, seed %0d", run_seed));
    while (case_cycles < count) begin
      kind = pick(100);
      if (kind < 84) begin
        random_access(1'b0);
      end else if (kind < 92) begin
        length = 1 + pick(5);
        repeat (length) random_access(1'b1);
        release_at = random_release();
        cycle(1'b1, random_bit(), random_bit(), random_addr(), random_data(), release_at);
      end else if (kind < 96) begin
        random_access(1'b1);
        if (pick(2)) begin
          pause(20.0 + pick(400), -1.0, 1'b1);
          cycle(1'b0, random_bit(), random_bit(), random_addr(), random_data(), -1.0);
        end else begin
          pause(200.0, 10.0 + pick(180), 1'b0);
          random_access(1'b0);
        end
      end else if (kind < 98) begin
        reset_in_cycle(pick(4) == 0, random_bit(), random_bit(), random_addr(), random_data(),
                       2.0 + pick(21) / 10.0, pick(3));
      end else begin
        pause(20.0 + pick(100), -1.0, 1'b0);
      end
    end
    end_case();
  endtask

  // Case bookkeeping
  task automatic begin_case(input string name);
    case_name = name;
    case_cycles = 0;
    case_failures = 0;
  endtask

  task automatic end_case();
    $display("case %s: %0d cycles, %0d failures", case_name, case_cycles, case_failures);
  endtask

  // Wake at one release time before the capturing edge
  // A release up to HALF_PERIOD ahead falls in the capturing cycle, a longer one in the cycle before.
  // One at t_WS or more must be served at the capturing edge, and a later one at that edge if the
  // model's WAKE_DONE is in time for it, else at the next.
  task automatic wake_case(input real before_edge);
    logic [3:0] addr;
    int waited;
    int expected;
    addr = random_addr();
    begin_case($sformatf("wake %0.3f ns before the edge", before_edge));
    if (before_edge > wake_delay - 5 * RACE_WINDOW && before_edge < wake_delay + 5 * RACE_WINDOW) begin
      $display("case %s: left out, because WAKE_DONE would rise at the edge", case_name);
      return;
    end
    idle(1'b1);
    cycle(1'b1, 1'b0, 1'b1, random_addr(), random_data(), -1.0);
    if (before_edge > HALF_PERIOD) begin
      cycle(1'b1, 1'b1, 1'b0, random_addr(), 16'h0000, PERIOD + HALF_PERIOD - before_edge);
      read_word(addr);
    end else begin
      cycle(1'b1, 1'b1, 1'b0, addr, 16'h0000, HALF_PERIOD - before_edge);
    end
    waited = 0;
    while (READY !== 1'b1 && waited < 3) begin
      read_word(addr);
      waited++;
    end
    expected = (before_edge >= WAKE_SETUP || before_edge > wake_delay) ? 0 : 1;
    if (waited != expected)
      fail($sformatf("release %0.3f ns before the edge served %0d edges after it, expected %0d", before_edge,
                     waited, expected));
    if (waited == 0)
      $display("case %s: first access served at the capturing edge", case_name);
    else
      $display("case %s: first access served %0d edge%s after the capturing edge", case_name, waited,
               waited > 1 ? "s" : "");
    read_word(random_addr());
    end_case();
  endtask

  initial begin
    for (int word = 0; word < 16; word++)
      memory[word] = 16'hxxxx;

    // Power-up
    // RST_N starts unknown and falls at 1 ns, an edge for the reset flop's RTL.
    #1 RST_N = 1'b0;
    #(HALF_PERIOD - 1.0);
    idle(1'b1);
    idle(1'b1);
    RST_N = 1'b1;
    idle(1'b1);

    monitoring = 1'b1;

    // Walking one, then every word read back
    begin_case("writes and reads, walking one");
    cycle(1'b1, 1'b0, 1'b1, 4'h0, 16'h0001, 1.0);
    for (int word = 1; word < 16; word++)
      write_word(word, 16'h0001 << word);
    for (int word = 0; word < 16; word++)
      read_word(word);
    end_case();

    // Checkerboard and its inverse
    begin_case("writes and reads, checkerboard");
    for (int word = 0; word < 16; word++)
      write_word(word, (word % 2 == 1) ? 16'h5555 : 16'haaaa);
    for (int word = 15; word >= 0; word--)
      read_word(word);
    for (int word = 0; word < 16; word++)
      write_word(word, (word % 2 == 1) ? 16'haaaa : 16'h5555);
    for (int word = 0; word < 16; word++)
      read_word(word);
    end_case();

    // Back-to-back accesses to one word
    begin_case("writes and reads, same word back to back");
    write_word(4'h9, 16'h1234);
    read_word(4'h9);
    write_word(4'h9, 16'hedcb);
    read_word(4'h9);
    read_word(4'h9);
    write_word(4'h3, 16'h0ff0);
    write_word(4'h3, 16'hf00f);
    read_word(4'h3);
    end_case();

    // RE and WE both high
    begin_case("RE and WE both high");
    read_word(4'h5);
    cycle(1'b0, 1'b1, 1'b1, 4'h5, 16'h0000, -1.0);
    cycle(1'b0, 1'b1, 1'b1, 4'h6, 16'h0000, -1.0);
    cycle(1'b0, 1'b1, 1'b1, 4'h6, 16'hffff, -1.0);
    read_word(4'h6);
    read_word(4'h5);
    end_case();

    // Sleep entry with the clock running
    // The entry edge's access and every one during sleep must be dropped, and Q must hold.
    begin_case("sleep, clock running");
    read_word(4'h2);
    cycle(1'b1, 1'b0, 1'b1, 4'h2, 16'hdead, -1.0);
    cycle(1'b1, 1'b1, 1'b0, 4'h7, 16'h0000, -1.0);
    cycle(1'b1, 1'b0, 1'b1, 4'h7, 16'hbeef, -1.0);
    repeat (5) idle(1'b1);
    cycle(1'b1, 1'b1, 1'b1, 4'h7, 16'h0000, -1.0);
    read_word(4'h2);
    read_word(4'h7);
    end_case();

    // Sleep entry with the clock stopped
    // One edge takes SLEEP high, the clock stops low for 1 us, and SLEEP falls inside the pause.
    begin_case("sleep, clock stopped, released in the pause");
    cycle(1'b1, 1'b0, 1'b1, 4'h4, 16'h4444, -1.0);
    pause(1000.0, 700.0, 1'b0);
    read_word(4'h4);
    read_word(4'h2);
    end_case();

    begin_case("sleep, clock stopped, released with the clock");
    cycle(1'b1, 1'b1, 1'b0, 4'h4, 16'h0000, -1.0);
    pause(1000.0, -1.0, 1'b0);
    cycle(1'b1, 1'b0, 1'b1, 4'h4, 16'h5678, 2.0);
    read_word(4'h4);
    end_case();

    // SLEEP raised while the clock is stopped takes effect at the next edge
    begin_case("sleep requested with the clock stopped");
    write_word(4'hc, 16'hcccc);
    pause(300.0, 100.0, 1'b1);
    cycle(1'b1, 1'b0, 1'b1, 4'hc, 16'h0000, -1.0);
    idle(1'b1);
    cycle(1'b1, 1'b1, 1'b0, 4'hc, 16'h0000, 1.0);
    end_case();

    // Wake at the permitted release times
    // The last two fall just ahead of and just after the latest release that the model's WAKE_DONE
    // still brings in time for the capturing edge, as measured on the first wake.
    seed = 5;
    if (wake_delay <= 0.0)
      fail("no wake measured before the wake cases");
    $display("WAKE_DONE follows the fall of SLEEP by %0.3f ns", wake_delay);
    wake_case(9.9);
    wake_case(6.0);
    wake_case(WAKE_SETUP);
    wake_case(3.9);
    wake_case(3.0);
    wake_case(2.0);
    wake_case(1.0);
    wake_case(0.1);
    wake_case(wake_delay + 0.1);
    wake_case(wake_delay - 0.1);

    // Reset from every state
    begin_case("reset from idle");
    reset_in_cycle(1'b0, 1'b0, 1'b0, 4'h0, 16'h0000, HALF_PERIOD, 2);
    read_word(4'h4);
    end_case();

    begin_case("reset from reading");
    read_word(4'h8);
    reset_in_cycle(1'b0, 1'b1, 1'b0, 4'h9, 16'h0000, 2.0, 2);
    read_word(4'h8);
    end_case();

    begin_case("reset from writing");
    reset_in_cycle(1'b0, 1'b0, 1'b1, 4'ha, 16'h0a0a, 2.0, 2);
    read_word(4'ha);
    end_case();

    begin_case("reset from RE and WE both high");
    reset_in_cycle(1'b0, 1'b1, 1'b1, 4'hb, 16'hffff, 2.0, 2);
    read_word(4'hb);
    end_case();

    begin_case("reset from sleep, clock running");
    idle(1'b1);
    idle(1'b1);
    reset_in_cycle(1'b1, 1'b0, 1'b1, 4'hb, 16'h0000, 2.0, 2);
    idle(1'b1);
    cycle(1'b1, 1'b1, 1'b0, 4'hb, 16'h0000, 1.0);
    end_case();

    begin_case("reset from sleep, clock stopped");
    idle(1'b1);
    pause(100.0, -1.0, 1'b1);
    reset_stopped(100.0);
    pause(100.0, 50.0, 1'b0);
    read_word(4'ha);
    end_case();

    begin_case("reset while waking");
    idle(1'b1);
    RE = 1'b1;
    WE = 1'b0;
    A = 4'h8;
    #(2.0) SLEEP = 1'b0;
    #(1.0) assert_reset();
    #(HALF_PERIOD - 3.0) rise();
    #(HALF_PERIOD) judge(READY);
    CLK = 1'b0;
    read_word(4'h8);
    RST_N = 1'b1;
    read_word(4'h8);
    end_case();

    begin_case("reset with the clock stopped while awake");
    read_word(4'h1);
    pause(50.0, -1.0, 1'b0);
    reset_stopped(60.0);
    pause(50.0, -1.0, 1'b0);
    read_word(4'h1);
    end_case();

    // Random accesses, sleep and reset
    random_run(11, RANDOM_CYCLES);
    random_run(23, RANDOM_CYCLES);
    random_run(47, RANDOM_CYCLES);

    begin_case("final read-back");
    for (int word = 0; word < 16; word++)
      read_word(word);
    end_case();

    $display("reads served %0d, writes served %0d, sleep entries %0d, wakes %0d, resets %0d, clock pauses %0d",
             served_reads, served_writes, sleep_entries, wakes, resets, pauses);
    $display("edges that WAKE_DONE raced, either READY taken: %0d", races);
    $display("logic bench finished after %0d cycles", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
