// Divider-cycle counter over a reference gate

`timescale 1ps / 1ps

module freq_counter #(
  parameter int GATE_CYCLES = 2048,
  parameter int TIMEOUT     = 64
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_ref_n,
  input  logic        rst_div_n,
  input  logic        start,
  output logic        busy,
  output logic        done,
  output logic [15:0] count
);

  localparam int TIMER_BITS = $clog2(GATE_CYCLES + TIMEOUT + 1);

  typedef enum logic [1:0] {IDLE, GATE, WAIT} phase_t;

  phase_t                phase;
  logic [TIMER_BITS-1:0] timer;
  logic                  gate;
  logic                  result_toggle_sync;
  logic                  result_seen;

  logic                  gate_sync;
  logic                  gate_last;
  logic [15:0]           div_count;
  logic                  result_toggle;

  assign busy = phase != IDLE;

  // Open the gate for exactly GATE_CYCLES reference cycles
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      phase       <= IDLE;
      timer       <= '0;
      gate        <= 1'b0;
      done        <= 1'b0;
      count       <= '0;
      result_seen <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase <= GATE;
            gate  <= 1'b1;
            timer <= TIMER_BITS'(GATE_CYCLES - 1);
          end
        end
        GATE: begin
          result_seen <= result_toggle_sync;
          if (timer == '0) begin
            phase <= WAIT;
            gate  <= 1'b0;
            timer <= TIMER_BITS'(TIMEOUT);
          end else begin
            timer <= timer - 1'b1;
          end
        end
        WAIT: begin
          // The divider side holds its count once it toggles, so the bus is
          // stable when the toggle arrives. A dead divider clock reads as 0.
          if (result_toggle_sync != result_seen) begin
            phase       <= IDLE;
            done        <= 1'b1;
            count       <= div_count;
            result_seen <= result_toggle_sync;
          end else if (timer == '0) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= '0;
          end else begin
            timer <= timer - 1'b1;
          end
        end
        default: phase <= IDLE;
      endcase
    end
  end

  sync_bit gate_synchroniser (
    .clk       (div_clk),
    .rst_n     (rst_div_n),
    .data      (gate),
    .data_sync (gate_sync)
  );

  // Count divider cycles while the gate is open
  always_ff @(posedge div_clk or negedge rst_div_n) begin
    if (!rst_div_n) begin
      gate_last     <= 1'b0;
      div_count     <= '0;
      result_toggle <= 1'b0;
    end else begin
      gate_last <= gate_sync;
      if (gate_sync && !gate_last)
        div_count <= 16'd1;
      else if (gate_sync && div_count != 16'hffff)
        div_count <= div_count + 16'd1;
      if (!gate_sync && gate_last)
        result_toggle <= ~result_toggle;
    end
  end

  sync_bit result_synchroniser (
    .clk       (ref_clk),
    .rst_n     (rst_ref_n),
    .data      (result_toggle),
    .data_sync (result_toggle_sync)
  );

endmodule
