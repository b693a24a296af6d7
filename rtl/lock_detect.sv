// Lock window counter on the tap samplers and the vmon flags.
`timescale 1ns / 1ps

// The synchronisers are written out here rather than taken from sync2, so this file
// compiles alone when the detector runs inside the transistor loop.
module lock_detect (
    input  logic       clk_div,
    input  logic       rst_n,      // released on a clk_div edge
    input  logic [7:0] smp,
    input  logic       vfast,
    input  logic       vslow,
    input  logic [1:0] lockcnt,
    output logic       lock
);

  logic [3:0] meta;
  logic       tap5_high, tap1_high, fast, slow;
  logic       clear_n;
  logic [1:0] clean;     // window cycles since the last raw flag
  logic       window;
  logic [5:0] held;      // consecutive window cycles, less one
  logic [1:0] missed;    // consecutive misses while locked
  logic       locked;

  // SYNCHRONISERS
  // A raw flag clears them at once, so after a stopped reference no sample taken before
  // the stop can pass the window when clk_div starts again.
  assign clear_n = rst_n && !vfast && !vslow;

  always_ff @(posedge clk_div or negedge clear_n) begin
    if (!clear_n) begin
      meta <= '0;
      {tap5_high, tap1_high, fast, slow} <= '0;
    end else begin
      meta <= {smp[5], smp[1], vfast, vslow};
      {tap5_high, tap1_high, fast, slow} <= meta;
    end
  end

  // WINDOW
  assign window = tap5_high && !tap1_high && !fast && !slow;

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      held   <= '0;
      missed <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      missed <= '0;
      if (!window) held <= '0;
      else if (held >= {lockcnt, 4'hf}) locked <= 1'b1;
      else held <= held + 6'd1;
    end else if (window) begin
      missed <= '0;
    end else if (missed == 2'd3) begin
      locked <= 1'b0;
      held   <= '0;
      missed <= '0;
    end else begin
      missed <= missed + 2'd1;
    end
  end

  // FRESH WINDOW AFTER A FLAG
  always_ff @(posedge clk_div or negedge clear_n) begin
    if (!clear_n) clean <= '0;
    else if (!window) clean <= '0;
    else if (clean != 2'd3) clean <= clean + 2'd1;
  end

  // Either raw flag drops lock at once. A stopped reference also stops clk_div, so
  // nothing clocked could clear it while vctrl runs to the limiter, and lock returns
  // only after three window cycles on samples taken since the flag.
  assign lock = locked && clean == 2'd3 && !vfast && !vslow;

endmodule
