// Loop logic for d_cosim

`timescale 1ps / 1ps

module loop_logic (
  input  logic       fdiv,
  input  logic       fref,
  input  logic       rst_n,
  input  logic       ratio_select,
  input  logic       aux_restart,
  output logic [3:0] r,
  output logic       e3,
  output logic       e4,
  output logic       aux_en,
  output logic [4:0] ratio
);

  logic [4:0]  int_a, int_b, int_part;
  logic [15:0] frac_a, frac_b, frac;
  logic [7:0]  aux_delay;
  logic        select_q;

  // Read the settings from the d_cosim sim_args
  initial begin
    if (!$value$plusargs("int_a=%d", int_a)) int_a = 5'd12;
    if (!$value$plusargs("frac_a=%d", frac_a)) frac_a = 16'd52429;
    if (!$value$plusargs("int_b=%d", int_b)) int_b = int_a;
    if (!$value$plusargs("frac_b=%d", frac_b)) frac_b = frac_a;
    if (!$value$plusargs("aux_delay=%d", aux_delay)) aux_delay = 8'd16;
    $display("loop_logic: A %0d + %0d/65536, B %0d + %0d/65536, aux_delay %0d",
             int_a, frac_a, int_b, frac_b, aux_delay);
  end

  // Retime the selection into the divider domain
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n)
      select_q <= 1'b0;
    else
      select_q <= ratio_select;
  end

  assign int_part = select_q ? int_b : int_a;
  assign frac     = select_q ? frac_b : frac_a;

  mash111 modulator (
    .clk      (fdiv),
    .rst_n    (rst_n),
    .int_part (int_part),
    .frac     (frac),
    .ratio    (ratio)
  );

  ratio_map map (
    .ratio (ratio),
    .r     (r),
    .e3    (e3),
    .e4    (e4)
  );

  aux_enable aux (
    .clk       (fref),
    .rst_n     (rst_n),
    .restart   (aux_restart),
    .aux_delay (aux_delay),
    .aux_en    (aux_en)
  );

endmodule
