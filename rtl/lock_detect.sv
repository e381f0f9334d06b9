// Lock detector

`timescale 1ps / 1ps

module lock_detect #(
  parameter int WINDOW_CYCLES = 8,
  parameter int LOCK_WINDOWS  = 64
) (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_ref_n,
  input  logic rst_div_n,
  input  logic enable,
  output logic lock,
  output logic loss_toggle
);

  localparam int PHASE_BITS = $clog2(WINDOW_CYCLES);
  localparam int GOOD_BITS  = $clog2(LOCK_WINDOWS);

  logic [5:0]            div_binary;
  logic [5:0]            div_gray;
  logic [5:0]            gray_stage;
  logic [5:0]            gray_sync;
  logic [5:0]            sample;
  logic [5:0]            last_sample;
  logic [5:0]            window_count;
  logic [PHASE_BITS-1:0] phase;
  logic [GOOD_BITS-1:0]  good;
  logic                  primed;

  // Count divider cycles in Gray code
  always_ff @(posedge div_clk or negedge rst_div_n) begin
    if (!rst_div_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 6'd1;
      div_gray   <= (div_binary + 6'd1) ^ ((div_binary + 6'd1) >> 1);
    end
  end

  // Sample on the falling reference edge. The modulator moves each divider
  // edge by up to about two VCO periods around the rising edge, so windows
  // bounded by rising edges would miscount in fractional mode.
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      gray_stage <= '0;
      gray_sync  <= '0;
    end else begin
      gray_stage <= div_gray;
      gray_sync  <= gray_stage;
    end
  end

  // Convert the sample back to binary
  assign sample = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3)
                  ^ (gray_sync >> 4) ^ (gray_sync >> 5);

  assign window_count = sample - last_sample;

  // Judge one window every WINDOW_CYCLES reference cycles. The sample comes
  // from a falling-edge flop, so this is a half-cycle path of 2 ns.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase       <= '0;
      last_sample <= '0;
      good        <= '0;
      primed      <= 1'b0;
      lock        <= 1'b0;
      loss_toggle <= 1'b0;
    end else begin
      phase <= (phase == PHASE_BITS'(WINDOW_CYCLES - 1)) ? '0 : phase + 1'b1;
      if (!enable) begin
        good   <= '0;
        primed <= 1'b0;
        lock   <= 1'b0;
      end
      if (phase == PHASE_BITS'(WINDOW_CYCLES - 1)) begin
        last_sample <= sample;
        if (enable) begin
          primed <= 1'b1;
          if (primed) begin
            if (window_count == 6'(WINDOW_CYCLES)) begin
              if (good == GOOD_BITS'(LOCK_WINDOWS - 1))
                lock <= 1'b1;
              else
                good <= good + 1'b1;
            end else begin
              good <= '0;
              if (lock) begin
                lock        <= 1'b0;
                loss_toggle <= ~loss_toggle;
              end
            end
          end
        end
      end
    end
  end

endmodule
