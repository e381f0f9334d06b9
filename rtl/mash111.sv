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
  logic [2:0]  carry1, carry2, carry3;
  logic [5:0]  next_ratio;

  // Each stage adds the registered residue of the stage before, so no adder
  // feeds another in one cycle, and stage k's carry comes k - 1 cycles after
  // the textbook's: c1[n] = C1[n], c2[n] = C2[n-1], c3[n] = C3[n-2], where the
  // textbook's output is y[m] = C1[m] + C2[m] - C2[m-1] + C3[m] - 2 C3[m-1]
  // + C3[m-2]. The carry registers hold c[n-1], c[n-2] and c[n-3] in bits 0
  // to 2, so in cycle n next_ratio is y[n-3] = c1[n-3] + c2[n-2] - c2[n-3]
  // + c3[n-1] - 2 c3[n-2] + c3[n-3], and ratio follows the textbook's
  // sequence three clock edges late.
  assign sum1 = acc1 + frac;
  assign sum2 = acc2 + acc1;
  assign sum3 = acc3 + acc2;

  // Add the cancelled carries to the integer part
  assign next_ratio = int_part + carry1[2] + carry2[1] + carry3[0] + carry3[2]
                      - carry2[2] - {carry3[1], 1'b0};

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
      carry2 <= {carry2[1:0], sum2[16]};
      carry3 <= {carry3[1:0], sum3[16]};
      ratio  <= next_ratio[4:0];
    end
  end

endmodule
