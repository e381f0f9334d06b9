// Frequency counter

`timescale 1ps / 1fs

module tb_counter;

  localparam int GATE_CYCLES = 2048;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic        start;
  logic        busy;
  logic        done;
  logic [15:0] count;
  real         div_period;
  logic        div_running;
  integer      failures;
  real         expected;

  freq_counter #(.GATE_CYCLES(GATE_CYCLES)) dut (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_ref_n (rst_n),
    .rst_div_n (rst_n),
    .start     (start),
    .busy      (busy),
    .done      (done),
    .count     (count)
  );

  initial begin
    ref_clk = 1'b0;
    forever #2000 ref_clk = ~ref_clk;
  end

  // Divider output at div_period, with an offset so edges never line up
  initial begin
    div_clk = 1'b0;
    #1234.5;
    forever begin
      if (div_running) begin
        div_clk = 1'b1;
        #(div_period / 2.0);
        div_clk = 1'b0;
        #(div_period / 2.0);
      end else begin
        #1000;
      end
    end
  end

  task automatic measure(input real period_ps, input logic running);
    div_period  = period_ps;
    div_running = running;
    #20000;
    @(negedge ref_clk);
    start = 1'b1;
    @(negedge ref_clk);
    start = 1'b0;
    @(posedge done);
    #1;
    expected = running ? GATE_CYCLES * 4000.0 / period_ps : 0.0;
    $display("count period_ps = %0.1f count = %0d expected = %0.2f", period_ps, count, expected);
    if ($abs(count - expected) <= 1.0) begin
      $display("PASS count within one cycle at %0.1f ps", period_ps);
    end else begin
      $display("FAIL count %0d against %0.2f at %0.1f ps", count, expected, period_ps);
      failures = failures + 1;
    end
  endtask

  initial begin
    failures    = 0;
    start       = 1'b0;
    div_running = 1'b1;
    div_period  = 4000.0;
    rst_n       = 1'b0;
    #10000;
    rst_n = 1'b1;

    // From the fastest divider clock timed to the slowest band at ratio 8
    measure(1000.0, 1'b1);
    measure(6153.8, 1'b1);
    measure(2500.0, 1'b1);
    measure(1250.3, 1'b1);
    measure(3125.0, 1'b1);
    measure(2497.5, 1'b1);
    measure(4000.0, 1'b1);

    // A stopped divider clock reads as 0, then counting works again
    measure(2500.0, 1'b0);
    measure(2500.0, 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
