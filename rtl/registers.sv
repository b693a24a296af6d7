// Write-only register block.
`timescale 1ns / 1ps

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    output logic       restart,      // ctrl[0], high for one cycle
    output logic       relock,       // ctrl[1]
    output logic       force_band,   // ctrl[2]
    output logic [1:0] forced_band,  // ctrl[4:3]
    output logic [7:0] icode,
    output logic [1:0] lockcnt
);

  localparam logic [1:0] CTRL = 2'd0;
  localparam logic [1:0] ICODE = 2'd1;
  localparam logic [1:0] LOCKCNT = 2'd2;

  logic [2:0] code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart     <= 1'b0;
      relock      <= 1'b1;
      force_band  <= 1'b0;
      forced_band <= 2'd0;
      code        <= 3'd0;
      lockcnt     <= 2'd1;
    end else begin
      restart <= we && addr == CTRL && wdata[0];
      if (we && addr == CTRL) {forced_band, force_band, relock} <= wdata[4:1];
      if (we && addr == ICODE) code <= wdata[2:0];
      if (we && addr == LOCKCNT) lockcnt <= wdata[1:0];
    end
  end

  // Thermometer, code c sets bits 0 to c-1
  assign icode = ~(8'hff << code);

endmodule
