// Sequential fraction divider

`timescale 1ps / 1ps

module fraction_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] numerator,
  input  logic [15:0] denominator,
  output logic        done,
  output logic [15:0] quotient
);

  logic [16:0] remainder;
  logic [16:0] shifted;
  logic [4:0]  steps;
  logic        busy;

  assign shifted = {remainder[15:0], 1'b0};

  // Restoring division, one quotient bit a cycle, for numerator < denominator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      steps     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= {1'b0, numerator};
        quotient  <= '0;
        steps     <= 5'd16;
        busy      <= 1'b1;
      end else if (busy) begin
        if (shifted >= {1'b0, denominator}) begin
          remainder <= shifted - {1'b0, denominator};
          quotient  <= {quotient[14:0], 1'b1};
        end else begin
          remainder <= shifted;
          quotient  <= {quotient[14:0], 1'b0};
        end
        steps <= steps - 5'd1;
        if (steps == 5'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
