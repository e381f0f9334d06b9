// sinter-tile control logic

`timescale 1ps / 1ps

module sinter_ctrl #(
  // A gate of 2^11 reference cycles (8.2 us) at divider ratio 8 counts at
  // least 2048 for any target from 2.0 GHz, so one count is under 0.05%
  parameter int GATE_LOG2     = 11,
  // Wait 1 us after each change of band or level before a count
  parameter int SETTLE_CYCLES = 256
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        ratio_clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [2:0]  band,
  output logic [2:0]  trim,
  output logic        pfd_en,
  output logic        aux_en,
  output logic        cal_up,
  output logic        force_en,
  output logic [1:0]  level_sel,
  output logic [4:0]  ratio,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_failed,
  output logic        ratio_error
);

  logic        rst_ref_n;
  logic        rst_div_n;

  logic        enable;
  logic        start;
  logic        dvfs_go;
  logic [1:0]  dvfs_sel;
  logic        manual;
  logic [4:0]  ratio_int;
  logic [15:0] ratio_frac;
  logic [2:0]  manual_band;
  logic [2:0]  manual_trim;
  logic [7:0]  aux_delay_reg;
  logic [4:0]  entry_int;
  logic [15:0] entry_frac;
  logic [2:0]  entry_band;
  logic [2:0]  entry_trim;
  logic [7:0]  entry_aux_delay;
  logic        loss_clear_toggle;
  logic        lock_status;
  logic        loss_status;
  logic [2:0]  band_in_use;
  logic [2:0]  trim_in_use;

  logic        count_start;
  logic        count_busy;
  logic        count_done;
  logic [15:0] count_value;
  logic        divide_start;
  logic [15:0] divide_numerator;
  logic [15:0] divide_denominator;
  logic        divide_done;
  logic [15:0] quotient;

  logic        request_toggle;
  logic        ack_toggle;
  logic        ack_sync;
  logic [4:0]  set_int;
  logic [15:0] set_frac;
  logic [2:0]  set_band;
  logic        set_count_mode;

  logic        lost_toggle;
  logic        lost_sync;
  logic        lost_ack_toggle;
  logic        aux_restart;
  logic [7:0]  aux_delay;
  logic        lock_enable;
  logic        lock_ref;
  logic        loss_toggle;

  // Reset each domain
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
  reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(rst_div_n));

  ctrl_regs registers (
    .clk               (ref_clk),
    .rst_n             (rst_ref_n),
    .reg_write         (reg_write),
    .reg_address       (reg_address),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .enable            (enable),
    .start             (start),
    .dvfs_go           (dvfs_go),
    .dvfs_sel          (dvfs_sel),
    .manual            (manual),
    .ratio_int         (ratio_int),
    .ratio_frac        (ratio_frac),
    .manual_band       (manual_band),
    .manual_trim       (manual_trim),
    .aux_delay         (aux_delay_reg),
    .entry_int         (entry_int),
    .entry_frac        (entry_frac),
    .entry_band        (entry_band),
    .entry_trim        (entry_trim),
    .entry_aux_delay   (entry_aux_delay),
    .lock              (lock_status),
    .loss_of_lock      (loss_status),
    .cal_busy          (cal_busy),
    .cal_done          (cal_done),
    .cal_failed        (cal_failed),
    .band_in_use       (band_in_use),
    .trim_in_use       (trim_in_use),
    .ratio_error       (ratio_error),
    .loss_clear_toggle (loss_clear_toggle)
  );

  loop_sequencer #(
    .GATE_LOG2     (GATE_LOG2),
    .SETTLE_CYCLES (SETTLE_CYCLES)
  ) sequencer (
    .clk                (ref_clk),
    .rst_n              (rst_ref_n),
    .enable             (enable),
    .start              (start),
    .dvfs_go            (dvfs_go),
    .manual             (manual),
    .ratio_int          (ratio_int),
    .ratio_frac         (ratio_frac),
    .manual_band        (manual_band),
    .manual_trim        (manual_trim),
    .aux_delay_reg      (aux_delay_reg),
    .entry_int          (entry_int),
    .entry_frac         (entry_frac),
    .entry_band         (entry_band),
    .entry_trim         (entry_trim),
    .entry_aux_delay    (entry_aux_delay),
    .count_start        (count_start),
    .count_busy         (count_busy),
    .count_done         (count_done),
    .count_value        (count_value),
    .divide_start       (divide_start),
    .divide_numerator   (divide_numerator),
    .divide_denominator (divide_denominator),
    .divide_done        (divide_done),
    .quotient           (quotient),
    .request_toggle     (request_toggle),
    .ack_sync           (ack_sync),
    .set_int            (set_int),
    .set_frac           (set_frac),
    .set_band           (set_band),
    .set_count_mode     (set_count_mode),
    .lost_sync          (lost_sync),
    .lost_ack_toggle    (lost_ack_toggle),
    .pfd_en             (pfd_en),
    .force_en           (force_en),
    .level_sel          (level_sel),
    .cal_up             (cal_up),
    .trim               (trim),
    .aux_restart        (aux_restart),
    .aux_delay          (aux_delay),
    .lock_enable        (lock_enable),
    .cal_busy           (cal_busy),
    .cal_done           (cal_done),
    .cal_failed         (cal_failed),
    .band_in_use        (band_in_use),
    .trim_in_use        (trim_in_use)
  );

  freq_counter #(
    .GATE_CYCLES (1 << GATE_LOG2)
  ) counter (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_ref_n (rst_ref_n),
    .rst_div_n (rst_div_n),
    .start     (count_start),
    .busy      (count_busy),
    .done      (count_done),
    .count     (count_value)
  );

  fraction_divider gain_divider (
    .clk         (ref_clk),
    .rst_n       (rst_ref_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  aux_enable aux_counter (
    .clk       (ref_clk),
    .rst_n     (rst_ref_n),
    .restart   (aux_restart),
    .aux_delay (aux_delay),
    .aux_en    (aux_en)
  );

  lock_detect detector (
    .ref_clk     (ref_clk),
    .div_clk     (div_clk),
    .rst_ref_n   (rst_ref_n),
    .rst_div_n   (rst_div_n),
    .enable      (lock_enable),
    .lock        (lock_ref),
    .loss_toggle (loss_toggle)
  );

  ref_monitor monitor (
    .ref_clk         (ref_clk),
    .div_clk         (div_clk),
    .rst_ref_n       (rst_ref_n),
    .rst_div_n       (rst_div_n),
    .lock_ref        (lock_ref),
    .loss_toggle     (loss_toggle),
    .clear_toggle    (loss_clear_toggle),
    .lost_ack_toggle (lost_ack_toggle),
    .lock            (lock),
    .loss_of_lock    (loss_of_lock),
    .lost_toggle     (lost_toggle)
  );

  divider_ctrl divider (
    .div_clk        (div_clk),
    .ratio_clk      (ratio_clk),
    .rst_n          (rst_div_n),
    .request_toggle (request_toggle),
    .set_int        (set_int),
    .set_frac       (set_frac),
    .set_band       (set_band),
    .set_count_mode (set_count_mode),
    .ack_toggle     (ack_toggle),
    .ratio          (ratio),
    .band           (band)
  );

  // Bring divider-domain flags to the reference domain
  sync_bit ack_synchroniser  (.clk(ref_clk), .rst_n(rst_ref_n), .data(ack_toggle),   .data_sync(ack_sync));
  sync_bit lost_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .data(lost_toggle),  .data_sync(lost_sync));
  sync_bit lock_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .data(lock),         .data_sync(lock_status));
  sync_bit loss_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .data(loss_of_lock), .data_sync(loss_status));

endmodule
