// Divider controls from the ratio

`timescale 1ps / 1ps

module ratio_map (
  input  logic [4:0] ratio,
  output logic [3:0] r,
  output logic       e3,
  output logic       e4
);

  assign e4 = ratio[4];
  assign e3 = ratio[4] | ratio[3];

  // Tie the p input of every cell out of use low
  assign r = {ratio[3] & e4, ratio[2] & e3, ratio[1:0]};

endmodule
