// Reference lost and restored around sinter_ctrl

`timescale 1ps / 1fs

module tb_monitor;

  harness h ();

  integer div_edges;
  integer lock_fall_edge;
  integer loss_rise_edge;
  integer timeout;
  integer unknown_samples;
  logic   counting;
  logic   loss_seen_early;
  logic [31:0] word;

  // Count divider edges from the last reference edge, sampling after each
  always @(posedge h.div_clk) begin
    #1;
    if (counting) begin
      div_edges = div_edges + 1;
      if (!h.lock && lock_fall_edge < 0) lock_fall_edge = div_edges;
      if (h.loss_of_lock && loss_rise_edge < 0) loss_rise_edge = div_edges;
      if ((^{h.lock, h.loss_of_lock, h.ratio, h.band, h.aux_en, h.pfd_en}) === 1'bx) begin
        unknown_samples = unknown_samples + 1;
        $display("monitor: unknown at %0t: %b %b %b %b %b %b", $realtime, h.lock, h.loss_of_lock,
                 h.ratio, h.band, h.aux_en, h.pfd_en);
      end
    end
  end

  always @(posedge h.loss_of_lock) if (!counting) loss_seen_early = 1'b1;

  logic returned;
  logic aux_dropped;
  always @(negedge h.aux_en) if (returned) aux_dropped = 1'b1;

  initial begin
    counting        = 1'b0;
    loss_seen_early = 1'b0;
    returned        = 1'b0;
    aux_dropped     = 1'b0;
    div_edges       = 0;
    lock_fall_edge  = -1;
    loss_rise_edge  = -1;
    unknown_samples = 0;
    h.reset_all();

    // Close at 12.8 in band 4 with the register's codes
    h.ring.n_locked = h.word_ratio(h.ratio_word(12.8));
    h.write_reg(4'd1, h.ratio_word(12.8));
    h.write_reg(4'd2, 32'h34);
    h.write_reg(4'd0, 32'h23);
    timeout = 0;
    while (!h.lock && timeout < 50) begin
      #100000;
      timeout = timeout + 1;
    end
    h.check(h.lock && h.pfd_en && !h.force_en && h.band == 3'd4, "manual start locks");
    #10000000;
    h.check(h.lock && !h.loss_of_lock && !loss_seen_early, "lock held, no loss of lock");

    // Stop the reference high for 2 us
    @(posedge h.ref_clk);
    #1;
    h.ref_running = 1'b0;
    counting      = 1'b1;
    #2000000;
    counting = 1'b0;
    $display("monitor: lock fell after %0d and loss_of_lock rose after %0d divider edges",
             lock_fall_edge, loss_rise_edge);
    $display("lock_fall_edges = %0d", lock_fall_edge);
    $display("loss_rise_edges = %0d", loss_rise_edge);
    h.check(lock_fall_edge > 0 && lock_fall_edge <= 8, "lock cleared within 8 divider cycles");
    h.check(loss_rise_edge > 0 && loss_rise_edge <= 8, "loss_of_lock set within 8 divider cycles");
    h.check(unknown_samples == 0, "no unknown output while the reference is stopped");
    h.check(!h.lock && h.loss_of_lock, "flags hold while the reference is stopped");

    // Restore the reference on its own phase grid and relock as a DVFS change
    h.ref_running = 1'b1;
    returned      = 1'b1;
    timeout = 0;
    while (!h.lock && timeout < 50) begin
      #100000;
      timeout = timeout + 1;
    end
    $display("relock_ns = %0d", timeout * 100);
    h.check(aux_dropped, "auxiliary pump off after the reference returns");
    h.check(h.lock && h.aux_en && h.pfd_en, "loop relocks with both pumps");
    h.check(h.loss_of_lock, "loss_of_lock stays set until written");
    h.read_reg(4'd4, word);
    h.check(word[1:0] == 2'b11, "status reads lock and loss_of_lock");

    // Clear loss_of_lock by writing 1 to its bit
    h.write_reg(4'd4, 32'h2);
    repeat (10) @(posedge h.ref_clk);
    h.check(!h.loss_of_lock && h.lock, "writing 1 to bit 1 clears loss_of_lock");
    h.read_reg(4'd4, word);
    h.check(word[1:0] == 2'b01, "status reads the clear");
    #10000000;
    h.check(h.lock && !h.loss_of_lock, "lock held after the clear");
    h.finish();
  end

endmodule
