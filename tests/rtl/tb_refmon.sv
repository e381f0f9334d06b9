// Reference monitor at divider clocks from 1 to 6 ns

`timescale 1ps / 1fs

module tb_refmon;

  logic   ref_clk;
  logic   div_clk;
  logic   rst_n;
  logic   lock;
  logic   loss_of_lock;
  logic   lost_toggle;
  logic   lost_ack_toggle;
  logic   ref_running;
  real    div_period;
  real    duty;
  integer lost_events;
  integer edges_after_stop;
  integer flag_edge;
  logic   stopped;

  ref_monitor dut (
    .ref_clk         (ref_clk),
    .div_clk         (div_clk),
    .rst_ref_n       (rst_n),
    .rst_div_n       (rst_n),
    .lock_ref        (1'b1),
    .loss_toggle     (1'b0),
    .clear_toggle    (1'b0),
    .lost_ack_toggle (lost_ack_toggle),
    .lock            (lock),
    .loss_of_lock    (loss_of_lock),
    .lost_toggle     (lost_toggle)
  );

  // Reference with a set duty cycle
  initial begin
    ref_clk = 1'b0;
    forever begin
      #(4000.0 * (1.0 - duty));
      if (ref_running) ref_clk = 1'b1;
      #(4000.0 * duty);
      if (ref_running) ref_clk = 1'b0;
    end
  end

  initial begin
    div_clk = 1'b0;
    #777.7;
    forever begin
      #(div_period / 2.0) div_clk = ~div_clk;
    end
  end

  always @(lost_toggle) if (rst_n) lost_events = lost_events + 1;

  always @(posedge div_clk) begin
    #1;
    if (stopped) begin
      edges_after_stop = edges_after_stop + 1;
      if (flag_edge < 0 && !lock && loss_of_lock) flag_edge = edges_after_stop;
    end
  end

  initial begin
    if (!$value$plusargs("div_period=%f", div_period)) div_period = 1000.0;
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    ref_running      = 1'b1;
    lost_events      = 0;
    lost_ack_toggle  = 1'b0;
    stopped          = 1'b0;
    edges_after_stop = 0;
    flag_edge        = -1;
    rst_n            = 1'b0;
    #10000;
    rst_n = 1'b1;

    // Run with the reference present
    #20000000;
    $display("refmon: divider period %0.1f ps, reference duty %0.2f", div_period, duty);
    $display("false_losses = %0d", lost_events);

    // Stop it low after a falling edge
    @(negedge ref_clk);
    ref_running = 1'b0;
    stopped     = 1'b1;
    #100000;
    $display("flag_edges = %0d", flag_edge);
    $display("lost_events = %0d", lost_events);
    $finish;
  end

endmodule
