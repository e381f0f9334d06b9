// Loop logic for d_cosim

`timescale 1ps / 10fs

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
  integer      prime;
  logic        select_q;
  logic        prime_clock = 1'b0;
  logic        priming = 1'b0;
  logic        modulator_clock;
  logic [4:0]  ratio_next, ratio_held;

  // Read the settings from the d_cosim sim_args
  initial begin
    if (!$value$plusargs("int_a=%d", int_a)) int_a = 5'd12;
    if (!$value$plusargs("frac_a=%d", frac_a)) frac_a = 16'd52429;
    if (!$value$plusargs("int_b=%d", int_b)) int_b = int_a;
    if (!$value$plusargs("frac_b=%d", frac_b)) frac_b = frac_a;
    if (!$value$plusargs("aux_delay=%d", aux_delay)) aux_delay = 8'd16;
    if (!$value$plusargs("prime=%d", prime)) prime = 0;
    $display("loop_logic: A %0d + %0d/65536, B %0d + %0d/65536, aux_delay %0d, prime %0d",
             int_a, frac_a, int_b, frac_b, aux_delay, prime);
  end

  // Step the modulator prime times, 0.2 ps apart, when reset is released,
  // so that a deck started in lock continues a modulator sequence of the
  // settling run.  A divider edge inside that burst would be lost, and the
  // bench checks that none comes there.
  always @(posedge rst_n) begin
    ratio_held = ratio_next;
    priming = 1'b1;
    repeat (prime) begin
      #0.1 prime_clock = 1'b1;
      #0.1 prime_clock = 1'b0;
    end
    priming = 1'b0;
  end

  assign modulator_clock = priming ? prime_clock : fdiv;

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
    .clk      (modulator_clock),
    .rst_n    (rst_n),
    .int_part (int_part),
    .frac     (frac),
    .ratio    (ratio_next)
  );

  // Hold the outputs through the burst, so that the analog side sees one
  // change at its end rather than a time step at every one of its steps
  assign ratio = priming ? ratio_held : ratio_next;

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
