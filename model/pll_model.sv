// Synthesiser model around the control logic

`timescale 1fs / 1fs

module pll_model (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [31:0] reg_wdata,
  input  real         ring_scale,
  input  real         test_level,
  output logic [31:0] reg_rdata,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_failed,
  output logic        ratio_error
);

  localparam int SHOWN = 5;

  // The period the layout flow times the divider domain at (div_clk in
  // flow/constraints.sdc); a shorter divider output period is a failure
  localparam real DIVIDER_TIMED_S = 1.0e-9;

  logic [2:0] band, trim;
  logic [1:0] level_sel;
  logic [4:0] ratio;
  logic [3:0] r;
  logic       e3, e4;
  logic       pfd_en, aux_en, cal_up, force_en;
  logic       up, down, fdiv;
  real        main_current, aux_current, level;
  real        vc, vx, vctrl;
  int         segment;
  real        segment_start, vctrl_offset, vctrl_slope;
  real        vctrl_amplitude1, vctrl_amplitude2, vctrl_rate1, vctrl_rate2;
  real        divider_target, ring_hz;
  int         ring_reached, divider_period;
  longint     divider_rise_edge;
  bit         divider_unknown;

  real level_lo, level_mid, level_hi, divider_fmax, f_ref;

  initial begin
    string path, line, key;
    int file, row, column, found;
    real value;

    found = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "pll_model: no +params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "pll_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %d %d %f", key, row, column, value) != 4)
        $fatal(1, "pll_model: unreadable line in %s: %s", path, line);
      if (key == "level_lo") begin level_lo = value; found++; end
      else if (key == "level_mid") begin level_mid = value; found++; end
      else if (key == "level_hi") begin level_hi = value; found++; end
      else if (key == "divider_fmax") begin divider_fmax = value; found++; end
      else if (key == "f_ref") begin f_ref = value; found++; end
      else if (!known(key))
        $fatal(1, "pll_model: unknown key %s in %s", key, path);
    end
    $fclose(file);
    if (found != 5)
      $fatal(1, "pll_model: need level_lo, level_mid, level_hi, divider_fmax and f_ref");
  end

  function automatic bit known(input string key);
    string keys [0:14];
    keys = '{"vdd", "pfd_reset_s", "trim_scale", "ring_vc", "ring_f", "pump_vc", "pump_main_up",
             "pump_main_dn", "pump_aux_up", "pump_aux_dn", "filter_r1", "filter_c1",
             "filter_c2", "filter_r2", "filter_c3"};
    for (int k = 0; k < 15; k++)
      if (key == keys[k]) return 1'b1;
    return 1'b0;
  endfunction

  sinter_ctrl control (
    .ref_clk      (ref_clk),
    .div_clk      (fdiv),
    .ratio_clk    (fdiv),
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

  ratio_map map (
    .ratio (ratio),
    .r     (r),
    .e3    (e3),
    .e4    (e4)
  );

  pfd detector (
    .ref_clk (ref_clk),
    .div_clk (fdiv),
    .enable  (pfd_en === 1'b1),
    .up      (up),
    .down    (down)
  );

  pump pumps (
    .up           (up),
    .down         (down),
    .aux_en       (aux_en),
    .cal_up       (cal_up),
    .trim         (trim),
    .vc           (vc),
    .vx           (vx),
    .main_current (main_current),
    .aux_current  (aux_current)
  );

  always @(level_sel or test_level or level_lo or level_mid or level_hi)
    case (level_sel)
      2'd0: level = level_lo;
      2'd1: level = level_mid;
      2'd2: level = level_hi;
      2'd3: level = test_level;
      default: level = level_mid;
    endcase

  filter loop_filter (
    .main_current     (main_current),
    .aux_current      (aux_current),
    .force_en         (force_en),
    .level            (level),
    .vc               (vc),
    .vx               (vx),
    .vctrl            (vctrl),
    .segment          (segment),
    .segment_start    (segment_start),
    .vctrl_offset     (vctrl_offset),
    .vctrl_slope      (vctrl_slope),
    .vctrl_amplitude1 (vctrl_amplitude1),
    .vctrl_amplitude2 (vctrl_amplitude2),
    .vctrl_rate1      (vctrl_rate1),
    .vctrl_rate2      (vctrl_rate2)
  );

  ring oscillator (
    .band             (band),
    .scale            (ring_scale),
    .segment          (segment),
    .segment_start    (segment_start),
    .vctrl_offset     (vctrl_offset),
    .vctrl_slope      (vctrl_slope),
    .vctrl_amplitude1 (vctrl_amplitude1),
    .vctrl_amplitude2 (vctrl_amplitude2),
    .vctrl_rate1      (vctrl_rate1),
    .vctrl_rate2      (vctrl_rate2),
    .target           (divider_target),
    .reached          (ring_reached),
    .frequency_hz     (ring_hz)
  );

  divider feedback (
    .r         (r),
    .e3        (e3),
    .e4        (e4),
    .reached   (ring_reached),
    .input_hz  (ring_hz),
    .fdiv      (fdiv),
    .target    (divider_target),
    .rise_edge (divider_rise_edge),
    .period    (divider_period),
    .unknown   (divider_unknown)
  );

  // Bring the cells up to date whenever their controls move
  always @(r or e3 or e4)
    feedback.retime(oscillator.phase_now());

  // Assertions: 0 ring above the divider's maximum input, 1 divider period
  // not its commanded ratio, 2 flag pulse shorter than a clock period,
  // 3 vc outside 0.2 to 0.5 V while locked, 4 unknown control or flag,
  // 5 divider output period shorter than its domain is timed at
  localparam int KINDS = 6;
  string  kind_name [0:KINDS-1];
  longint checked [0:KINDS-1];
  longint failed [0:KINDS-1];

  initial begin
    kind_name[0] = "ring_fmax";
    kind_name[1] = "divider_period";
    kind_name[2] = "flag_glitch";
    kind_name[3] = "vc_window";
    kind_name[4] = "unknown_value";
    kind_name[5] = "divider_timing";
    for (int k = 0; k < KINDS; k++) begin
      checked[k] = 0;
      failed[k] = 0;
    end
  end

  function automatic real now_s();
    return $realtime * 1.0e-15;
  endfunction

  function automatic void fail(input int kind, input string detail);
    failed[kind]++;
    if (failed[kind] <= SHOWN)
      $display("failure name=%s time=%.6e %s", kind_name[kind], now_s(), detail);
  endfunction

  // Ring against the divider's maximum input, at every ring update
  always @(ring_hz)
    if (ring_hz > 0.0) begin
      checked[0]++;
      if (ring_hz > divider_fmax)
        fail(0, $sformatf("frequency=%.6e limit=%.6e", ring_hz, divider_fmax));
    end

  // Divider periods against the ratio in force at the first input edge of
  // each output cycle, which is where the cells first read it. The ratio
  // must not move later in the cycle.
  int  commanded;
  bit  have_commanded = 1'b0;

  always @(posedge fdiv) begin
    if (have_commanded) begin
      checked[1]++;
      if (divider_period != commanded)
        fail(1, $sformatf("expected=%0d got=%0d", commanded, divider_period));
    end
    take_ratio();
  end

  always @(ratio)
    if (oscillator.phase_now() < divider_rise_edge + 1.0 - 1.0e-3)
      take_ratio();
    else if (rst_n === 1'b1) begin
      fail(1, $sformatf("ratio=%0d moved=%.3f", ratio, oscillator.phase_now() - divider_rise_edge));
      have_commanded = 1'b0;
    end

  function automatic void take_ratio();
    if ((^ratio) === 1'bx || divider_unknown) begin
      have_commanded = 1'b0;
      if (rst_n === 1'b1) fail(4, "signal=ratio");
    end else begin
      commanded = ratio;
      have_commanded = rst_n === 1'b1;
    end
  endfunction

  // Divider output period against the divider domain's timed period
  real divider_edge_s = -1.0;

  always @(posedge fdiv) begin
    if (divider_edge_s >= 0.0 && rst_n === 1'b1) begin
      checked[5]++;
      if (now_s() - divider_edge_s < DIVIDER_TIMED_S)
        fail(5, $sformatf("period=%.4e timed=%.4e", now_s() - divider_edge_s, DIVIDER_TIMED_S));
    end
    divider_edge_s = now_s();
  end

  // Flag pulses. The shortest legal pulse is one period of the faster
  // clock, the divider output at ratio 4 at the divider's maximum input.
  logic [5:0] flags;
  real        changed_s [0:5];
  string      flag_name [0:5];
  logic [5:0] flags_before;

  assign flags = {ratio_error, cal_failed, cal_done, cal_busy, loss_of_lock, lock};

  initial begin
    flag_name[0] = "lock";
    flag_name[1] = "loss_of_lock";
    flag_name[2] = "cal_busy";
    flag_name[3] = "cal_done";
    flag_name[4] = "cal_failed";
    flag_name[5] = "ratio_error";
    for (int k = 0; k < 6; k++) changed_s[k] = -1.0;
    flags_before = 'x;
  end

  always @(flags) begin
    real shortest;
    shortest = 4.0 / divider_fmax < 1.0 / f_ref ? 4.0 / divider_fmax : 1.0 / f_ref;
    for (int k = 0; k < 6; k++)
      if (flags[k] !== flags_before[k]) begin
        if (rst_n === 1'b1) begin
          checked[2]++;
          if ((^flags[k]) === 1'bx)
            fail(4, $sformatf("signal=%s", flag_name[k]));
          else if (changed_s[k] >= 0.0 && now_s() - changed_s[k] < shortest)
            fail(2, $sformatf("flag=%s width=%.3e", flag_name[k], now_s() - changed_s[k]));
          changed_s[k] = now_s();
        end
        flags_before[k] = flags[k];
      end
  end

  // vc while locked
  always @(vc or lock)
    if (lock === 1'b1) begin
      checked[3]++;
      if (vc < 0.2 || vc > 0.5)
        fail(3, $sformatf("vc=%.4f", vc));
    end

  // Controls on every reference edge once out of reset
  always @(posedge ref_clk)
    if (rst_n === 1'b1) begin
      checked[4]++;
      if ((^{band, trim, pfd_en, aux_en, cal_up, force_en, level_sel, flags}) === 1'bx)
        fail(4, $sformatf("band=%b trim=%b pfd_en=%b aux_en=%b cal_up=%b force_en=%b level_sel=%b flags=%b",
                          band, trim, pfd_en, aux_en, cal_up, force_en, level_sel, flags));
    end

  task automatic report();
    for (int k = 0; k < KINDS; k++)
      $display("assert name=%s checked=%0d failed=%0d", kind_name[k], checked[k], failed[k]);
  endtask

endmodule
