// Self-checking bench of the wake-up sequencer against a behavioural model of its architecture.
`timescale 1ns / 1ps

module sequencer_bench_tb;

  // ARCHITECTURE
  localparam int  RELEASE_EDGES   = 2;   // PD release synchroniser
  localparam int  MASK_CYCLES     = 32;
  localparam int  FLAG_LATENCY    = 2;   // clock edges from sampling FLAG_RAW to FLAG
  localparam int  FIRST_FLAG_EDGE = RELEASE_EDGES + MASK_CYCLES + 1;

  // BENCH TIMING
  // Stimulus moves only on whole nanoseconds and the strobes sit half-way between them.
  localparam real HALF_PERIOD = 500.0;
  localparam real GUARD       = 1.0;     // window either side of a clock edge, ns
  localparam real STROBE      = 263.0;
  localparam int  SEED        = 1;
  localparam int  RANDOM_STEPS = 800;

  logic clk      = 1'b0;
  logic clock_on = 1'b1;
  logic pd       = 1'b0;
  logic flag_raw = 1'b0;
  logic flag;

  int failures = 0;
  int checks   = 0;
  int either   = 0;                      // model checks that accepted both levels
  int seed     = SEED;

  wake_sequencer dut (.clk(clk), .pd(pd), .flag_raw(flag_raw), .flag(flag));

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // EVENT LOGS
  real  clock_edges[$];
  real  pd_times[$];
  logic pd_levels[$];
  real  raw_times[$];
  logic raw_levels[$];

  initial begin
    pd_times.push_back(0.0);
    pd_levels.push_back(pd);
    raw_times.push_back(0.0);
    raw_levels.push_back(flag_raw);
  end

  always @(posedge clk) clock_edges.push_back($realtime);

  always @(pd) begin
    pd_times.push_back($realtime);
    pd_levels.push_back(pd);
  end

  always @(flag_raw) begin
    raw_times.push_back($realtime);
    raw_levels.push_back(flag_raw);
  end

  function automatic logic pd_at(input real t);
    for (int i = pd_times.size() - 1; i >= 0; i--)
      if (pd_times[i] <= t) return pd_levels[i];
    return 1'bx;
  endfunction

  function automatic logic raw_at(input real t);
    for (int i = raw_times.size() - 1; i >= 0; i--)
      if (raw_times[i] <= t) return raw_levels[i];
    return 1'bx;
  endfunction

  function automatic bit pd_rose_between(input real from, input real to);
    for (int i = pd_times.size() - 1; i > 0; i--) begin
      if (pd_times[i] <= from) return 1'b0;
      if (pd_times[i] <= to && pd_levels[i] === 1'b1) return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic bit pd_fell_near(input real t);
    for (int i = pd_times.size() - 1; i > 0; i--) begin
      if (pd_times[i] < t - GUARD) return 1'b0;
      if (pd_times[i] <= t + GUARD && pd_levels[i] === 1'b0) return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic bit raw_moved_near(input real t);
    for (int i = raw_times.size() - 1; i > 0; i--) begin
      if (raw_times[i] < t - GUARD) return 1'b0;
      if (raw_times[i] <= t + GUARD) return 1'b1;
    end
    return 1'b0;
  endfunction

  // REFERENCE MODEL
  // A rising CLK edge with PD low counts, and PD high clears the count. After the n-th counted edge
  // FLAG is FLAG_RAW as sampled at edge n - FLAG_LATENCY, or low while n < FIRST_FLAG_EDGE.
  // Two histories are kept. They differ only when PD fell within GUARD of an edge, where the
  // clock gate and the release synchroniser may or may not take that edge: history 0 counts it and
  // history 1 does not, and a check accepts either level where the two disagree. A FLAG_RAW
  // change within GUARD of an edge is sampled as x, which a check likewise accepts as either level.
  bit   known = 1'b0;                    // a PD edge has cleared the sequencer
  int   counted [2];
  logic samples [2][FLAG_LATENCY + 1];   // index 0 is the latest counted edge
  int   next_edge = 0;
  real  last_edge = -1.0e9;

  task automatic clear_history(input int h);
    counted[h] = 0;
    for (int i = 0; i <= FLAG_LATENCY; i++) samples[h][i] = 1'b0;
  endtask

  task automatic count_edge(input int h, input real t);
    if (counted[h] < 1000) counted[h]++;
    for (int i = FLAG_LATENCY; i > 0; i--) samples[h][i] = samples[h][i - 1];
    samples[h][0] = raw_moved_near(t) ? 1'bx : raw_at(t);
  endtask

  function automatic logic model_flag(input int h);
    return (counted[h] >= FIRST_FLAG_EDGE) ? samples[h][FLAG_LATENCY] : 1'b0;
  endfunction

  task automatic advance_model(input real up_to);
    real t;
    while (next_edge < clock_edges.size() && clock_edges[next_edge] <= up_to) begin
      t = clock_edges[next_edge];
      if (!known && pd_rose_between(last_edge, t)) known = 1'b1;
      if (known) begin
        if (pd_fell_near(t)) begin
          clear_history(0);
          clear_history(1);
          count_edge(0, t);
        end else if (pd_at(t) === 1'b1 || pd_rose_between(last_edge, t)) begin
          clear_history(0);
          clear_history(1);
          if (pd_at(t) === 1'b0) begin
            count_edge(0, t);
            count_edge(1, t);
          end
        end else begin
          count_edge(0, t);
          count_edge(1, t);
        end
      end
      last_edge = t;
      next_edge++;
    end
  endtask

  // MODEL CHECKS
  // A strobe closer than 2 * GUARD to the last clock edge is skipped, so that every edge the model
  // takes has its whole window logged.
  task automatic strobe;
    real  now;
    logic expected;
    logic first;
    logic second;

    now = $realtime;
    if (clock_edges.size() > 0 && now - clock_edges[clock_edges.size() - 1] < 2.0 * GUARD) return;
    advance_model(now);
    if (!known && pd_rose_between(-1.0e9, now)) known = 1'b1;
    if (!known) return;

    if (pd_at(now) === 1'b1 || pd_rose_between(last_edge, now)) begin
      expected = 1'b0;
    end else begin
      first  = model_flag(0);
      second = model_flag(1);
      expected = (first === second) ? first : 1'bx;
    end

    checks++;
    if (expected === 1'bx) either++;
    if (flag !== 1'b0 && flag !== 1'b1) begin
      failures++;
      $display("FAIL model %0t: flag=%b, not a level (counted %0d/%0d)", $time, flag, counted[0], counted[1]);
    end else if (expected !== 1'bx && flag !== expected) begin
      failures++;
      $display("FAIL model %0t: flag=%b expected %b (counted %0d/%0d, pd=%b, flag_raw=%b)",
               $time, flag, expected, counted[0], counted[1], pd, flag_raw);
    end
  endtask

  initial begin
    #0.5;
    forever begin
      strobe();
      #(STROBE);
    end
  end

  // DIRECTED CHECKS
  task automatic expect_flag(input logic value, input string what);
    checks++;
    if (flag !== value) begin
      failures++;
      $display("FAIL %s %0t: flag=%b expected %b", what, $time, flag, value);
    end
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Called right after a release, so the next rising edge is the first one counted.
  task automatic expect_mask(input logic raw_level, input string what);
    for (int n = 1; n <= FIRST_FLAG_EDGE + 3; n++) begin
      @(posedge clk);
      #100 expect_flag((n >= FIRST_FLAG_EDGE) ? raw_level : 1'b0, what);
    end
  endtask

  task automatic release_after_edge;
    @(posedge clk);
    #300 pd = 1'b0;
  endtask

  task automatic power_down(input int width);
    pd = 1'b1;
    #(width) pd = 1'b0;
  endtask

  function automatic int pick(input int low, input int high);
    int value;
    value = $random(seed) & 32'h7fff_ffff;
    return low + value % (high - low + 1);
  endfunction

  // STIMULUS
  int step;
  int choice;
  int offset;

  initial begin
    // POWER-UP
    #1 flag_raw = 1'b1;
    pd = 1'b1;
    #5_000;
    expect_flag(1'b0, "power-down");

    // WAKE-UP WITH THE ELECTRODE OFF
    release_after_edge();
    expect_mask(1'b1, "wake-up, electrode off");

    // ELECTRODE OFF AFTER THE MASK
    flag_raw = 1'b0;
    #200 power_down(2_000);
    expect_mask(1'b0, "wake-up, electrode on");
    @(negedge clk) flag_raw = 1'b1;
    edges(1);
    #100 expect_flag(1'b0, "FLAG_RAW sampled");
    edges(1);
    #100 expect_flag(1'b0, "FLAG_RAW one edge on");
    edges(1);
    #100 expect_flag(1'b1, "FLAG_RAW two edges on");

    // FLAG_RAW GLITCHES BETWEEN EDGES
    @(negedge clk);
    #200 flag_raw = 1'b0;
    #50  flag_raw = 1'b1;
    edges(1);
    #100 flag_raw = 1'b0;
    #50  flag_raw = 1'b1;
    edges(3);
    #100 expect_flag(1'b1, "low glitches between edges");
    flag_raw = 1'b0;
    edges(3);
    #100 expect_flag(1'b0, "electrode back on");
    @(negedge clk);
    #250 flag_raw = 1'b1;
    #5   flag_raw = 1'b0;
    edges(3);
    #100 expect_flag(1'b0, "5 ns high glitch in the low phase");

    // FLAG_RAW PULSE ACROSS ONE EDGE
    @(negedge clk);
    #400 flag_raw = 1'b1;
    edges(1);
    #100 flag_raw = 1'b0;
    edges(1);
    #100 expect_flag(1'b0, "pulse across an edge, not yet through");
    edges(1);
    #100 expect_flag(1'b1, "pulse across an edge, one cycle of FLAG");
    edges(1);
    #100 expect_flag(1'b0, "pulse across an edge, FLAG falls after one cycle");

    // SHORT PD PULSES, CLOCK RUNNING
    flag_raw = 1'b1;
    edges(3);
    #100 expect_flag(1'b1, "before the short pulses");
    @(negedge clk);
    #100 power_down(5);
    #1 expect_flag(1'b0, "5 ns PD pulse in the low phase");
    expect_mask(1'b1, "mask after a 5 ns pulse");
    @(negedge clk);
    #20 power_down(400);
    #1 expect_flag(1'b0, "400 ns PD pulse in the low phase");
    expect_mask(1'b1, "mask after a 400 ns pulse");
    @(posedge clk);
    #100 power_down(300);
    #1 expect_flag(1'b0, "300 ns PD pulse in the high phase");
    @(negedge clk);
    expect_mask(1'b1, "mask after a pulse in the high phase");
    @(negedge clk);
    #300 power_down(400);
    #1 expect_flag(1'b0, "400 ns PD pulse across a rising edge");
    for (int n = 1; n <= FIRST_FLAG_EDGE; n++) begin
      @(posedge clk);
      #100 expect_flag((n == FIRST_FLAG_EDGE) ? 1'b1 : 1'b0, "mask after a pulse across an edge");
    end

    // PD DURING THE MASK
    #200 power_down(2_000);
    edges(20);
    #100 expect_flag(1'b0, "inside the mask");
    #200 power_down(300);
    expect_mask(1'b1, "mask restarted by PD");

    // CLOCK STOPPED IN POWER-DOWN
    @(negedge clk);
    #100 pd = 1'b1;
    #1 expect_flag(1'b0, "power-down, clock running");
    clock_on = 1'b0;
    #10_000 expect_flag(1'b0, "power-down, clock stopped low");
    flag_raw = 1'b0;
    #1_000 flag_raw = 1'b1;
    #3_000 pd = 1'b0;
    #5_000 expect_flag(1'b0, "released, clock still stopped");
    clock_on = 1'b1;
    for (int n = 1; n <= FIRST_FLAG_EDGE + 1; n++) begin
      @(posedge clk);
      #100 expect_flag((n >= FIRST_FLAG_EDGE) ? 1'b1 : 1'b0, "mask from the clock's restart");
    end
    @(posedge clk);
    #100 clock_on = 1'b0;
    #1_000 pd = 1'b1;
    #1 expect_flag(1'b0, "power-down, clock stopped high");
    #5_000 pd = 1'b0;
    #5_000 expect_flag(1'b0, "released, clock stopped high");
    clock_on = 1'b1;
    expect_mask(1'b1, "mask after a stop in the high phase");

    // CLOCK STOPPED WHILE ACTIVE
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 flag_raw = 1'b0;
    #10_000 expect_flag(1'b1, "clock stopped, electrode back on, FLAG holds high");
    clock_on = 1'b1;
    edges(3);
    #100 expect_flag(1'b0, "clock restarted, FLAG falls");
    @(posedge clk);
    #100 clock_on = 1'b0;
    #1_000 flag_raw = 1'b1;
    #10_000 expect_flag(1'b0, "clock stopped high, electrode off, FLAG holds low");
    clock_on = 1'b1;
    edges(3);
    #100 expect_flag(1'b1, "clock restarted, FLAG rises");

    // PD PULSE WITH THE CLOCK STOPPED WHILE ACTIVE
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 power_down(300);
    #1 expect_flag(1'b0, "300 ns PD pulse, clock stopped");
    #5_000 expect_flag(1'b0, "after the pulse, clock stopped");
    clock_on = 1'b1;
    expect_mask(1'b1, "mask after a pulse with the clock stopped");

    // RELEASE AND FLAG_RAW AT A CLOCK EDGE
    // The model takes these edges either way. The directed checks start from the falling edge after
    // the release and keep clear of the uncertain cycle.
    for (offset = -1; offset <= 1; offset++) begin
      #200 pd = 1'b1;
      @(negedge clk);
      #(HALF_PERIOD + offset) pd = 1'b0;
      @(negedge clk);
      edges(FIRST_FLAG_EDGE - 2);
      #100 expect_flag(1'b0, "release at an edge, inside the mask");
      edges(2);
      #100 expect_flag(1'b1, "release at an edge, mask over");
    end
    for (offset = -1; offset <= 1; offset++) begin
      @(negedge clk);
      #(HALF_PERIOD + offset) flag_raw = ~flag_raw;
      edges(3);
    end

    // RANDOM
    for (step = 0; step < RANDOM_STEPS; step++) begin
      choice = pick(0, 99);
      if (choice < 25) begin
        #(pick(1, 40_000));
      end else if (choice < 40) begin
        #(pick(1, 3_000)) flag_raw = ~flag_raw;
      end else if (choice < 52) begin
        #(pick(1, 3_000)) flag_raw = ~flag_raw;
        #(pick(1, 400))   flag_raw = ~flag_raw;
      end else if (choice < 67) begin
        #(pick(1, 3_000)) power_down(pick(5, 999));
      end else if (choice < 77) begin
        #(pick(1, 3_000)) pd = 1'b1;
        #(pick(100, 10_000)) clock_on = (pick(0, 1) == 1);
        #(pick(100, 10_000)) if (pick(0, 1) == 1) flag_raw = ~flag_raw;
        #(pick(100, 10_000)) pd = 1'b0;
        #(pick(0, 10_000)) clock_on = 1'b1;
      end else if (choice < 87) begin
        #(pick(1, 3_000)) clock_on = 1'b0;
        #(pick(100, 10_000)) if (pick(0, 1) == 1) flag_raw = ~flag_raw;
        #(pick(100, 10_000)) if (pick(0, 3) == 0) power_down(pick(5, 3_000));
        #(pick(100, 10_000)) clock_on = 1'b1;
      end else if (choice < 94) begin
        @(negedge clk);
        #(HALF_PERIOD + pick(-2, 2)) flag_raw = ~flag_raw;
      end else begin
        #(pick(1, 3_000)) pd = 1'b1;
        @(negedge clk);
        #(HALF_PERIOD + pick(-2, 2)) pd = 1'b0;
      end
    end

    clock_on = 1'b1;
    #100_000;
    $display("note: %0d of the model checks accepted either level (release or FLAG_RAW within %0.1f ns of an edge)",
             either, GUARD);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
