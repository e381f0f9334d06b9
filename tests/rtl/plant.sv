// Behavioural ring and divider for the RTL tests

`timescale 1ps / 1fs

module plant (
  input  logic       ref_clk,
  input  logic [4:0] ratio,
  input  logic [2:0] band,
  input  logic [2:0] trim,
  input  logic       force_en,
  input  logic [1:0] level_sel,
  input  logic       cal_up,
  input  logic       pfd_en,
  output logic       div_clk
);

  // Ring: f = f_bottom x band_step^band x (1 + gain_per_volt (vc - V_mid)).
  // Set by the test before it starts the logic.
  real f_bottom      = 1.8e9;
  real band_step     = 1.155;
  real gain_per_volt = 1.0;
  real i_cpm         = 40e-6;
  real r1            = 3.0e3;
  real v_lo          = 0.222;
  real v_mid         = 0.350;
  real v_hi          = 0.483;
  real v_test        = 0.350;

  // Closed loop: the ring runs at n_locked x f_ref, aligned to the
  // reference rising edge that follows pfd_en, as an ideal loop would
  real n_locked      = 12.8;
  real f_ref         = 250e6;

  real vc;
  real f_ring;
  real next_edge;
  real vco_period;
  integer divider_cycles;

  initial divider_cycles = 0;

  function automatic real level_volts(input logic [1:0] sel);
    case (sel)
      2'd0:    return v_lo;
      2'd1:    return v_mid;
      2'd2:    return v_hi;
      default: return v_test;
    endcase
  endfunction

  always @* begin
    vc = level_volts(level_sel);
    if (cal_up)
      vc = vc + i_cpm * r1 * (1.116 ** ($itor(trim) - 3.0));
    f_ring = f_bottom * (band_step ** $itor(band)) * (1.0 + gain_per_volt * (vc - v_mid));
  end

  // Produce one divider output period for each commanded ratio. Edges of
  // the closed loop are counted from the alignment edge to avoid drift.
  real    origin;
  longint vco_count;
  logic   aligned;

  // A ring that has stopped gives no divider edges
  logic running;

  initial begin
    aligned = 1'b0;
    running = 1'b1;
  end

  always @(negedge pfd_en) aligned = 1'b0;

  initial begin
    div_clk = 1'b0;
    #1000;
    forever begin
      wait (running);
      if (pfd_en && !aligned) begin
        @(posedge ref_clk);
        origin    = $realtime;
        vco_count = 0;
        aligned   = 1'b1;
      end
      if (aligned) begin
        vco_period = 1.0e12 / (n_locked * f_ref);
        vco_count  = vco_count + ratio;
        next_edge  = origin + vco_count * vco_period;
      end else begin
        vco_period = 1.0e12 / f_ring;
        next_edge  = $realtime + ratio * vco_period;
      end
      div_clk = 1'b1;
      divider_cycles = divider_cycles + 1;
      #((next_edge - $realtime) / 2.0);
      div_clk = 1'b0;
      #(next_edge - $realtime);
    end
  end

endmodule
