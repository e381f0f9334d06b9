// Start-up, calibration and DVFS sequencer

`timescale 1ps / 1ps

module loop_sequencer #(
  parameter int GATE_LOG2     = 11,
  parameter int SETTLE_CYCLES = 256
) (
  input  logic        clk,
  input  logic        rst_n,

  // Registers
  input  logic        enable,
  input  logic        start,
  input  logic        dvfs_go,
  input  logic        manual,
  input  logic [4:0]  ratio_int,
  input  logic [15:0] ratio_frac,
  input  logic [2:0]  manual_band,
  input  logic [2:0]  manual_trim,
  input  logic [7:0]  aux_delay_reg,
  input  logic [4:0]  entry_int,
  input  logic [15:0] entry_frac,
  input  logic [2:0]  entry_band,
  input  logic [2:0]  entry_trim,
  input  logic [7:0]  entry_aux_delay,

  // Frequency counter
  output logic        count_start,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [15:0] count_value,

  // Gain divider
  output logic        divide_start,
  output logic [15:0] divide_numerator,
  output logic [15:0] divide_denominator,
  input  logic        divide_done,
  input  logic [15:0] quotient,

  // Settings handshake to the divider domain
  output logic        request_toggle,
  input  logic        ack_sync,
  output logic [4:0]  set_int,
  output logic [15:0] set_frac,
  output logic [2:0]  set_band,
  output logic        set_count_mode,

  // Reference monitor handshake
  input  logic        lost_sync,
  output logic        lost_ack_toggle,

  // Loop controls
  output logic        pfd_en,
  output logic        force_en,
  output logic [1:0]  level_sel,
  output logic        cal_up,
  output logic [2:0]  trim,
  output logic        aux_restart,
  output logic [7:0]  aux_delay,
  output logic        lock_enable,

  // Status
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_failed,
  output logic [2:0]  band_in_use,
  output logic [2:0]  trim_in_use
);

  localparam logic [1:0] LEVEL_LO  = 2'd0;
  localparam logic [1:0] LEVEL_MID = 2'd1;
  localparam logic [1:0] LEVEL_HI  = 2'd2;

  localparam logic [2:0] TRIM_NOMINAL = 3'd3;

  // Counts are taken at a divider ratio of 8, so a gate of 2^GATE_LOG2
  // reference cycles gives a target count of N x 2^(GATE_LOG2 - 3).
  localparam int TARGET_SHIFT = 19 - GATE_LOG2;
  localparam int SETTLE_BITS  = $clog2(SETTLE_CYCLES + 1);

  // Gain boundaries between trim codes, 0.14 x 1.116^(3.5 - j) in units of
  // 2^-16 of relative count step. Code j is picked between boundaries j and
  // j + 1, and a gain outside boundaries 0 to 8 lies more than half a step
  // beyond an end code. The target lies above the 0.12 of a nominal part
  // (40 uA, 3 kOhm, 1.0 per volt) because the bandwidth must hold at 0.2 and
  // 0.5 V, where K_VCO/f departs from its value at V_mid, where the gain is
  // counted. At 0.14 the least and greatest bandwidths over the corners lie
  // about equally far inside 3 to 6 MHz in ratio terms.
  localparam logic [9*16-1:0] GAIN_BOUNDARY = {
    16'd5599, 16'd6249, 16'd6973, 16'd7782, 16'd8685,
    16'd9693, 16'd10817, 16'd12072, 16'd13472
  };

  typedef enum logic [3:0] {
    IDLE, BEGIN, MEASURE_APPLY, MEASURE_SETTLE, MEASURE_COUNT, CHOOSE,
    GAIN_DIVIDE, AUX_DERIVE, CLOSE_APPLY, RUN, RESTORE_APPLY, FAILED
  } state_t;

  typedef enum logic [2:0] {
    STEP_SEARCH, STEP_BAND0, STEP_HIGH, STEP_LOW, STEP_GAIN_OFF, STEP_GAIN_ON
  } step_t;

  state_t      state;
  step_t       step;
  logic        request_open;
  logic        handshake_busy;
  logic        lost_pending;
  logic [SETTLE_BITS-1:0] settle_timer;
  logic [9:0]  apply_wait;
  logic        apply_timeout;

  logic [15:0] target;
  logic [4:0]  want_int;
  logic [15:0] want_frac;
  logic [2:0]  want_band;
  logic        want_count_mode;

  logic [2:0]  search_band;
  logic [2:0]  search_mask;
  logic [2:0]  probe_band;
  logic [15:0] lower_count;
  logic [15:0] upper_count;
  logic        search_accept;
  logic [2:0]  search_next;
  logic        lower_nearer;
  logic        pick_upper;
  logic [2:0]  alternate;
  logic        alternate_valid;

  logic [15:0] gain_base;
  logic [15:0] gain_step;
  logic [15:0] target_distance;
  logic [8:0]  below_boundary;
  logic [2:0]  gain_code;
  logic        gain_in_range;
  logic [2:0]  next_trim;
  logic [21:0] aux_remainder;
  logic [7:0]  aux_cycles;
  logic [7:0]  derived_delay;

  assign handshake_busy = ack_sync != request_toggle;
  assign apply_timeout  = &apply_wait;
  assign lost_pending   = lost_sync != lost_ack_toggle;
  assign search_accept  = count_value <= target;
  assign search_next    = search_accept ? probe_band : search_band;
  assign lower_nearer   = {target, 1'b0} <= {1'b0, lower_count} + {1'b0, upper_count};
  assign pick_upper     = search_band != 3'd7 && lower_count <= target && !lower_nearer;

  assign divide_numerator   = gain_step;
  assign divide_denominator = gain_base;

  assign target_distance = (target > gain_base) ? target - gain_base : gain_base - target;

  // Map the measured gain to a trim code. The boundaries fall with j, so
  // the code is the number of inner boundaries at or above the gain.
  always_comb begin
    for (int unsigned j = 0; j < 9; j++)
      below_boundary[j] = quotient <= GAIN_BOUNDARY[16*j +: 16];
  end

  assign gain_in_range = below_boundary[0] && !below_boundary[8];
  assign gain_code     = 3'(unsigned'($countones(below_boundary[7:1])));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      step            <= STEP_SEARCH;
      request_open    <= 1'b0;
      request_toggle  <= 1'b0;
      lost_ack_toggle <= 1'b0;
      settle_timer    <= '0;
      apply_wait      <= '0;
      count_start     <= 1'b0;
      divide_start    <= 1'b0;
      set_int         <= 5'd16;
      set_frac        <= '0;
      set_band        <= 3'd3;
      set_count_mode  <= 1'b0;
      target          <= '0;
      want_int        <= 5'd16;
      want_frac       <= '0;
      want_band       <= 3'd3;
      want_count_mode <= 1'b0;
      search_band     <= '0;
      search_mask     <= '0;
      probe_band      <= '0;
      lower_count     <= '0;
      upper_count     <= '0;
      alternate       <= '0;
      alternate_valid <= 1'b0;
      gain_base       <= '0;
      gain_step       <= '0;
      next_trim       <= TRIM_NOMINAL;
      aux_remainder   <= '0;
      aux_cycles      <= '0;
      derived_delay   <= 8'd1;
      pfd_en          <= 1'b0;
      force_en        <= 1'b0;
      level_sel       <= LEVEL_MID;
      cal_up          <= 1'b0;
      trim            <= TRIM_NOMINAL;
      aux_restart     <= 1'b1;
      aux_delay       <= 8'd1;
      lock_enable     <= 1'b0;
      cal_busy        <= 1'b0;
      cal_done        <= 1'b0;
      cal_failed      <= 1'b0;
      band_in_use     <= 3'd3;
      trim_in_use     <= TRIM_NOMINAL;
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      if (state == MEASURE_APPLY || state == RESTORE_APPLY)
        apply_wait <= apply_wait + 10'd1;
      else
        apply_wait <= '0;

      if (!enable) begin
        // Open the loop and stop any calibration
        state        <= IDLE;
        request_open <= 1'b0;
        pfd_en       <= 1'b0;
        force_en     <= 1'b0;
        cal_up       <= 1'b0;
        aux_restart  <= 1'b1;
        lock_enable  <= 1'b0;
        cal_busy     <= 1'b0;
        if (lost_pending)
          lost_ack_toggle <= lost_sync;

      end else if (lost_pending && state != MEASURE_APPLY && state != CLOSE_APPLY
                   && state != RESTORE_APPLY) begin
        // After a lost reference, start a calibration again from its
        // beginning, or give a closed loop its own settings as a DVFS change
        lost_ack_toggle <= lost_sync;
        if (cal_busy) begin
          state <= BEGIN;
        end else if (state == RUN) begin
          aux_restart <= 1'b1;
          lock_enable <= 1'b0;
          state       <= CLOSE_APPLY;
        end

      end else begin
        case (state)
          IDLE, FAILED, RUN: begin
            if (start) begin
              state <= BEGIN;
            end else if (dvfs_go) begin
              // Load a stored entry and apply it as one change
              want_int        <= entry_int;
              want_frac       <= entry_frac;
              want_band       <= entry_band;
              want_count_mode <= 1'b0;
              trim            <= entry_trim;
              aux_restart     <= 1'b1;
              lock_enable     <= 1'b0;
              if (entry_aux_delay != 8'd0)
                aux_delay <= entry_aux_delay;
              else if (aux_delay_reg != 8'd0)
                aux_delay <= aux_delay_reg;
              else
                aux_delay <= derived_delay;
              state <= CLOSE_APPLY;
            end
          end

          BEGIN: begin
            pfd_en      <= 1'b0;
            force_en    <= 1'b1;
            level_sel   <= LEVEL_MID;
            cal_up      <= 1'b0;
            aux_restart <= 1'b1;
            lock_enable <= 1'b0;
            cal_done    <= 1'b0;
            cal_failed  <= 1'b0;
            want_int    <= ratio_int;
            want_frac   <= ratio_frac;
            target      <= 16'({ratio_int, ratio_frac} >> TARGET_SHIFT);
            aux_delay   <= (aux_delay_reg != 8'd0) ? aux_delay_reg : derived_delay;
            if (manual) begin
              // Close at once with the register's codes
              want_band       <= manual_band;
              want_count_mode <= 1'b0;
              trim            <= manual_trim;
              cal_busy        <= 1'b0;
              state           <= CLOSE_APPLY;
            end else begin
              // Search the bands, starting from band 4
              trim            <= TRIM_NOMINAL;
              cal_busy        <= 1'b1;
              search_band     <= 3'd0;
              search_mask     <= 3'b100;
              alternate_valid <= 1'b0;
              step            <= STEP_SEARCH;
              probe_band      <= 3'd4;
              want_band       <= 3'd4;
              want_count_mode <= 1'b1;
              state           <= MEASURE_APPLY;
            end
          end

          MEASURE_APPLY: begin
            if (apply_timeout) begin
              // A divider clock that never answers fails the calibration
              request_open <= 1'b0;
              state        <= RESTORE_APPLY;
            end else if (!request_open) begin
              if (!handshake_busy) begin
                set_int        <= want_int;
                set_frac       <= want_frac;
                set_band       <= want_band;
                set_count_mode <= want_count_mode;
                request_toggle <= ~request_toggle;
                request_open   <= 1'b1;
              end
            end else if (!handshake_busy) begin
              request_open <= 1'b0;
              settle_timer <= SETTLE_BITS'(SETTLE_CYCLES - 1);
              state        <= MEASURE_SETTLE;
            end
          end

          MEASURE_SETTLE: begin
            // Let vx and vc settle at the new level before the gate opens
            if (settle_timer != '0) begin
              settle_timer <= settle_timer - 1'b1;
            end else if (!count_busy) begin
              count_start <= 1'b1;
              state       <= MEASURE_COUNT;
            end
          end

          MEASURE_COUNT: begin
            if (count_done) begin
              case (step)
                STEP_SEARCH: begin
                  // One bit of the band per count
                  search_band <= search_next;
                  if (search_accept)
                    lower_count <= count_value;
                  else
                    upper_count <= count_value;
                  search_mask <= search_mask >> 1;
                  if (search_mask != 3'b001) begin
                    probe_band <= search_next | (search_mask >> 1);
                    want_band  <= search_next | (search_mask >> 1);
                    state      <= MEASURE_APPLY;
                  end else if (search_next == 3'd0) begin
                    // Band 0 is never a trial, so count it apart
                    step       <= STEP_BAND0;
                    probe_band <= 3'd0;
                    want_band  <= 3'd0;
                    state      <= MEASURE_APPLY;
                  end else begin
                    state <= CHOOSE;
                  end
                end

                STEP_BAND0: begin
                  lower_count <= count_value;
                  state       <= CHOOSE;
                end

                STEP_HIGH: begin
                  if (count_value >= target) begin
                    step      <= STEP_LOW;
                    level_sel <= LEVEL_LO;
                    state     <= MEASURE_APPLY;
                  end else if (alternate_valid) begin
                    alternate_valid <= 1'b0;
                    probe_band      <= alternate;
                    want_band       <= alternate;
                    level_sel       <= LEVEL_HI;
                    state           <= MEASURE_APPLY;
                  end else begin
                    state <= RESTORE_APPLY;
                  end
                end

                STEP_LOW: begin
                  if (count_value <= target) begin
                    step      <= STEP_GAIN_OFF;
                    level_sel <= LEVEL_MID;
                    state     <= MEASURE_APPLY;
                  end else if (alternate_valid) begin
                    alternate_valid <= 1'b0;
                    probe_band      <= alternate;
                    want_band       <= alternate;
                    step            <= STEP_HIGH;
                    level_sel       <= LEVEL_HI;
                    state           <= MEASURE_APPLY;
                  end else begin
                    state <= RESTORE_APPLY;
                  end
                end

                STEP_GAIN_OFF: begin
                  gain_base <= count_value;
                  step      <= STEP_GAIN_ON;
                  cal_up    <= 1'b1;
                  state     <= MEASURE_APPLY;
                end

                STEP_GAIN_ON: begin
                  cal_up <= 1'b0;
                  if (count_value <= gain_base || {1'b0, count_value} >= {gain_base, 1'b0}) begin
                    state <= RESTORE_APPLY;
                  end else begin
                    gain_step    <= count_value - gain_base;
                    divide_start <= 1'b1;
                    state        <= GAIN_DIVIDE;
                  end
                end

                default: state <= RESTORE_APPLY;
              endcase
            end
          end

          CHOOSE: begin
            // Take the band whose lock lies nearer V_mid, and keep its
            // neighbour in case the first does not bracket the target
            probe_band      <= pick_upper ? search_band + 3'd1 : search_band;
            want_band       <= pick_upper ? search_band + 3'd1 : search_band;
            alternate       <= pick_upper ? search_band : search_band + 3'd1;
            alternate_valid <= search_band != 3'd7 && lower_count <= target;
            step      <= STEP_HIGH;
            level_sel <= LEVEL_HI;
            state     <= MEASURE_APPLY;
          end

          GAIN_DIVIDE: begin
            if (divide_done) begin
              if (!gain_in_range) begin
                state <= RESTORE_APPLY;
              end else begin
                // Derive the auxiliary delay from the same counts. The main
                // pump alone moves vc by I_CPM R1 in R1 (C1 + C2 + C3) f_ref,
                // about 14 reference cycles at full duty, and the gain count
                // measured what I_CPM R1 is worth in counts. The delay is
                // 28 |target - base| / step reference cycles, which allows an
                // average phase detector duty of one half while vc moves from
                // V_mid to its lock point.
                next_trim     <= gain_code;
                aux_remainder <= (22'(target_distance) << 5) - (22'(target_distance) << 2)
                                 + 22'(gain_step >> 1);
                aux_cycles    <= '0;
                state         <= AUX_DERIVE;
              end
            end
          end

          AUX_DERIVE: begin
            // Divide by repeated subtraction, at most 255 cycles
            if (aux_remainder >= 22'(gain_step) && aux_cycles != 8'd255) begin
              aux_remainder <= aux_remainder - 22'(gain_step);
              aux_cycles    <= aux_cycles + 8'd1;
            end else begin
              derived_delay   <= (aux_cycles == 8'd0) ? 8'd1 : aux_cycles;
              aux_delay       <= (aux_delay_reg != 8'd0) ? aux_delay_reg
                                 : (aux_cycles == 8'd0) ? 8'd1 : aux_cycles;
              want_band       <= probe_band;
              want_count_mode <= 1'b0;
              trim            <= next_trim;
              state           <= CLOSE_APPLY;
            end
          end

          CLOSE_APPLY: begin
            if (!request_open) begin
              if (!handshake_busy) begin
                set_int        <= want_int;
                set_frac       <= want_frac;
                set_band       <= want_band;
                set_count_mode <= want_count_mode;
                request_toggle <= ~request_toggle;
                request_open   <= 1'b1;
              end
            end else if (!handshake_busy) begin
              // Close the loop on the main pump alone
              request_open <= 1'b0;
              pfd_en       <= 1'b1;
              force_en     <= 1'b0;
              cal_up       <= 1'b0;
              aux_restart  <= 1'b0;
              lock_enable  <= 1'b1;
              band_in_use  <= want_band;
              trim_in_use  <= trim;
              if (cal_busy) begin
                cal_busy <= 1'b0;
                cal_done <= 1'b1;
              end
              state <= RUN;
            end
          end

          RESTORE_APPLY: begin
            // Keep the last good codes and leave the loop open at V_mid
            cal_up    <= 1'b0;
            level_sel <= LEVEL_MID;
            trim      <= trim_in_use;
            if (apply_timeout) begin
              request_open <= 1'b0;
              cal_busy     <= 1'b0;
              cal_failed   <= 1'b1;
              state        <= FAILED;
            end else if (!request_open) begin
              if (!handshake_busy) begin
                set_band       <= band_in_use;
                set_count_mode <= 1'b0;
                request_toggle <= ~request_toggle;
                request_open   <= 1'b1;
              end
            end else if (!handshake_busy) begin
              request_open <= 1'b0;
              cal_busy     <= 1'b0;
              cal_failed   <= 1'b1;
              state        <= FAILED;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
