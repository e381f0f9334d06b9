// Register block

`timescale 1ps / 1ps

module ctrl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  // Control
  output logic        enable,
  output logic        start,
  output logic        dvfs_go,
  output logic [1:0]  dvfs_sel,
  output logic        manual,
  output logic [4:0]  ratio_int,
  output logic [15:0] ratio_frac,
  output logic [2:0]  manual_band,
  output logic [2:0]  manual_trim,
  output logic [7:0]  aux_delay,

  // Stored entry picked by dvfs_sel
  output logic [4:0]  entry_int,
  output logic [15:0] entry_frac,
  output logic [2:0]  entry_band,
  output logic [2:0]  entry_trim,
  output logic [7:0]  entry_aux_delay,

  // Status
  input  logic        lock,
  input  logic        loss_of_lock,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic [2:0]  band_in_use,
  input  logic [2:0]  trim_in_use,
  output logic        ratio_error,
  output logic        loss_clear_toggle
);

  localparam logic [3:0] ADDR_CTRL      = 4'd0;
  localparam logic [3:0] ADDR_RATIO     = 4'd1;
  localparam logic [3:0] ADDR_CODES     = 4'd2;
  localparam logic [3:0] ADDR_AUX_DELAY = 4'd3;
  localparam logic [3:0] ADDR_STATUS    = 4'd4;

  // Reset to 12.8 (3.2 GHz), band 3, nominal trim
  localparam logic [4:0]  RESET_INT  = 5'd12;
  localparam logic [15:0] RESET_FRAC = 16'd52429;

  logic [4:0]  stored_int  [4];
  logic [15:0] stored_frac [4];
  logic [2:0]  stored_band [4];
  logic [2:0]  stored_trim [4];
  logic [7:0]  stored_aux  [4];

  logic [4:0]  write_int;
  logic [15:0] write_frac;
  logic        write_ratio_ok;
  logic [1:0]  entry_index;
  logic        entry_address;
  logic        codes_address;

  // Check the ratio field of a write
  assign write_int      = reg_wdata[20:16];
  assign write_frac     = reg_wdata[15:0];
  assign write_ratio_ok = (write_int >= 5'd8 && write_int <= 5'd15)
                          || (write_int == 5'd16 && write_frac == 16'd0);
  assign entry_index    = reg_address[2:1];
  assign entry_address  = reg_address[3];
  assign codes_address  = reg_address[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable            <= 1'b0;
      start             <= 1'b0;
      dvfs_go           <= 1'b0;
      dvfs_sel          <= 2'd0;
      manual            <= 1'b0;
      ratio_int         <= RESET_INT;
      ratio_frac        <= RESET_FRAC;
      manual_band       <= 3'd3;
      manual_trim       <= 3'd3;
      aux_delay         <= 8'd0;
      ratio_error       <= 1'b0;
      loss_clear_toggle <= 1'b0;
      for (int i = 0; i < 4; i++) begin
        stored_int[i]  <= RESET_INT;
        stored_frac[i] <= RESET_FRAC;
        stored_band[i] <= 3'd3;
        stored_trim[i] <= 3'd3;
        stored_aux[i]  <= 8'd0;
      end
    end else begin
      start   <= 1'b0;
      dvfs_go <= 1'b0;

      if (reg_write) begin
        if (entry_address) begin
          // Stored entries
          if (!codes_address) begin
            if (write_ratio_ok) begin
              stored_int[entry_index]  <= write_int;
              stored_frac[entry_index] <= write_frac;
            end else begin
              ratio_error <= 1'b1;
            end
          end else begin
            stored_band[entry_index] <= reg_wdata[2:0];
            stored_trim[entry_index] <= reg_wdata[6:4];
            stored_aux[entry_index]  <= reg_wdata[15:8];
          end
        end else begin
          case (reg_address)
            ADDR_CTRL: begin
              enable   <= reg_wdata[0];
              start    <= reg_wdata[1];
              dvfs_go  <= reg_wdata[2];
              dvfs_sel <= reg_wdata[4:3];
              manual   <= reg_wdata[5];
            end
            ADDR_RATIO: begin
              if (write_ratio_ok) begin
                ratio_int  <= write_int;
                ratio_frac <= write_frac;
              end else begin
                ratio_error <= 1'b1;
              end
            end
            ADDR_CODES: begin
              manual_band <= reg_wdata[2:0];
              manual_trim <= reg_wdata[6:4];
            end
            ADDR_AUX_DELAY: aux_delay <= reg_wdata[7:0];
            ADDR_STATUS: begin
              if (reg_wdata[1]) loss_clear_toggle <= ~loss_clear_toggle;
              if (reg_wdata[5]) ratio_error <= 1'b0;
            end
            default: ;
          endcase
        end
      end
    end
  end

  // Pick the stored entry
  assign entry_int       = stored_int[dvfs_sel];
  assign entry_frac      = stored_frac[dvfs_sel];
  assign entry_band      = stored_band[dvfs_sel];
  assign entry_trim      = stored_trim[dvfs_sel];
  assign entry_aux_delay = stored_aux[dvfs_sel];

  // Read back
  always_comb begin
    reg_rdata = 32'd0;
    if (entry_address) begin
      if (!codes_address)
        reg_rdata = {11'd0, stored_int[entry_index], stored_frac[entry_index]};
      else
        reg_rdata = {16'd0, stored_aux[entry_index], 1'b0, stored_trim[entry_index],
                     1'b0, stored_band[entry_index]};
    end else begin
      case (reg_address)
        ADDR_CTRL:      reg_rdata = {26'd0, manual, dvfs_sel, 2'b00, enable};
        ADDR_RATIO:     reg_rdata = {11'd0, ratio_int, ratio_frac};
        ADDR_CODES:     reg_rdata = {25'd0, trim_in_use, 1'b0, band_in_use};
        ADDR_AUX_DELAY: reg_rdata = {24'd0, aux_delay};
        ADDR_STATUS:    reg_rdata = {26'd0, ratio_error, cal_failed, cal_done, cal_busy,
                                     loss_of_lock, lock};
        default:        reg_rdata = 32'd0;
      endcase
    end
  end

endmodule
