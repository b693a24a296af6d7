// Eight pcmp measurements and their majority.
`timescale 1ns / 1ps

module period_check (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic abort,
    input  logic slow,          // synchronised pcmp result
    output logic arm,
    output logic done,
    output logic read_slow
);

  logic       active;
  logic [1:0] phase;       // arm high in 0 to 2, low in 3
  logic [2:0] index;
  logic [3:0] slow_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active     <= 1'b0;
      arm        <= 1'b0;
      phase      <= '0;
      index      <= '0;
      slow_count <= '0;
    end else if (abort) begin
      active     <= 1'b0;
      arm        <= 1'b0;
      phase      <= '0;
      index      <= '0;
      slow_count <= '0;
    end else if (start) begin
      active     <= 1'b1;
      arm        <= 1'b1;
      phase      <= '0;
      index      <= '0;
      slow_count <= '0;
    end else if (active) begin
      case (phase)
        2'd2: begin
          arm        <= 1'b0;
          slow_count <= slow_count + {3'd0, slow};
          phase      <= 2'd3;
        end
        2'd3: begin
          phase <= 2'd0;
          if (index == 3'd7) begin
            active <= 1'b0;
          end else begin
            arm   <= 1'b1;
            index <= index + 3'd1;
          end
        end
        default: phase <= phase + 2'd1;
      endcase
    end
  end

  assign done = active && phase == 2'd3 && index == 3'd7;

  // Four or more of eight reading slow counts as slow
  assign read_slow = slow_count >= 4'd4;

endmodule
