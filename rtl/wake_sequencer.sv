// Masks the electrode-off flag for a fixed count of clocks after power-down is released.
`timescale 1ns / 1ps

module wake_sequencer #(
  parameter int MASK_CYCLES = 32
) (
  input  logic clk,
  input  logic pd,        // 1 = power-down, asynchronous
  input  logic flag_raw,  // comparator output, asynchronous
  output logic flag
);

  localparam int COUNT_BITS = $clog2(MASK_CYCLES + 1);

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

  // FLAG SYNCHRONISER
  logic [1:0] flag_sync;

  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) flag_sync <= 2'b00;
    else    flag_sync <= {flag_sync[0], flag_raw};
  end

  // FLAG REGISTER
  always_ff @(posedge gated_clk or posedge pd) begin
    if (pd) flag <= 1'b0;
    else    flag <= mask_done & flag_sync[1];
  end

endmodule
