// Tri-state phase detector

`timescale 1fs / 1fs

module pfd (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic enable,
  output logic up,
  output logic down
);

  real reset_s;

  initial begin
    string path, line, key;
    int file, row, column;
    real value;

    reset_s = -1.0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "pfd: no +params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pfd: cannot open %s", path);
    while ($fgets(line, file))
      if ($sscanf(line, "%s %d %d %f", key, row, column, value) == 4 && key == "pfd_reset_s")
        reset_s = value;
    $fclose(file);
    if (reset_s < 0.0)
      $fatal(1, "pfd: pfd_reset_s missing from %s", path);
    up = 1'b0;
    down = 1'b0;
  end

  always @(posedge ref_clk)
    if (enable) up = 1'b1;

  always @(posedge div_clk)
    if (enable) down = 1'b1;

  // Hold both outputs low while disabled
  always @(enable)
    if (!enable) begin
      up = 1'b0;
      down = 1'b0;
    end

  // Clear both after the reset overlap. An edge that arrives during the
  // overlap is lost, as it is in the NAND-reset leaf.
  always @(posedge up or posedge down)
    if (up && down) begin
      #(reset_s * 1.0e15);
      up = 1'b0;
      down = 1'b0;
    end

endmodule
