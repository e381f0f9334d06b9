// Reset test of the control logic

`timescale 1ps / 1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [31:0] reg_wdata = 32'd0;

  logic [31:0] reg_rdata;
  logic [2:0]  band, trim;
  logic [1:0]  level_sel;
  logic [4:0]  ratio;
  logic        pfd_en, aux_en, cal_up, force_en;
  logic        lock, loss_of_lock, cal_busy, cal_done, cal_failed, ratio_error;

  sinter_ctrl dut (
    .ref_clk      (ref_clk),
    .div_clk      (div_clk),
    .ratio_clk    (div_clk),
    .rst_n        (rst_n),
    .reg_write    (reg_write),
    .reg_address  (reg_address),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .band         (band),
    .trim         (trim),
    .pfd_en       (pfd_en),
    .aux_en       (aux_en),
    .cal_up       (cal_up),
    .force_en     (force_en),
    .level_sel    (level_sel),
    .ratio        (ratio),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_busy     (cal_busy),
    .cal_done     (cal_done),
    .cal_failed   (cal_failed),
    .ratio_error  (ratio_error)
  );

  // Reference at 250 MHz, divider output at 320 MHz
  always #2000 ref_clk = ~ref_clk;
  always #1562 div_clk = ~div_clk;

  // Report each output as known or not
  task automatic check(input string moment);
    report(moment, "reg_rdata", (^reg_rdata) === 1'bx);
    report(moment, "band", (^band) === 1'bx);
    report(moment, "trim", (^trim) === 1'bx);
    report(moment, "pfd_en", (^pfd_en) === 1'bx);
    report(moment, "aux_en", (^aux_en) === 1'bx);
    report(moment, "cal_up", (^cal_up) === 1'bx);
    report(moment, "force_en", (^force_en) === 1'bx);
    report(moment, "level_sel", (^level_sel) === 1'bx);
    report(moment, "ratio", (^ratio) === 1'bx);
    report(moment, "lock", (^lock) === 1'bx);
    report(moment, "loss_of_lock", (^loss_of_lock) === 1'bx);
    report(moment, "cal_busy", (^cal_busy) === 1'bx);
    report(moment, "cal_done", (^cal_done) === 1'bx);
    report(moment, "cal_failed", (^cal_failed) === 1'bx);
    report(moment, "ratio_error", (^ratio_error) === 1'bx);
  endtask

  task automatic report(input string moment, input string name, input bit unknown);
    $display("output moment=%s name=%s unknown=%0d", moment, name, unknown);
  endtask

  // Hold reset for eight reference cycles, then release it
  initial begin
    repeat (8) @(posedge ref_clk);
    #1000 check("in_reset");
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    #1000 check("after_reset");
    $finish(0);
  end

endmodule
