// DVFS changes from stored entries

`timescale 1ps / 1fs

module tb_dvfs;

  harness h ();

  logic [2:0]  last_band;
  logic [4:0]  last_ratio;
  integer      change_edges;
  integer      split_edges;
  integer      cycles;
  integer      timeout;
  logic        loss_seen;
  logic        closed;
  logic [31:0] word;
  real         next_n;

  // Band and ratio must change on the same divider edge
  always @(posedge h.div_clk) begin
    #1;
    if (h.band != last_band) begin
      change_edges = change_edges + 1;
      if (h.ratio == last_ratio) split_edges = split_edges + 1;
      h.ring.n_locked = next_n;
      h.ring.aligned  = 1'b0;
    end
    last_band  = h.band;
    last_ratio = h.ratio;
  end

  always @(posedge h.loss_of_lock) loss_seen = 1'b1;

  logic aux_fell;
  logic lock_fell;
  always @(negedge h.aux_en) aux_fell = 1'b1;
  always @(negedge h.lock) lock_fell = 1'b1;

  task automatic wait_lock(input string what);
    timeout = 0;
    while (!h.lock && timeout < 60) begin
      #100000;
      timeout = timeout + 1;
    end
    $display("dvfs: %s locked after %0d ns", what, timeout * 100);
    h.check(h.lock && h.aux_en, {what, " locks with both pumps"});
  endtask

  // Apply one entry and measure the auxiliary delay in reference cycles
  task automatic change(input logic [1:0] entry, input real n, input logic [2:0] band,
                        input logic [2:0] trim, input integer delay, input string what);
    closed    = h.pfd_en;
    next_n    = n;
    aux_fell  = 1'b0;
    lock_fell = 1'b0;
    h.write_reg(4'd0, {27'd0, entry, 3'b101});
    wait (h.dut.sequencer.aux_restart);
    wait (!h.dut.sequencer.aux_restart);
    cycles = 0;
    while (!h.aux_en && cycles < 300) begin
      @(posedge h.ref_clk);
      #1;
      cycles = cycles + 1;
    end
    $display("dvfs: %s auxiliary pump after %0d reference cycles", what, cycles);
    h.check(aux_fell || !closed, {what, ": auxiliary pump off for the change"});
    h.check(lock_fell || !closed, {what, ": lock cleared by the change"});
    h.check(cycles == delay, $sformatf("%s: auxiliary delay %0d", what, delay));
    h.check(h.band == band && h.trim == trim, {what, ": band and trim applied"});
    wait_lock(what);
    h.read_reg(4'd2, word);
    h.check(word[2:0] == band && word[6:4] == trim, {what, ": codes read back"});
  endtask

  initial begin
    loss_seen    = 1'b0;
    change_edges = 0;
    split_edges  = 0;
    last_band    = 3'd3;
    last_ratio   = 5'd16;
    next_n       = 8.0;
    h.reset_all();
    h.ring.n_locked = 8.0;

    // Store three entries and a register delay
    h.write_reg(4'd8,  h.ratio_word(8.0));
    h.write_reg(4'd9,  32'h0000_0031);
    h.write_reg(4'd10, h.ratio_word(16.0));
    h.write_reg(4'd11, 32'h0000_2857);
    h.write_reg(4'd12, h.ratio_word(13.0));
    h.write_reg(4'd13, 32'h0000_0024);
    h.write_reg(4'd3,  32'd25);

    // Close from idle on entry 0, then step up, down and across
    change(2'd0, 8.0, 3'd1, 3'd3, 25, "idle to 2.0 GHz");
    change(2'd1, 16.0, 3'd7, 3'd5, 40, "2.0 to 4.0 GHz");
    change(2'd0, 8.0, 3'd1, 3'd3, 25, "4.0 to 2.0 GHz");
    h.write_reg(4'd3, 32'd0);
    change(2'd2, 13.0, 3'd4, 3'd2, 1, "2.0 to 3.25 GHz");

    $display("dvfs: %0d band changes, %0d apart from their ratio change", change_edges, split_edges);
    h.check(change_edges == 4 && split_edges == 0, "band and ratio change on the same divider edge");
    h.check(!loss_seen && !h.loss_of_lock, "no loss_of_lock from accepted changes");
    h.check(!h.cal_done && !h.cal_failed && !h.cal_busy, "DVFS leaves the calibration flags");
    h.finish();
  end

endmodule
