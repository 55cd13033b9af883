// Counts samples of the wake-up sequencer's outputs that read x or z once PD has been asserted.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic clk;
  logic clock_on = 1'b0;
  logic pd;
  logic flag_raw = 1'b1;
  logic cpol;
  logic flag;
  logic polarity;
  logic armed = 1'b0;                    // PD has been asserted
  int   unknown = 0;
  int   samples = 0;

  wake_sequencer dut (
    .clk(clk), .pd(pd), .flag_raw(flag_raw), .cpol(cpol), .flag(flag), .polarity(polarity)
  );

  always #500 if (clock_on) clk = ~clk;

  // Strobes fall between the stimulus times and clear of the cells' unit delay.
  initial begin
    #250.5;
    forever begin
      if (armed) begin
        samples++;
        if (flag !== 1'b0 && flag !== 1'b1 || polarity !== 1'b0 && polarity !== 1'b1) begin
          unknown++;
          $display("UNKNOWN %0t: flag=%b polarity=%b pd=%b clk=%b cpol=%b", $time, flag, polarity, pd, clk, cpol);
        end
      end
      #97;
    end
  end

  task automatic run_clock(input int cycles);
    clock_on = 1'b1;
    #(1_000 * cycles);
  endtask

  initial begin
    // POWER-UP
    // Supplies ramp with PD, CLK and CPOL undriven, so PD rises from x as a power-on reset drives it.
    #1 pd = 1'b1;
    #2 clk = 1'b0;
    #7 armed = 1'b1;
    run_clock(2);
    cpol = 1'b1;
    run_clock(3);

    // RELEASE, ELECTRODE OFF, INVERTED CARRIER
    #300 pd = 1'b0;
    run_clock(40);
    cpol = 1'b0;
    run_clock(140);

    // PD PULSE, CLOCK STOPPED LOW
    cpol = 1'b1;
    run_clock(5);
    @(negedge clk);
    #100 clock_on = 1'b0;
    #1_000 pd = 1'b1;
    #300 pd = 1'b0;
    #1_000 cpol = 1'b0;
    #5_000 run_clock(40);

    // PD PULSE, CLOCK STOPPED HIGH
    @(posedge clk);
    #100 clock_on = 1'b0;
    #1_000 cpol = 1'b1;
    #1_000 pd = 1'b1;
    #300 pd = 1'b0;
    #5_000 run_clock(40);
    cpol = 1'b0;
    run_clock(140);

    // POWER-DOWN, CLOCK STOPPED
    #300 pd = 1'b1;
    #1_000 clock_on = 1'b0;
    #2_000 cpol = 1'b1;
    #8_000 pd = 1'b0;
    #5_000 run_clock(40);
    cpol = 1'b0;
    run_clock(140);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
