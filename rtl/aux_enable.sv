// Auxiliary-pump enable counter

`timescale 1ps / 1ps

module aux_enable (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic [7:0] aux_delay,
  output logic       aux_en
);

  logic [7:0] count;

  // restart is a level. While it is sampled high the count stays at zero and
  // aux_en low; aux_en rises max(aux_delay, 1) cycles after the last such edge.
  // Reset counts as a restart, so the loop closes on the main pump alone.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      aux_en <= 1'b0;
    end else if (restart) begin
      count  <= '0;
      aux_en <= 1'b0;
    end else if (!aux_en) begin
      count  <= count + 8'd1;
      aux_en <= count + 9'd1 >= aux_delay;
    end
  end

endmodule
