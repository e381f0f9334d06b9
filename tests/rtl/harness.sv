// Test harness around sinter_ctrl

`timescale 1ps / 1fs

module harness;

  logic        ref_clk;
  logic        div_clk;
  logic        ratio_clk;
  logic        rst_n;
  logic        reg_write;
  logic [3:0]  reg_address;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic [2:0]  band;
  logic [2:0]  trim;
  logic        pfd_en;
  logic        aux_en;
  logic        cal_up;
  logic        force_en;
  logic [1:0]  level_sel;
  logic [4:0]  ratio;
  logic        lock;
  logic        loss_of_lock;
  logic        cal_busy;
  logic        cal_done;
  logic        cal_failed;
  logic        ratio_error;

  integer      failures;
  logic        ref_running;
  real         ref_half_period;

  assign ratio_clk = div_clk;

  sinter_ctrl dut (.*);

  plant ring (
    .ref_clk   (ref_clk),
    .ratio     (ratio),
    .band      (band),
    .trim      (trim),
    .force_en  (force_en),
    .level_sel (level_sel),
    .cal_up    (cal_up),
    .pfd_en    (pfd_en),
    .div_clk   (div_clk)
  );

  // Reference, 250 MHz, stopped while ref_running is low
  initial begin
    failures        = 0;
    ref_running     = 1'b1;
    ref_half_period = 2000.0;
    ref_clk         = 1'b0;
    forever begin
      #(ref_half_period);
      if (ref_running)
        ref_clk = ~ref_clk;
    end
  end

  task automatic check(input logic condition, input string what);
    if (condition) begin
      $display("PASS %s", what);
    end else begin
      $display("FAIL %s", what);
      failures = failures + 1;
    end
  endtask

  task automatic write_reg(input logic [3:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_address = address;
    reg_wdata   = data;
    reg_write   = 1'b1;
    @(negedge ref_clk);
    reg_write   = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [31:0] data);
    @(negedge ref_clk);
    reg_address = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic reset_all;
    rst_n       = 1'b0;
    reg_write   = 1'b0;
    reg_address = '0;
    reg_wdata   = '0;
    #10000;
    rst_n = 1'b1;
    #10000;
  endtask

  function automatic logic [31:0] ratio_word(input real n);
    integer whole;
    integer fraction;
    whole    = $rtoi(n);
    fraction = $rtoi((n - whole) * 65536.0 + 0.5);
    return {11'd0, 5'(whole), 16'(fraction)};
  endfunction

  function automatic real word_ratio(input logic [31:0] word);
    return word[20:16] + word[15:0] / 65536.0;
  endfunction

  task automatic finish;
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
