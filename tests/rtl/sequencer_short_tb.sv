// Short run of the wake-up sequencer: mask length, stopped clock, sub-period PD pulse, polarity and hold.
`timescale 1ns / 1ps

module sequencer_short_tb;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic pd = 1'b0;
  logic flag_raw = 1'b0;
  logic cpol = 1'b0;
  logic flag;
  logic polarity;
  int   errors = 0;
  int   checks = 0;

  wake_sequencer dut (
    .clk(clk), .pd(pd), .flag_raw(flag_raw), .cpol(cpol), .flag(flag), .polarity(polarity)
  );

  always #500 if (clock_on) clk = ~clk;

  task automatic expect_flag(input logic value, input string what);
    checks++;
    if (flag !== value) begin
      errors++;
      $display("MISS %s: flag=%b expected %b at %0t", what, flag, value, $time);
    end
  endtask

  task automatic expect_polarity(input logic value, input string what);
    checks++;
    if (polarity !== value) begin
      errors++;
      $display("MISS %s: polarity=%b expected %b at %0t", what, polarity, value, $time);
    end
  endtask

  initial begin
    // CLOCK STOPPED IN POWER-DOWN
    flag_raw = 1'b1;
    #1 pd = 1'b1;
    #10_000;
    clock_on = 1'b0;
    #5_000;
    expect_flag(1'b0, "power-down, clock stopped");

    // RELEASE AND MASK
    clock_on = 1'b1;
    #2_300 pd = 1'b0;
    #30_000;
    expect_flag(1'b0, "inside the mask");
    #8_000;
    expect_flag(1'b1, "after the mask, electrode off");

    // ELECTRODE BACK ON
    flag_raw = 1'b0;
    #4_000;
    expect_flag(1'b0, "electrode back on");

    // SHORT PD PULSE WITH THE CLOCK RUNNING
    flag_raw = 1'b1;
    #4_000;
    expect_flag(1'b1, "before the short pulse");
    #200 pd = 1'b1;
    #300 pd = 1'b0;
    expect_flag(1'b0, "right after a 300 ns PD pulse");
    #20_000;
    expect_flag(1'b0, "mask restarted by the short pulse");
    #20_000;
    expect_flag(1'b1, "mask over after the short pulse");

    // CLOCK STOPPED WHILE ACTIVE
    // FLAG is synchronous to CLK, so it holds its level while the clock stops.
    #2_000;
    expect_flag(1'b1, "electrode off, clock running");
    clock_on = 1'b0;
    #1_000 flag_raw = 1'b0;
    #10_000;
    expect_flag(1'b1, "clock stopped, electrode back on: FLAG holds high");
    clock_on = 1'b1;
    #4_000;
    expect_flag(1'b0, "clock restarted: FLAG follows");
    clock_on = 1'b0;
    #1_000 flag_raw = 1'b1;
    #10_000;
    expect_flag(1'b0, "clock stopped, electrode off: FLAG holds low");
    clock_on = 1'b1;
    #4_000;
    expect_flag(1'b1, "clock restarted: FLAG rises");

    // SHORT PD PULSE WITH THE CLOCK STOPPED
    clock_on = 1'b0;
    #1_000 pd = 1'b1;
    #300 pd = 1'b0;
    #1_000;
    expect_flag(1'b0, "300 ns PD pulse, clock stopped");

    // POLARITY AND HOLD
    // The electrode comes off in the inverted polarity. FLAG rises 131 clocks after CPOL falls,
    // two for the synchroniser and one after the 128-clock hold.
    clock_on = 1'b1;
    #40_000;
    expect_flag(1'b1, "awake, electrode off");
    flag_raw = 1'b0;
    #4_000;
    expect_flag(1'b0, "awake, electrode on");
    #200 cpol = 1'b1;
    #1_000;
    expect_polarity(1'b0, "CPOL sampled once");
    #1_000;
    expect_polarity(1'b1, "polarity after two clocks");
    flag_raw = 1'b1;
    #20_000;
    expect_flag(1'b0, "electrode off in the inverted polarity, held low");
    cpol = 1'b0;
    #2_000;
    expect_polarity(1'b0, "normal polarity after two clocks");
    #128_000;
    expect_flag(1'b0, "last clock of the hold");
    #1_000;
    expect_flag(1'b1, "flagged after the hold");
    pd = 1'b1;
    #1;
    expect_polarity(1'b0, "PD clears the polarity");

    $display("%0d passed, %0d failed", checks - errors, errors);
    $finish;
  end

endmodule
