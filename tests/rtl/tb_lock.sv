// Lock detector with a modulator-driven divider

`timescale 1ps / 1fs

module tb_lock;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic        enable;
  logic        lock;
  logic        loss_toggle;
  logic [4:0]  ratio;
  logic [4:0]  int_part;
  logic [15:0] frac;

  real    n_ratio;
  real    ppm;
  real    offset_ps;
  real    step_ppm;
  real    run_us;
  real    step_us;
  real    vco_period;
  real    origin;
  real    next_edge;
  real    lock_time;
  longint vco_count;
  integer loss_events;
  integer lock_rises;
  integer failures;

  lock_detect dut (
    .ref_clk     (ref_clk),
    .div_clk     (div_clk),
    .rst_ref_n   (rst_n),
    .rst_div_n   (rst_n),
    .enable      (enable),
    .lock        (lock),
    .loss_toggle (loss_toggle)
  );

  mash111 modulator (
    .clk      (div_clk),
    .rst_n    (rst_n),
    .int_part (int_part),
    .frac     (frac),
    .ratio    (ratio)
  );

  initial begin
    ref_clk = 1'b0;
    forever #2000 ref_clk = ~ref_clk;
  end

  // Divider edges at whole VCO periods, each period set by the modulator.
  // Edges are counted from the origin to avoid rounding drift.
  initial begin
    div_clk = 1'b0;
    @(posedge rst_n);
    @(posedge ref_clk);
    origin    = $realtime + offset_ps;
    vco_count = 0;
    #(offset_ps);
    forever begin
      div_clk   = 1'b1;
      vco_count = vco_count + ratio;
      next_edge = origin + vco_count * vco_period;
      #((next_edge - $realtime) / 2.0);
      div_clk = 1'b0;
      #(next_edge - $realtime);
    end
  end

  always @(loss_toggle) if (rst_n) loss_events = loss_events + 1;

  always @(posedge lock) begin
    lock_rises = lock_rises + 1;
    if (lock_time < 0.0) lock_time = $realtime;
  end

  initial begin
    if (!$value$plusargs("n=%f", n_ratio)) n_ratio = 12.8;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("offset_ps=%f", offset_ps)) offset_ps = 0.0;
    if (!$value$plusargs("run_us=%f", run_us)) run_us = 100.0;
    if (!$value$plusargs("step_ppm=%f", step_ppm)) step_ppm = 0.0;
    if (!$value$plusargs("step_us=%f", step_us)) step_us = 1.0e9;

    int_part    = 5'($rtoi(n_ratio));
    frac        = 16'($rtoi((n_ratio - $rtoi(n_ratio)) * 65536.0 + 0.5));
    vco_period  = 4000.0 / ((int_part + frac / 65536.0) * (1.0 + ppm * 1.0e-6));
    loss_events = 0;
    lock_rises  = 0;
    lock_time   = -1.0;
    failures    = 0;
    enable      = 1'b0;
    rst_n       = 1'b0;
    $display("lock: N %0d + %0d/65536, %0.1f ppm, offset %0.1f ps", int_part, frac, ppm, offset_ps);
    #10000;
    rst_n = 1'b1;
    #200000;

    // Enable at a known time and watch
    enable = 1'b1;
    if (step_us < run_us) begin
      #(step_us * 1.0e6 - 200000.0);
      $display("lock: frequency steps by %0.1f ppm at %0.1f us", step_ppm, $realtime / 1.0e6);
      // Keep the edge grid continuous across the step
      origin     = next_edge - vco_count * vco_period / (1.0 + step_ppm * 1.0e-6);
      vco_period = vco_period / (1.0 + step_ppm * 1.0e-6);
      #((run_us - step_us) * 1.0e6);
    end else begin
      #(run_us * 1.0e6 - 200000.0);
    end

    $display("lock_time_ns = %0.1f", lock_time < 0.0 ? -1.0 : (lock_time - 210000.0) / 1000.0);
    $display("lock_rises = %0d", lock_rises);
    $display("loss_events = %0d", loss_events);
    $display("lock_at_end = %0d", lock);
    $finish;
  end

endmodule
