// Register writes and refusals

`timescale 1ps / 1fs

module tb_regs;

  harness h ();

  logic [31:0] word;
  logic [31:0] saved   [16];
  logic [31:0] current [16];
  logic        same;

  task automatic snapshot(input logic into_saved);
    for (int a = 0; a < 16; a++) begin
      h.read_reg(4'(a), word);
      if (into_saved)
        saved[a] = word;
      else
        current[a] = word;
    end
  endtask

  task automatic compare_except(input int skip, input string what);
    snapshot(1'b0);
    same = 1'b1;
    for (int a = 0; a < 16; a++) begin
      if (a != skip && a != 4 && current[a] !== saved[a]) begin
        $display("  address %0d changed from %h to %h", a, saved[a], current[a]);
        same = 1'b0;
      end
    end
    h.check(same, what);
  endtask

  // Try one ratio write and report whether it was taken
  task automatic try_ratio(input logic [3:0] address, input logic [31:0] data,
                           input logic expect_taken, input string what);
    h.write_reg(4'd4, 32'h20);
    snapshot(1'b1);
    h.write_reg(address, data);
    h.read_reg(address, word);
    if (expect_taken) begin
      h.check(word == data && !h.ratio_error, {what, " taken"});
      compare_except(address, {what, " leaves the other registers"});
    end else begin
      h.check(h.ratio_error, {what, " refused with ratio_error"});
      compare_except(-1, {what, " changes nothing"});
    end
  endtask

  initial begin
    h.reset_all();

    // Check every output after reset
    h.check((^{h.reg_rdata, h.band, h.trim, h.pfd_en, h.aux_en, h.cal_up,
               h.force_en, h.level_sel, h.ratio, h.lock, h.loss_of_lock,
               h.cal_busy, h.cal_done, h.cal_failed, h.ratio_error}) !== 1'bx,
            "no unknown output after reset");

    // Read the reset values
    h.read_reg(4'd0, word);
    h.check(word == 32'h0, "ctrl resets to 0");
    h.read_reg(4'd1, word);
    h.check(word == {11'd0, 5'd12, 16'd52429}, "ratio resets to 12.8");
    h.read_reg(4'd2, word);
    h.check(word == 32'h33, "codes reset to band 3, trim 3");
    h.read_reg(4'd4, word);
    h.check(word == 32'h0, "status resets to 0");
    h.check(h.band == 3'd3 && h.trim == 3'd3 && !h.pfd_en && !h.force_en && !h.aux_en,
            "outputs idle after reset");

    // Write plain registers
    h.write_reg(4'd3, 32'hffff_ff5a);
    h.read_reg(4'd3, word);
    h.check(word == 32'h5a, "aux_delay holds 8 bits");
    h.write_reg(4'd0, 32'h0000_0039);
    h.read_reg(4'd0, word);
    h.check(word == 32'h39, "ctrl keeps enable, dvfs_sel and manual, not the pulses");
    h.write_reg(4'd0, 32'h0);
    h.write_reg(4'd9, 32'h0000_2a65);
    h.read_reg(4'd9, word);
    h.check(word == 32'h2a65, "stored codes 0 read back");
    h.write_reg(4'd15, 32'h1234_ff77);
    h.read_reg(4'd15, word);
    h.check(word == 32'hff77, "stored codes 3 read back");
    h.write_reg(4'd2, 32'h0000_0052);
    h.read_reg(4'd2, word);
    h.check(word == 32'h33, "codes read back the codes in use, not the manual codes");

    // Ratio limits
    try_ratio(4'd1, {11'd0, 5'd8, 16'd0},      1'b1, "ratio 8.0");
    try_ratio(4'd1, {11'd0, 5'd15, 16'hffff},  1'b1, "ratio 15.99998");
    try_ratio(4'd1, {11'd0, 5'd16, 16'd0},     1'b1, "ratio 16.0");
    try_ratio(4'd1, {11'd0, 5'd7, 16'hffff},   1'b0, "ratio 7.99998");
    try_ratio(4'd1, {11'd0, 5'd16, 16'd1},     1'b0, "ratio 16.00002");
    try_ratio(4'd1, {11'd0, 5'd17, 16'd0},     1'b0, "ratio 17.0");
    try_ratio(4'd1, {11'd0, 5'd0, 16'd0},      1'b0, "ratio 0");
    try_ratio(4'd1, {11'd0, 5'd31, 16'd12345}, 1'b0, "ratio 31.19");
    for (int i = 0; i < 4; i++) begin
      try_ratio(4'(8 + 2 * i), {11'd0, 5'd9 + 5'(i), 16'd4660}, 1'b1,
                $sformatf("entry %0d ratio %0d.07", i, 9 + i));
      try_ratio(4'(8 + 2 * i), {11'd0, 5'd16, 16'd2}, 1'b0,
                $sformatf("entry %0d ratio 16.00003", i));
      try_ratio(4'(8 + 2 * i), {11'd0, 5'd4, 16'd0}, 1'b0,
                $sformatf("entry %0d ratio 4.0", i));
    end

    // Clear ratio_error by writing 1 to its status bit
    h.write_reg(4'd1, 32'h0);
    h.check(h.ratio_error, "ratio_error set");
    h.write_reg(4'd4, 32'h1f);
    h.check(h.ratio_error, "writing other status bits keeps ratio_error");
    h.write_reg(4'd4, 32'h20);
    h.check(!h.ratio_error, "writing 1 to bit 5 clears ratio_error");

    // Unmapped addresses take nothing and set nothing
    snapshot(1'b1);
    h.write_reg(4'd5, 32'hffff_ffff);
    h.write_reg(4'd6, 32'hffff_ffff);
    h.write_reg(4'd7, 32'hffff_ffff);
    compare_except(-1, "unmapped writes change nothing");
    h.check(!h.ratio_error, "unmapped writes leave ratio_error clear");
    h.read_reg(4'd6, word);
    h.check(word == 32'h0, "unmapped address reads 0");

    h.finish();
  end

endmodule
