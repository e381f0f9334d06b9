// Reference monitor and lock flags

`timescale 1ps / 1ps

module ref_monitor #(
  parameter int SILENT_CYCLES = 4
) (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_ref_n,
  input  logic rst_div_n,
  input  logic lock_ref,
  input  logic loss_toggle,
  input  logic clear_toggle,
  input  logic lost_ack_toggle,
  output logic lock,
  output logic loss_of_lock,
  output logic lost_toggle
);

  logic       rise_toggle;
  logic       fall_toggle;
  logic       rise_sync;
  logic       fall_sync;
  logic       rise_last;
  logic       fall_last;
  logic       activity;
  logic       armed;
  logic [2:0] silent;
  logic       new_loss;
  logic       pending;
  logic       lock_blocked;
  logic       lock_sync;
  logic       loss_sync;
  logic       loss_seen;
  logic       clear_sync;
  logic       clear_seen;
  logic       ack_sync;

  // Toggle on both reference edges. With rising edges alone a 1 GHz divider
  // clock could see four quiet cycles while the reference runs.
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      rise_toggle <= 1'b0;
    else
      rise_toggle <= ~rise_toggle;
  end

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      fall_toggle <= 1'b0;
    else
      fall_toggle <= ~fall_toggle;
  end

  // Bring the toggles and requests into the divider domain
  sync_bit rise_synchroniser  (.clk(div_clk), .rst_n(rst_div_n), .data(rise_toggle),  .data_sync(rise_sync));
  sync_bit fall_synchroniser  (.clk(div_clk), .rst_n(rst_div_n), .data(fall_toggle),  .data_sync(fall_sync));
  sync_bit lock_synchroniser  (.clk(div_clk), .rst_n(rst_div_n), .data(lock_ref),     .data_sync(lock_sync));
  sync_bit loss_synchroniser  (.clk(div_clk), .rst_n(rst_div_n), .data(loss_toggle),  .data_sync(loss_sync));
  sync_bit clear_synchroniser (.clk(div_clk), .rst_n(rst_div_n), .data(clear_toggle), .data_sync(clear_sync));
  sync_bit ack_synchroniser   (.clk(div_clk), .rst_n(rst_div_n), .data(lost_ack_toggle), .data_sync(ack_sync));

  assign activity = (rise_sync != rise_last) || (fall_sync != fall_last);
  // A loss stays pending until the reference side acknowledges it
  assign pending  = lost_toggle != ack_sync;
  assign new_loss = armed && !activity && !pending && silent >= 3'(SILENT_CYCLES - 1);

  // Watch for quiet divider cycles
  always_ff @(posedge div_clk or negedge rst_div_n) begin
    if (!rst_div_n) begin
      rise_last <= 1'b0;
      fall_last <= 1'b0;
      armed     <= 1'b0;
      silent    <= '0;
      lost_toggle  <= 1'b0;
      lock_blocked <= 1'b0;
    end else begin
      rise_last <= rise_sync;
      fall_last <= fall_sync;

      // Arm on the first reference edge after reset
      if (activity)
        armed <= 1'b1;

      if (activity)
        silent <= '0;
      else if (silent != 3'(SILENT_CYCLES))
        silent <= silent + 3'd1;

      if (new_loss)
        lost_toggle <= ~lost_toggle;

      // Keep lock low until the detector's own lock has been seen low
      if (new_loss)
        lock_blocked <= 1'b1;
      else if (!lock_sync)
        lock_blocked <= 1'b0;
    end
  end

  // Drive the flags from this domain, so they move with the reference stopped
  always_ff @(posedge div_clk or negedge rst_div_n) begin
    if (!rst_div_n) begin
      lock         <= 1'b0;
      loss_of_lock <= 1'b0;
      loss_seen    <= 1'b0;
      clear_seen   <= 1'b0;
    end else begin
      lock       <= lock_sync && !lock_blocked && !pending && !new_loss;
      loss_seen  <= loss_sync;
      clear_seen <= clear_sync;
      if (new_loss || loss_sync != loss_seen)
        loss_of_lock <= 1'b1;
      else if (clear_sync != clear_seen)
        loss_of_lock <= 1'b0;
    end
  end

endmodule
