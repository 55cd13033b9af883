// Masks the electrode-off flag after power-down and holds it across carrier polarity changes.
`timescale 1ns / 1ps

module wake_sequencer #(
  parameter int MASK_CYCLES = 32,
  parameter int HOLD_CYCLES = 128
) (
  input  logic clk,
  input  logic pd,        // 1 = power-down, asynchronous
  input  logic flag_raw,  // comparator output, asynchronous
  input  logic cpol,      // 1 = inverted carrier, asynchronous
  output logic flag,
  output logic polarity   // to the carrier switch
);

  localparam int COUNT_BITS = $clog2(MASK_CYCLES + 1);
  localparam int HOLD_BITS  = $clog2(HOLD_CYCLES + 1);

  // CLOCK GATE
  // The kit's latch-based gate stops the clock in power-down, because a
  // free-running clock into the flip-flops costs more than the leakage budget.
  logic enable;
  logic gated_clk;

  assign enable = ~pd;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );

  // RELEASE SYNCHRONISER
  // PD clears every register asynchronously, so the clock may stop while PD
  // is high and a PD pulse shorter than a clock period still clears the mask.
  logic [1:0] release_sync;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  logic running;
  assign running = release_sync[1];

  // MASK COUNTER
  logic [COUNT_BITS-1:0] count;
  logic                  mask_done;

  assign mask_done = (count == COUNT_BITS'(MASK_CYCLES));

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd)                       count <= '0;
    else if (running && !mask_done) count <= count + 1'b1;
  end

  // POLARITY SYNCHRONISER
  // The clear makes the macro wake with the normal carrier whatever CPOL is.
  logic [1:0] polarity_sync;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) polarity_sync <= 2'b00;
    else    polarity_sync <= {polarity_sync[0], cpol};
  end

  assign polarity = polarity_sync[1];

  // HOLD COUNTER
  // DEMOD slews through the low-pass after each polarity change, so FLAG_RAW
  // means nothing then. The flag register holds while POLARITY is high and for
  // HOLD_CYCLES clocks after it falls, long enough for the slowest filter corner.
  logic [HOLD_BITS-1:0] hold_left;
  logic                 holding;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd)                  hold_left <= '0;
    else if (polarity)       hold_left <= HOLD_BITS'(HOLD_CYCLES);
    else if (hold_left != 0) hold_left <= hold_left - 1'b1;
  end

  assign holding = polarity | (hold_left != 0);

  // FLAG SYNCHRONISER
  logic [1:0] flag_sync;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) flag_sync <= 2'b00;
    else    flag_sync <= {flag_sync[0], flag_raw};
  end

  // FLAG REGISTER
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd)            flag <= 1'b0;
    else if (!holding) flag <= mask_done & flag_sync[1];
  end

endmodule
