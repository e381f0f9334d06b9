// MASH 1-1-1 modulator

`timescale 1ps / 1ps

module mash111 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  int_part,
  input  logic [15:0] frac,
  output logic [4:0]  ratio
);

  logic [15:0] acc1, acc2, acc3;
  logic [16:0] sum1, sum2, sum3;
  logic [2:0]  carry1;
  logic [1:0]  carry2;
  logic [2:0]  carry3;
  logic [5:0]  next_ratio;

  // Each stage adds the registered residue of the stage before, so no adder
  // feeds another in one cycle. The carry delays below line the three
  // stages up again: y = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2].
  assign sum1 = acc1 + frac;
  assign sum2 = acc2 + acc1;
  assign sum3 = acc3 + acc2;

  // Add the cancelled carries to the integer part
  assign next_ratio = int_part + carry1[2] + carry2[0] + carry3[0] + carry3[2]
                      - carry2[1] - {carry3[1], 1'b0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1   <= '0;
      acc2   <= '0;
      acc3   <= '0;
      carry1 <= '0;
      carry2 <= '0;
      carry3 <= '0;
      ratio  <= 5'd16;
    end else begin
      acc1   <= sum1[15:0];
      acc2   <= sum2[15:0];
      acc3   <= sum3[15:0];
      carry1 <= {carry1[1:0], sum1[16]};
      carry2 <= {carry2[0], sum2[16]};
      carry3 <= {carry3[1:0], sum3[16]};
      ratio  <= next_ratio[4:0];
    end
  end

endmodule
