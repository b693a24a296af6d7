// Digital top of Hilat, clocked by clk_div.
`timescale 1ns / 1ps

module hilat_logic (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic [7:0] smp,
    input  logic       slow,
    input  logic       vfast,
    input  logic       vslow,
    output logic [1:0] band,
    output logic       start_req,
    output logic       arm,
    output logic [7:0] icode,
    output logic       lock,
    output logic [1:0] err
);

  logic       rst_sync_n;
  logic       restart, relock, force_band;
  logic [1:0] forced_band;
  logic [1:0] lockcnt;
  logic       released;

  // Register writes are taken from the third clk_div edge after rst_n rises.
  reset_sync u_reset_sync (
      .clk       (clk_div),
      .rst_n     (rst_n),
      .rst_sync_n(rst_sync_n)
  );

  registers u_registers (
      .clk        (clk_div),
      .rst_n      (rst_sync_n),
      .we         (reg_we),
      .addr       (reg_addr),
      .wdata      (reg_wdata),
      .lock       (lock),
      .err        (err),
      .band       (band),
      .rdata      (reg_rdata),
      .restart    (restart),
      .relock     (relock),
      .force_band (force_band),
      .forced_band(forced_band),
      .icode      (icode),
      .lockcnt    (lockcnt)
  );

  sequencer u_sequencer (
      .clk        (clk_div),
      .rst_n      (rst_sync_n),
      .restart    (restart),
      .relock     (relock),
      .force_band (force_band),
      .forced_band(forced_band),
      .slow       (slow),
      .vfast      (vfast),
      .vslow      (vslow),
      .lock       (lock),
      .band       (band),
      .start_req  (start_req),
      .arm        (arm),
      .released   (released),
      .err        (err)
  );

  // Held in reset until each release, so the lock count starts at the release.
  lock_detect u_lock_detect (
      .clk_div(clk_div),
      .rst_n  (released),
      .smp    (smp),
      .vfast  (vfast),
      .vslow  (vslow),
      .lockcnt(lockcnt),
      .lock   (lock)
  );

endmodule
