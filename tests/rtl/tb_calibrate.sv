// Calibration against the behavioural ring

`timescale 1ps / 1fs

module tb_calibrate;

  harness h ();

  real    n_target;
  real    value;
  integer timeout;
  logic [31:0] word;
  logic   invariant_ok;

  // Watch the open-loop controls while calibration runs
  initial begin
    invariant_ok = 1'b1;
    forever begin
      @(posedge h.ref_clk);
      if (h.cal_busy && (h.pfd_en || !h.force_en || h.aux_en))
        invariant_ok = 1'b0;
      if (h.cal_up && (h.level_sel != 2'd1 || h.pfd_en))
        invariant_ok = 1'b0;
    end
  end

  initial begin
    if (!$value$plusargs("n=%f", n_target)) n_target = 12.8;
    if ($value$plusargs("f_bottom=%f", value)) h.ring.f_bottom = value;
    if ($value$plusargs("gain=%f", value)) h.ring.gain_per_volt = value;
    if ($value$plusargs("band_step=%f", value)) h.ring.band_step = value;
    if ($value$plusargs("v_lo=%f", value)) h.ring.v_lo = value;
    if ($test$plusargs("stopped")) h.ring.running = 1'b0;

    h.reset_all();
    h.ring.n_locked = h.word_ratio(h.ratio_word(n_target));
    $display("calibrate: N %f, bottom %e Hz, gain %f per volt",
             h.ring.n_locked, h.ring.f_bottom, h.ring.gain_per_volt);

    // Start with enable and start
    h.write_reg(4'd1, h.ratio_word(n_target));
    h.write_reg(4'd0, 32'h3);
    #20000;
    h.check(h.cal_busy === 1'b1 || h.cal_done === 1'b1 || h.cal_failed === 1'b1,
            "calibration starts");

    timeout = 0;
    while (!h.cal_done && !h.cal_failed && timeout < 400) begin
      #1000000;
      timeout = timeout + 1;
    end
    $display("calibrate: finished after %0d us", timeout);
    h.check(h.cal_done !== h.cal_failed, "calibration ends in done or failed");
    h.check(invariant_ok, "PFD off, force on, auxiliary pump off while calibrating");

    h.read_reg(4'd2, word);
    $display("result band = %0d trim = %0d failed = %0d aux_delay = %0d base = %0d step = %0d target = %0d",
             word[2:0], word[6:4], h.cal_failed, h.dut.sequencer.aux_delay,
             h.dut.sequencer.gain_base, h.dut.sequencer.gain_step, h.dut.sequencer.target);

    if (h.cal_done) begin
      // The loop closes on the main pump and the auxiliary pump follows
      h.check(h.pfd_en && !h.force_en && !h.cal_up, "loop closed after calibration");
      h.check(h.band == word[2:0] && h.trim == word[6:4], "codes in use at the outputs");
      timeout = 0;
      while (!h.lock && timeout < 100) begin
        #100000;
        timeout = timeout + 1;
      end
      h.check(h.aux_en, "auxiliary pump enabled");
      h.check(h.lock, "lock after calibration");
      $display("calibrate: lock %0d ns after the loop closed", timeout * 100);
      #20000000;
      h.check(h.lock && !h.loss_of_lock, "lock held for 20 us");
    end else begin
      // The loop stays open on the last good codes
      #5000000;
      h.check(!h.pfd_en && h.force_en && h.level_sel == 2'd1, "loop left open at V_mid");
      h.check(h.band == 3'd3 && h.trim == 3'd3 && word[2:0] == 3'd3 && word[6:4] == 3'd3,
              "last good codes kept");
      h.check(!h.lock && !h.aux_en && !h.cal_up, "no lock, auxiliary pump and cal_up off");
    end
    h.finish();
  end

endmodule
