// Scenario bench for the synthesiser model

`timescale 1fs / 1fs

module pll_bench;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [31:0] reg_wdata = 32'd0;
  logic [31:0] reg_rdata;
  logic        lock, loss_of_lock, cal_busy, cal_done, cal_failed, ratio_error;
  real         ring_scale = 1.0;
  real         test_level = 0.35;

  pll_model model (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .reg_write    (reg_write),
    .reg_address  (reg_address),
    .reg_wdata    (reg_wdata),
    .ring_scale   (ring_scale),
    .test_level   (test_level),
    .reg_rdata    (reg_rdata),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .cal_busy     (cal_busy),
    .cal_done     (cal_done),
    .cal_failed   (cal_failed),
    .ratio_error  (ratio_error)
  );

  function automatic real now_s();
    return $realtime * 1.0e-15;
  endfunction

  // Reference with a settable frequency and a stop
  real ref_scale = 1.0;
  real stop_until_s = -1.0;

  initial begin
    real period;
    #(1.0e15 / model.f_ref / 2.0);
    forever begin
      if (stop_until_s > now_s())
        #((stop_until_s - now_s()) * 1.0e15);
      period = 1.0 / (model.f_ref * ref_scale);
      ref_clk = 1'b1;
      #(period * 0.5e15);
      ref_clk = 1'b0;
      #(period * 0.5e15);
    end
  end

  // Report every flag change and every change of the analog controls
  logic [5:0] flags;
  assign flags = {ratio_error, cal_failed, cal_done, cal_busy, loss_of_lock, lock};

  always @(flags)
    if (rst_n === 1'b1)
      for (int k = 0; k < 6; k++) report_flag(k);

  logic [5:0] flags_shown = 'x;

  task automatic report_flag(input int k);
    string name [0:5];
    name[0] = "lock";
    name[1] = "loss_of_lock";
    name[2] = "cal_busy";
    name[3] = "cal_done";
    name[4] = "cal_failed";
    name[5] = "ratio_error";
    if (flags[k] !== flags_shown[k]) begin
      $display("flag name=%s value=%b time=%.6e", name[k], flags[k], now_s());
      flags_shown[k] = flags[k];
    end
  endtask

  always @(model.band or model.trim or model.pfd_en or model.aux_en or model.cal_up
           or model.force_en or model.level_sel or model.control.aux_delay)
    if (rst_n === 1'b1) report_state();

  task automatic report_state();
    $display("state time=%.6e band=%0d trim=%0d pfd_en=%b aux_en=%b cal_up=%b force_en=%b level_sel=%0d aux_delay=%0d phase=%.9e",
             now_s(), model.band, model.trim, model.pfd_en, model.aux_en, model.cal_up,
             model.force_en, model.level_sel, model.control.aux_delay, model.oscillator.phase_now());
  endtask

  // Calibration counts as the control logic takes them
  always @(posedge model.control.count_done)
    $display("count time=%.6e value=%0d band=%0d level_sel=%0d cal_up=%b", now_s(),
             model.control.count_value, model.band, model.level_sel, model.cal_up);

  // Trace at each reference and divider edge
  bit tracing = 1'b0;

  always @(posedge ref_clk)
    if (tracing)
      $display("edge time=%.9e phase=%.9e vc=%.6f vx=%.6f vctrl=%.6f", now_s(),
               model.oscillator.phase_now(), model.loop_filter.node_now(0), model.loop_filter.node_now(1),
               model.loop_filter.node_now(2));

  // Half a reference period after each edge, where the pumps are quiet
  always @(negedge ref_clk)
    if (tracing)
      $display("half time=%.9e vc=%.9f vx=%.9f vctrl=%.9f", now_s(), model.loop_filter.node_now(0),
               model.loop_filter.node_now(1), model.loop_filter.node_now(2));

  always @(posedge model.fdiv)
    if (tracing)
      $display("div time=%.9e count=%0d", now_s(), model.divider_period);

  // Registers, written on the reference
  task automatic write_register(input int address, input longint value);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_wdata = value;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input int address);
    @(negedge ref_clk);
    reg_address = address;
    @(negedge ref_clk);
    $display("read time=%.6e address=%0d data=%0d", now_s(), address, reg_rdata);
  endtask

  function automatic int flag_index(input string name);
    if (name == "lock") return 0;
    else if (name == "loss_of_lock") return 1;
    else if (name == "cal_busy") return 2;
    else if (name == "cal_done") return 3;
    else if (name == "cal_failed") return 4;
    else if (name == "ratio_error") return 5;
    else return -1;
  endfunction

  task automatic wait_flag(input string name, input int value, input real limit_s);
    int index;
    logic wanted;
    index = flag_index(name);
    if (index < 0)
      $fatal(1, "pll_bench: no flag %s", name);
    wanted = value;
    fork
      wait (flags[index] === wanted);
      #(limit_s * 1.0e15);
    join_any
    disable fork;
    $display("until name=%s value=%0d reached=%0d time=%.6e", name, value,
             flags[index] === wanted, now_s());
  endtask

  // Run the scenario file line by line
  initial begin
    string path, line, command, word;
    int file, count, number;
    longint value;
    real amount;

    // Leave reset unknown for the first femtosecond, so the asynchronous
    // reset sees a falling edge
    #1 rst_n = 1'b0;
    if (!$value$plusargs("scenario=%s", path))
      $fatal(1, "pll_bench: no +scenario file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pll_bench: cannot open %s", path);

    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", command) != 1 || command[0] == "#")
        continue;
      if (command == "reset") begin
        count = $sscanf(line, "%s %d", command, number);
        rst_n = 1'b0;
        repeat (number) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // Give the logic's reset synchronisers time before the first write
        repeat (4) @(negedge ref_clk);
        for (int k = 0; k < 6; k++) report_flag(k);
        report_state();
      end
      else if (command == "write") begin
        count = $sscanf(line, "%s %d %d", command, number, value);
        if (count != 3) $fatal(1, "pll_bench: bad line: %s", line);
        write_register(number, value);
      end
      else if (command == "read") begin
        count = $sscanf(line, "%s %d", command, number);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        read_register(number);
      end
      else if (command == "run") begin
        count = $sscanf(line, "%s %f", command, amount);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        #(amount * 1.0e15);
      end
      else if (command == "until") begin
        count = $sscanf(line, "%s %s %d %f", command, word, number, amount);
        if (count != 4) $fatal(1, "pll_bench: bad line: %s", line);
        wait_flag(word, number, amount);
      end
      else if (command == "ref_scale") begin
        count = $sscanf(line, "%s %f", command, amount);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        ref_scale = amount;
      end
      else if (command == "ref_stop") begin
        count = $sscanf(line, "%s %f", command, amount);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        stop_until_s = now_s() + amount;
      end
      else if (command == "ring_scale") begin
        count = $sscanf(line, "%s %f", command, amount);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        ring_scale = amount;
      end
      else if (command == "test_level") begin
        count = $sscanf(line, "%s %f", command, amount);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        test_level = amount;
      end
      else if (command == "preset") begin
        count = $sscanf(line, "%s %f", command, amount);
        if (count != 2) $fatal(1, "pll_bench: bad line: %s", line);
        model.loop_filter.preset(amount);
      end
      else if (command == "trace") begin
        count = $sscanf(line, "%s %s", command, word);
        tracing = word == "on";
      end
      else if (command == "mark") begin
        count = $sscanf(line, "%s %s", command, word);
        $display("mark name=%s time=%.9e phase=%.9e", word, now_s(), model.oscillator.phase_now());
      end
      else $fatal(1, "pll_bench: unknown command %s", command);
    end
    $fclose(file);

    model.report();
    $display("done time=%.6e", now_s());
    $finish(0);
  end

endmodule
