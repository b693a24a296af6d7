// Register block with read-back of the control bits and the status.
`timescale 1ns / 1ps

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       lock,         // lock pin, raw
    input  logic [1:0] err,
    input  logic [1:0] band,
    output logic [7:0] rdata,        // register at addr on the last edge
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
  logic       restart_alone;
  logic       lock_sync;
  logic [7:0] selected;

  // WRITES
  // A restart written alone (0x01) leaves relock and the force bits as they are, so that a
  // restart needs no copy of them. Every other ctrl write sets all four.
  assign restart_alone = wdata[4:0] == 5'b00001;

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
      if (we && addr == CTRL && !restart_alone) {forced_band, force_band, relock} <= wdata[4:1];
      if (we && addr == ICODE) code <= wdata[2:0];
      if (we && addr == LOCKCNT) lockcnt <= wdata[1:0];
    end
  end

  // Thermometer, code c sets bits 0 to c-1
  assign icode = ~(8'hff << code);

  // READ-BACK
  // The lock pin falls with a raw vmon flag between edges, so it is synchronised first.
  sync2 u_lock_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (lock),
      .q    (lock_sync)
  );

  always_comb begin
    case (addr)
      CTRL:    selected = {3'd0, forced_band, force_band, relock, 1'b0};
      ICODE:   selected = {5'd0, code};
      LOCKCNT: selected = {6'd0, lockcnt};
      default: selected = {3'd0, band, err, lock_sync};  // status
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else rdata <= selected;
  end

endmodule
