// Self-checking bench of the wake-up sequencer against a behavioural model of its architecture.
`timescale 1ns / 1ps

module sequencer_bench_tb;

  // ARCHITECTURE
  localparam int  RELEASE_EDGES      = 2;   // PD release synchroniser
  localparam int  MASK_CYCLES        = 32;
  localparam int  HOLD_CYCLES        = 128;
  localparam int  FLAG_LATENCY       = 2;   // clock edges from sampling FLAG_RAW to FLAG
  localparam int  POLARITY_LATENCY   = 2;   // clock edges from sampling CPOL to POLARITY
  localparam int  FIRST_FLAG_EDGE    = RELEASE_EDGES + MASK_CYCLES + 1;
  localparam int  CPOL_TO_FLAG_EDGES = POLARITY_LATENCY + HOLD_CYCLES + 1;

  // BENCH TIMING
  // Stimulus moves only on whole nanoseconds and the strobes sit half-way between them.
  localparam real HALF_PERIOD  = 500.0;
  localparam real GUARD        = 1.0;     // window either side of a clock edge, ns
  localparam real STROBE       = 263.0;
  localparam int  SEED         = 1;
  localparam int  RANDOM_STEPS = 1200;

  logic clk      = 1'b0;
  logic clock_on = 1'b1;
  logic pd       = 1'b0;
  logic flag_raw = 1'b0;
  logic cpol     = 1'b0;
  logic flag;
  logic polarity;

  int failures = 0;
  int checks   = 0;
  int either   = 0;                       // model checks with more than one outcome left
  int most_histories = 1;
  int seed     = SEED;

  wake_sequencer dut (
    .clk(clk), .pd(pd), .flag_raw(flag_raw), .cpol(cpol), .flag(flag), .polarity(polarity)
  );

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // EVENT LOGS
  real  clock_edges[$];
  real  pd_times[$];
  logic pd_levels[$];
  real  raw_times[$];
  logic raw_levels[$];
  real  cpol_times[$];
  logic cpol_levels[$];

  initial begin
    pd_times.push_back(0.0);
    pd_levels.push_back(pd);
    raw_times.push_back(0.0);
    raw_levels.push_back(flag_raw);
    cpol_times.push_back(0.0);
    cpol_levels.push_back(cpol);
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

  always @(cpol) begin
    cpol_times.push_back($realtime);
    cpol_levels.push_back(cpol);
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

  // Bit n is set when an edge at t may have sampled CPOL at level n: the level before the window
  // and every level set inside it.
  function automatic logic [1:0] cpol_choices(input real t);
    logic [1:0] choices;
    choices = 2'b00;
    for (int i = cpol_times.size() - 1; i >= 0; i--) begin
      if (cpol_times[i] <= t + GUARD) begin
        if (cpol_levels[i] === 1'b1) choices[1] = 1'b1;
        else                         choices[0] = 1'b1;
        if (cpol_times[i] < t - GUARD) return choices;
      end
    end
    return choices;
  endfunction

  // REFERENCE MODEL
  // A rising CLK edge with PD low counts, and PD high clears the count. After the n-th counted edge
  // POLARITY is CPOL as sampled at edge n - 1, and the flag takes FLAG_RAW as sampled at edge n - 2,
  // or low while n < FIRST_FLAG_EDGE. The flag keeps its value instead at an edge where POLARITY was
  // high, and at the first HOLD_CYCLES edges after it was last seen high.
  //
  // Where PD falls or CPOL moves within GUARD of an edge, the model cannot tell which level that edge
  // took, so it keeps one history for each outcome. A release near an edge gives a history that
  // counts the edge and one that does not, and CPOL near an edge gives one for each level it had.
  // Histories that reach the same state are merged, and a strobe drops those that the outputs
  // contradict, so the bench follows the outcome the sequencer took. A FLAG_RAW change within GUARD
  // of an edge is sampled as x, which a check accepts as either level.
  typedef struct packed {
    logic [10:0]             counted;        // up to 1000
    logic [FLAG_LATENCY:0]   raw_samples;    // bit 0 from the latest counted edge
    logic [POLARITY_LATENCY-1:0] cpol_samples;
    logic [7:0]              normal_edges;   // edges with POLARITY low since it was last high, up to HOLD_CYCLES
    logic                    flag;
  } model_state;

  localparam int MOST_HISTORIES = 64;

  bit         known = 1'b0;               // a PD edge has cleared the sequencer
  model_state histories [MOST_HISTORIES];
  model_state next_histories [MOST_HISTORIES];
  int         history_count = 1;
  int         next_count = 0;
  int         next_edge = 0;
  real        last_edge = -1.0e9;

  function automatic model_state cleared_state();
    model_state state;
    state.counted      = '0;
    state.raw_samples  = '0;
    state.cpol_samples = '0;
    state.normal_edges = 8'(HOLD_CYCLES);
    state.flag         = 1'b0;
    return state;
  endfunction

  function automatic model_state after_edge(input model_state state, input logic raw_sample,
                                            input logic cpol_sample);
    model_state next;
    logic       inverted;
    next = state;
    inverted = state.cpol_samples[POLARITY_LATENCY-1];
    if (state.counted < 1000) next.counted = state.counted + 1;
    next.raw_samples  = {state.raw_samples[FLAG_LATENCY-1:0], raw_sample};
    next.cpol_samples = {state.cpol_samples[POLARITY_LATENCY-2:0], cpol_sample};
    if (!inverted && state.normal_edges >= HOLD_CYCLES)
      next.flag = (next.counted >= FIRST_FLAG_EDGE) ? next.raw_samples[FLAG_LATENCY] : 1'b0;
    if (inverted)                              next.normal_edges = '0;
    else if (state.normal_edges < HOLD_CYCLES) next.normal_edges = state.normal_edges + 1;
    return next;
  endfunction

  function automatic logic state_flag(input model_state state);
    return state.flag;
  endfunction

  function automatic logic state_polarity(input model_state state);
    return state.cpol_samples[POLARITY_LATENCY-1];
  endfunction

  task automatic keep_history(input model_state state);
    for (int i = 0; i < next_count; i++)
      if (next_histories[i] === state) return;
    if (next_count == MOST_HISTORIES) begin
      failures++;
      $display("FAIL model %0t: more than %0d histories", $time, MOST_HISTORIES);
      return;
    end
    next_histories[next_count] = state;
    next_count++;
  endtask

  task automatic take_histories;
    for (int i = 0; i < next_count; i++) histories[i] = next_histories[i];
    history_count = next_count;
  endtask

  task automatic take_edge(input model_state state, input logic raw_sample, input logic [1:0] choices);
    if (choices[0]) keep_history(after_edge(state, raw_sample, 1'b0));
    if (choices[1]) keep_history(after_edge(state, raw_sample, 1'b1));
  endtask

  task automatic advance_model(input real up_to);
    real        t;
    logic       raw_sample;
    logic [1:0] choices;
    while (next_edge < clock_edges.size() && clock_edges[next_edge] <= up_to) begin
      t = clock_edges[next_edge];
      if (!known && pd_rose_between(last_edge, t)) known = 1'b1;
      if (known) begin
        raw_sample = raw_moved_near(t) ? 1'bx : raw_at(t);
        choices = cpol_choices(t);
        next_count = 0;
        if (pd_fell_near(t)) begin
          keep_history(cleared_state());
          take_edge(cleared_state(), raw_sample, choices);
        end else if (pd_at(t) === 1'b1 || pd_rose_between(last_edge, t)) begin
          if (pd_at(t) === 1'b0) take_edge(cleared_state(), raw_sample, choices);
          else                   keep_history(cleared_state());
        end else begin
          for (int i = 0; i < history_count; i++) take_edge(histories[i], raw_sample, choices);
        end
        take_histories();
        if (history_count > most_histories) most_histories = history_count;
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
    bit   powered_down;
    bit   matched;
    logic history_flag;
    logic history_polarity;
    logic first_flag;
    logic first_polarity;
    model_state state;

    now = $realtime;
    if (clock_edges.size() > 0 && now - clock_edges[clock_edges.size() - 1] < 2.0 * GUARD) return;
    advance_model(now);
    if (!known && pd_rose_between(-1.0e9, now)) begin
      known = 1'b1;
      histories[0] = cleared_state();
      history_count = 1;
    end
    if (!known) return;

    checks++;
    if (flag !== 1'b0 && flag !== 1'b1 || polarity !== 1'b0 && polarity !== 1'b1) begin
      failures++;
      $display("FAIL model %0t: flag=%b polarity=%b, not a level", $time, flag, polarity);
      return;
    end

    powered_down = (pd_at(now) === 1'b1 || pd_rose_between(last_edge, now));
    if (powered_down) begin
      if (flag !== 1'b0 || polarity !== 1'b0) begin
        failures++;
        $display("FAIL model %0t: flag=%b polarity=%b in power-down", $time, flag, polarity);
      end
      return;
    end

    // Outcomes left
    first_flag = state_flag(histories[0]);
    first_polarity = state_polarity(histories[0]);
    for (int i = 0; i < history_count; i++)
      if (state_flag(histories[i]) !== first_flag || state_flag(histories[i]) === 1'bx
          || state_polarity(histories[i]) !== first_polarity) begin
        either++;
        break;
      end

    next_count = 0;
    for (int i = 0; i < history_count; i++) begin
      history_flag = state_flag(histories[i]);
      history_polarity = state_polarity(histories[i]);
      if ((history_flag === 1'bx || history_flag === flag) && history_polarity === polarity) begin
        next_histories[next_count] = histories[i];
        next_count++;
      end
    end

    matched = (next_count > 0);
    if (matched) begin
      take_histories();
    end else begin
      failures++;
      $display("FAIL model %0t: flag=%b polarity=%b, no history agrees (pd=%b, flag_raw=%b, cpol=%b)",
               $time, flag, polarity, pd, flag_raw, cpol);
      for (int i = 0; i < history_count; i++) begin
        state = histories[i];
        $display("  history %0d: counted %0d, flag %b, polarity %b, normal edges %0d", i,
                 state.counted, state.flag, state_polarity(state), state.normal_edges);
      end
    end
  endtask

  initial begin
    histories[0] = cleared_state();
    #0.5;
    forever begin
      strobe();
      #(STROBE);
    end
  end

  // DIRECTED CHECKS
  task automatic expect_outputs(input logic flag_level, input logic polarity_level, input string what);
    checks++;
    if (flag !== flag_level || polarity !== polarity_level) begin
      failures++;
      $display("FAIL %s %0t: flag=%b polarity=%b expected %b %b", what, $time, flag, polarity,
               flag_level, polarity_level);
    end
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Called right after a release, so the next rising edge is the first one counted.
  task automatic expect_mask(input logic raw_level, input string what);
    for (int n = 1; n <= FIRST_FLAG_EDGE + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs((n >= FIRST_FLAG_EDGE) ? raw_level : 1'b0, 1'b0, what);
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

  // Moves CPOL 300 ns before a rising edge, which is then the first edge to sample it.
  task automatic set_cpol(input logic level);
    @(negedge clk);
    #200 cpol = level;
  endtask

  // Power-down and wake-up with the mask over on return.
  task automatic wake(input logic raw_level);
    @(negedge clk);
    flag_raw = raw_level;
    #200 power_down(2_000);
    edges(FIRST_FLAG_EDGE + 2);
    #100 expect_outputs(raw_level, 1'b0, "awake");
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
  int sample_edge;
  int flag_edge;

  initial begin
    // POWER-UP
    #1 flag_raw = 1'b1;
    pd = 1'b1;
    #5_000;
    expect_outputs(1'b0, 1'b0, "power-down");

    // WAKE-UP WITH THE ELECTRODE OFF
    release_after_edge();
    expect_mask(1'b1, "wake-up, electrode off");

    // ELECTRODE OFF AFTER THE MASK
    flag_raw = 1'b0;
    #200 power_down(2_000);
    expect_mask(1'b0, "wake-up, electrode on");
    @(negedge clk) flag_raw = 1'b1;
    edges(1);
    #100 expect_outputs(1'b0, 1'b0, "FLAG_RAW sampled");
    edges(1);
    #100 expect_outputs(1'b0, 1'b0, "FLAG_RAW one edge on");
    edges(1);
    #100 expect_outputs(1'b1, 1'b0, "FLAG_RAW two edges on");

    // FLAG_RAW GLITCHES BETWEEN EDGES
    @(negedge clk);
    #200 flag_raw = 1'b0;
    #50  flag_raw = 1'b1;
    edges(1);
    #100 flag_raw = 1'b0;
    #50  flag_raw = 1'b1;
    edges(3);
    #100 expect_outputs(1'b1, 1'b0, "low glitches between edges");
    flag_raw = 1'b0;
    edges(3);
    #100 expect_outputs(1'b0, 1'b0, "electrode back on");
    @(negedge clk);
    #250 flag_raw = 1'b1;
    #5   flag_raw = 1'b0;
    edges(3);
    #100 expect_outputs(1'b0, 1'b0, "5 ns high glitch in the low phase");

    // FLAG_RAW PULSE ACROSS ONE EDGE
    @(negedge clk);
    #400 flag_raw = 1'b1;
    edges(1);
    #100 flag_raw = 1'b0;
    edges(1);
    #100 expect_outputs(1'b0, 1'b0, "pulse across an edge, not yet through");
    edges(1);
    #100 expect_outputs(1'b1, 1'b0, "pulse across an edge, one cycle of FLAG");
    edges(1);
    #100 expect_outputs(1'b0, 1'b0, "pulse across an edge, FLAG falls after one cycle");

    // SHORT PD PULSES, CLOCK RUNNING
    flag_raw = 1'b1;
    edges(3);
    #100 expect_outputs(1'b1, 1'b0, "before the short pulses");
    @(negedge clk);
    #100 power_down(5);
    #1 expect_outputs(1'b0, 1'b0, "5 ns PD pulse in the low phase");
    expect_mask(1'b1, "mask after a 5 ns pulse");
    @(negedge clk);
    #20 power_down(400);
    #1 expect_outputs(1'b0, 1'b0, "400 ns PD pulse in the low phase");
    expect_mask(1'b1, "mask after a 400 ns pulse");
    @(posedge clk);
    #100 power_down(300);
    #1 expect_outputs(1'b0, 1'b0, "300 ns PD pulse in the high phase");
    @(negedge clk);
    expect_mask(1'b1, "mask after a pulse in the high phase");
    @(negedge clk);
    #300 power_down(400);
    #1 expect_outputs(1'b0, 1'b0, "400 ns PD pulse across a rising edge");
    for (int n = 1; n <= FIRST_FLAG_EDGE; n++) begin
      @(posedge clk);
      #100 expect_outputs((n == FIRST_FLAG_EDGE) ? 1'b1 : 1'b0, 1'b0, "mask after a pulse across an edge");
    end

    // PD DURING THE MASK
    #200 power_down(2_000);
    edges(20);
    #100 expect_outputs(1'b0, 1'b0, "inside the mask");
    #200 power_down(300);
    expect_mask(1'b1, "mask restarted by PD");

    // CLOCK STOPPED IN POWER-DOWN
    @(negedge clk);
    #100 pd = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "power-down, clock running");
    clock_on = 1'b0;
    #10_000 expect_outputs(1'b0, 1'b0, "power-down, clock stopped low");
    flag_raw = 1'b0;
    #1_000 flag_raw = 1'b1;
    #3_000 pd = 1'b0;
    #5_000 expect_outputs(1'b0, 1'b0, "released, clock still stopped");
    clock_on = 1'b1;
    for (int n = 1; n <= FIRST_FLAG_EDGE + 1; n++) begin
      @(posedge clk);
      #100 expect_outputs((n >= FIRST_FLAG_EDGE) ? 1'b1 : 1'b0, 1'b0, "mask from the clock's restart");
    end
    @(posedge clk);
    #100 clock_on = 1'b0;
    #1_000 pd = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "power-down, clock stopped high");
    #5_000 pd = 1'b0;
    #5_000 expect_outputs(1'b0, 1'b0, "released, clock stopped high");
    clock_on = 1'b1;
    expect_mask(1'b1, "mask after a stop in the high phase");

    // CLOCK STOPPED WHILE ACTIVE
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 flag_raw = 1'b0;
    #10_000 expect_outputs(1'b1, 1'b0, "clock stopped, electrode back on, FLAG holds high");
    clock_on = 1'b1;
    edges(3);
    #100 expect_outputs(1'b0, 1'b0, "clock restarted, FLAG falls");
    @(posedge clk);
    #100 clock_on = 1'b0;
    #1_000 flag_raw = 1'b1;
    #10_000 expect_outputs(1'b0, 1'b0, "clock stopped high, electrode off, FLAG holds low");
    clock_on = 1'b1;
    edges(3);
    #100 expect_outputs(1'b1, 1'b0, "clock restarted, FLAG rises");

    // PD PULSE WITH THE CLOCK STOPPED WHILE ACTIVE
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 power_down(300);
    #1 expect_outputs(1'b0, 1'b0, "300 ns PD pulse, clock stopped");
    #5_000 expect_outputs(1'b0, 1'b0, "after the pulse, clock stopped");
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
      #100 expect_outputs(1'b0, 1'b0, "release at an edge, inside the mask");
      edges(2);
      #100 expect_outputs(1'b1, 1'b0, "release at an edge, mask over");
    end
    for (offset = -1; offset <= 1; offset++) begin
      @(negedge clk);
      #(HALF_PERIOD + offset) flag_raw = ~flag_raw;
      edges(3);
    end

    // POLARITY WITH THE ELECTRODE ON
    wake(1'b0);
    set_cpol(1'b1);
    for (int n = 1; n <= 20; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b0, n >= POLARITY_LATENCY, "inverted polarity, electrode on");
    end
    set_cpol(1'b0);
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b0, n < POLARITY_LATENCY, "normal polarity, electrode on");
    end

    // ELECTRODE OFF IN THE INVERTED POLARITY
    // FLAG rises at the first edge after the hold, CPOL_TO_FLAG_EDGES edges after CPOL falls.
    set_cpol(1'b1);
    edges(10);
    @(negedge clk) flag_raw = 1'b1;
    for (int n = 1; n <= 20; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b0, 1'b1, "electrode off in the inverted polarity, held");
    end
    set_cpol(1'b0);
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(n >= CPOL_TO_FLAG_EDGES, n < POLARITY_LATENCY, "electrode off in the inverted polarity");
    end

    // ELECTRODE BACK ON IN THE INVERTED POLARITY
    set_cpol(1'b1);
    edges(10);
    @(negedge clk) flag_raw = 1'b0;
    for (int n = 1; n <= 20; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b1, 1'b1, "electrode back on in the inverted polarity, held");
    end
    set_cpol(1'b0);
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(n < CPOL_TO_FLAG_EDGES, n < POLARITY_LATENCY, "electrode back on in the inverted polarity");
    end

    // ELECTRODE OFF DURING THE HOLD
    // FLAG_RAW rises before the edge sample_edge, counted from CPOL falling. Samples up to the edge
    // CPOL_TO_FLAG_EDGES - FLAG_LATENCY reach FLAG at the hold's end, and a later one two edges after it.
    for (int late = 0; late < 3; late++) begin
      sample_edge = (late == 0) ? 60 : CPOL_TO_FLAG_EDGES - FLAG_LATENCY + late - 1;
      flag_edge = (late == 2) ? CPOL_TO_FLAG_EDGES + 1 : CPOL_TO_FLAG_EDGES;
      flag_raw = 1'b0;
      edges(5);
      set_cpol(1'b1);
      edges(5);
      set_cpol(1'b0);
      for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
        if (n == sample_edge) @(negedge clk) flag_raw = 1'b1;
        @(posedge clk);
        #100 expect_outputs(n >= flag_edge, n < POLARITY_LATENCY, "electrode off during the hold");
      end
    end

    // POLARITY CHANGE WITH THE ELECTRODE OFF
    // FLAG_RAW drops while DEMOD slews back, and the hold keeps FLAG high through it.
    set_cpol(1'b1);
    for (int n = 1; n <= 10; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b1, n >= POLARITY_LATENCY, "electrode off, inverted polarity");
    end
    flag_raw = 1'b0;
    set_cpol(1'b0);
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      if (n == 80) flag_raw = 1'b1;
      @(posedge clk);
      #100 expect_outputs(1'b1, n < POLARITY_LATENCY, "electrode off, normal polarity");
    end

    // SHORT CPOL PULSES
    // A pulse that no rising edge sees is lost. One across an edge gives a clock of POLARITY and a full hold.
    flag_raw = 1'b0;
    edges(3);
    @(negedge clk);
    #100 cpol = 1'b1;
    #300 cpol = 1'b0;
    #50  cpol = 1'b1;
    #5   cpol = 1'b0;
    @(posedge clk);
    #100 cpol = 1'b1;
    #300 cpol = 1'b0;
    @(negedge clk) flag_raw = 1'b1;
    for (int n = 1; n <= FLAG_LATENCY + 2; n++) begin
      @(posedge clk);
      #100 expect_outputs(n > FLAG_LATENCY, 1'b0, "pulses between edges, missed");
    end
    flag_raw = 1'b0;
    edges(3);
    @(negedge clk);
    #300 cpol = 1'b1;
    #400 cpol = 1'b0;
    #100 flag_raw = 1'b1;
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(n >= CPOL_TO_FLAG_EDGES, n == 1, "400 ns CPOL pulse across an edge");
    end

    // CPOL IN POWER-DOWN
    // PD clears POLARITY at once, and a wake-up starts in the normal polarity.
    set_cpol(1'b1);
    edges(3);
    #100 expect_outputs(1'b1, 1'b1, "before power-down, inverted polarity");
    pd = 1'b1;
    #1 expect_outputs(1'b0, 1'b0, "PD clears POLARITY");
    #5_000 cpol = 1'b0;
    #5_000 cpol = 1'b1;
    #5_000 cpol = 1'b0;
    @(negedge clk) pd = 1'b0;
    expect_mask(1'b1, "wake-up after CPOL in power-down");
    cpol = 1'b1;
    #5_000 pd = 1'b1;
    #5_000 release_after_edge();
    for (int n = 1; n <= FIRST_FLAG_EDGE + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b0, n >= POLARITY_LATENCY, "wake-up with CPOL high");
    end
    set_cpol(1'b0);
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(n >= CPOL_TO_FLAG_EDGES, n < POLARITY_LATENCY, "CPOL falls after a wake-up with it high");
    end

    // CPOL DURING THE MASK
    // The hold outlasts the mask, so FLAG rises a full hold after POLARITY falls.
    #200 pd = 1'b1;
    #2_000 release_after_edge();
    for (int n = 1; n <= 22 + HOLD_CYCLES + 5; n++) begin
      if (n == 11) cpol = 1'b1;
      if (n == 21) cpol = 1'b0;
      @(posedge clk);
      #100 expect_outputs(n >= 22 + HOLD_CYCLES + 1, n >= 12 && n < 22, "CPOL during the mask");
    end

    // CPOL WITH THE CLOCK STOPPED IN POWER-DOWN
    @(negedge clk);
    #100 pd = 1'b1;
    clock_on = 1'b0;
    #2_000 cpol = 1'b1;
    #2_000 pd = 1'b0;
    #5_000 expect_outputs(1'b0, 1'b0, "released with CPOL high, clock stopped");
    clock_on = 1'b1;
    for (int n = 1; n <= 5; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b0, n >= POLARITY_LATENCY, "clock restarted with CPOL high");
    end
    set_cpol(1'b0);
    edges(CPOL_TO_FLAG_EDGES + 3);
    #100 expect_outputs(1'b1, 1'b0, "awake, electrode off");

    // CPOL WITH THE CLOCK STOPPED WHILE ACTIVE
    // POLARITY and FLAG freeze together. On the restart FLAG_RAW's fall meets the inverted polarity
    // in the synchroniser and is held.
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 cpol = 1'b1;
    #1_000 flag_raw = 1'b0;
    #10_000 expect_outputs(1'b1, 1'b0, "clock stopped, CPOL high, both frozen");
    clock_on = 1'b1;
    for (int n = 1; n <= 5; n++) begin
      @(posedge clk);
      #100 expect_outputs(1'b1, n >= POLARITY_LATENCY, "clock restarted, CPOL high");
    end
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 cpol = 1'b0;
    #10_000 expect_outputs(1'b1, 1'b1, "clock stopped, CPOL low, both frozen");
    clock_on = 1'b1;
    for (int n = 1; n <= CPOL_TO_FLAG_EDGES + 3; n++) begin
      @(posedge clk);
      #100 expect_outputs(n < CPOL_TO_FLAG_EDGES, n < POLARITY_LATENCY, "clock restarted, CPOL low");
    end
    @(posedge clk);
    #100 clock_on = 1'b0;
    #1_000 cpol = 1'b1;
    #1_000 cpol = 1'b0;
    #10_000 expect_outputs(1'b0, 1'b0, "CPOL pulse with the clock stopped high");
    clock_on = 1'b1;
    @(negedge clk) flag_raw = 1'b1;
    edges(FLAG_LATENCY + 1);
    #100 expect_outputs(1'b1, 1'b0, "pulse with the clock stopped, missed");

    // CPOL AT A CLOCK EDGE
    for (offset = -1; offset <= 1; offset++) begin
      @(negedge clk);
      #(HALF_PERIOD + offset) cpol = 1'b1;
      edges(3);
      #100 expect_outputs(1'b1, 1'b1, "CPOL rose at an edge");
      @(negedge clk);
      #(HALF_PERIOD + offset) cpol = 1'b0;
      edges(3);
      #100 expect_outputs(1'b1, 1'b0, "CPOL fell at an edge");
      edges(CPOL_TO_FLAG_EDGES);
    end

    // RANDOM
    for (step = 0; step < RANDOM_STEPS; step++) begin
      choice = pick(0, 99);
      if (choice < 20) begin
        #(pick(1, 40_000));
      end else if (choice < 32) begin
        #(pick(1, 3_000)) flag_raw = ~flag_raw;
      end else if (choice < 42) begin
        #(pick(1, 3_000)) flag_raw = ~flag_raw;
        #(pick(1, 400))   flag_raw = ~flag_raw;
      end else if (choice < 54) begin
        #(pick(1, 3_000)) power_down(pick(5, 999));
      end else if (choice < 62) begin
        #(pick(1, 3_000)) pd = 1'b1;
        #(pick(100, 10_000)) clock_on = (pick(0, 1) == 1);
        #(pick(100, 10_000)) if (pick(0, 1) == 1) flag_raw = ~flag_raw;
        #(pick(100, 10_000)) if (pick(0, 1) == 1) cpol = ~cpol;
        #(pick(100, 10_000)) pd = 1'b0;
        #(pick(0, 10_000)) clock_on = 1'b1;
      end else if (choice < 70) begin
        #(pick(1, 3_000)) clock_on = 1'b0;
        #(pick(100, 10_000)) if (pick(0, 1) == 1) flag_raw = ~flag_raw;
        #(pick(100, 10_000)) if (pick(0, 1) == 1) cpol = ~cpol;
        #(pick(100, 10_000)) if (pick(0, 3) == 0) power_down(pick(5, 3_000));
        #(pick(100, 10_000)) clock_on = 1'b1;
      end else if (choice < 76) begin
        @(negedge clk);
        #(HALF_PERIOD + pick(-2, 2)) flag_raw = ~flag_raw;
      end else if (choice < 81) begin
        #(pick(1, 3_000)) pd = 1'b1;
        @(negedge clk);
        #(HALF_PERIOD + pick(-2, 2)) pd = 1'b0;
      end else if (choice < 87) begin
        #(pick(1, 3_000)) cpol = ~cpol;
      end else if (choice < 93) begin
        #(pick(1, 3_000)) cpol = ~cpol;
        #(pick(1, 999))   cpol = ~cpol;
      end else if (choice < 97) begin
        @(negedge clk);
        #(HALF_PERIOD + pick(-2, 2)) cpol = ~cpol;
      end else begin
        #(pick(1, 3_000)) cpol = 1'b1;
        #(pick(1_000, 200_000)) cpol = 1'b0;
      end
    end

    clock_on = 1'b1;
    cpol = 1'b0;
    #200_000;
    $display("note: %0d of the model checks had more than one outcome left (PD, FLAG_RAW or CPOL within %0.1f ns of an edge), at most %0d histories",
             either, GUARD, most_histories);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
