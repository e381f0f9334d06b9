// Divider-domain ratio and band registers

`timescale 1ps / 1ps

module divider_ctrl #(
  parameter logic [4:0] COUNT_RATIO = 5'd8
) (
  input  logic        div_clk,
  // The same divider output on a clock tree of its own, so that the ratio
  // reaches the divider within its first input period
  input  logic        ratio_clk,
  input  logic        rst_n,

  // Settings from the reference domain, held while a request is open
  input  logic        request_toggle,
  input  logic [4:0]  set_int,
  input  logic [15:0] set_frac,
  input  logic [2:0]  set_band,
  input  logic        set_count_mode,
  output logic        ack_toggle,

  output logic [4:0]  ratio,
  output logic [2:0]  band
);

  logic        request_sync;
  logic [4:0]  int_part;
  logic [15:0] frac;
  logic [2:0]  band_next;
  logic        count_mode;
  logic [2:0]  band_delayed;
  logic        count_delayed;
  logic [4:0]  modulator_ratio;

  sync_bit request_synchroniser (
    .clk       (div_clk),
    .rst_n     (rst_n),
    .data      (request_toggle),
    .data_sync (request_sync)
  );

  // Take the new settings on a divider edge
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      int_part   <= 5'd16;
      frac       <= '0;
      band_next  <= 3'd3;
      count_mode <= 1'b0;
      ack_toggle <= 1'b0;
    end else if (request_sync != ack_toggle) begin
      int_part   <= set_int;
      frac       <= set_frac;
      band_next  <= set_band;
      count_mode <= set_count_mode;
      ack_toggle <= request_sync;
    end
  end

  mash111 modulator (
    .clk      (div_clk),
    .rst_n    (rst_n),
    .int_part (int_part),
    .frac     (frac),
    .ratio    (modulator_ratio)
  );

  // Delay band and mode by the modulator's own stage, so that band and
  // ratio reach the divider on the same edge
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      band_delayed  <= 3'd3;
      count_delayed <= 1'b0;
      band          <= 3'd3;
    end else begin
      band_delayed  <= band_next;
      count_delayed <= count_mode;
      band          <= band_delayed;
    end
  end

  // Ratio register on the short tree
  always_ff @(posedge ratio_clk or negedge rst_n) begin
    if (!rst_n)
      ratio <= 5'd16;
    else
      ratio <= count_delayed ? COUNT_RATIO : modulator_ratio;
  end

endmodule
