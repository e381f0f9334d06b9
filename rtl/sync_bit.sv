// Two-flop synchroniser

`timescale 1ps / 1ps

module sync_bit (
  input  logic clk,
  input  logic rst_n,
  input  logic data,
  output logic data_sync
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage     <= 1'b0;
      data_sync <= 1'b0;
    end else begin
      stage     <= data;
      data_sync <= stage;
    end
  end

endmodule
