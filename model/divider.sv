// Multi-modulus divider, four 2/3 cells

`timescale 1fs / 1fs

module divider (
  input  logic [3:0] r,
  input  logic       e3,
  input  logic       e4,
  input  int         reached,
  input  real        input_hz,
  output logic       fdiv,
  output real        target,
  output longint     rise_edge,
  output int         period,
  output bit         unknown
);

  // Cell k holds fout[k] and mod[k], and is clocked by the rising fout of
  // cell k - 1 (cell 1 by the ring). A cell switched out (ext low) goes to
  // fout low and mod high on its next input edge and stays there, so it runs
  // a whole cycle when it is switched in again. Every cell starts in that
  // state.
  logic [4:1] fout, mod;
  logic [4:1] p, extend;
  longint     done;

  // Next output cycle, planned from the state after edge done
  longint     fall_edge = 0;
  longint     next_rise = 0;
  logic [4:1] rise_fout, rise_mod;

  // Cycles already planned, by state and controls. The cells are
  // deterministic, so a plan is reused whenever both repeat.
  int         memo_fall [0:16383];
  int         memo_rise [0:16383];
  logic [7:0] memo_state [0:16383];

  initial begin
    for (int k = 0; k < 16384; k++) memo_rise[k] = 0;
    fout = 4'b0000;
    mod = 4'b1111;
    done = 0;
    rise_edge = 0;
    period = 0;
    unknown = 1'b0;
    fdiv = 1'b0;
    load_controls();
    #1 plan();
  end

  function automatic void load_controls();
    unknown = (^{r, e3, e4}) === 1'bx;
    p = {r[3] === 1'b1, r[2] === 1'b1, r[1] === 1'b1, r[0] === 1'b1};
    extend = {e4 === 1'b1, e3 === 1'b1, 2'b11};
  endfunction

  // One ring edge through the cells. Each cell reads the mod output of the
  // next before that cell is clocked, as the leaves do through their
  // clock-to-output delay.
  function automatic void clock_edge();
    logic next_fout, next_mod;
    for (int k = 1; k <= 4; k++) begin
      if (extend[k]) begin
        next_fout = !(fout[k] || (mod[k] && p[k]));
        next_mod = fout[k] && (k < 4 ? mod[k + 1] : 1'b1);
      end else begin
        next_fout = 1'b0;
        next_mod = 1'b1;
      end
      mod[k] = next_mod;
      if (!(next_fout && !fout[k])) begin
        fout[k] = next_fout;
        break;
      end
      fout[k] = 1'b1;
    end
  endfunction

  // Edges from done to the next fall and the next rise of the output
  task automatic plan();
    int key, edges, fall;
    logic [4:1] keep_fout, keep_mod;
    key = {fout, mod, p, extend[4:3]};
    if (memo_rise[key] == 0) begin
      keep_fout = fout;
      keep_mod = mod;
      fall = 0;
      edges = 0;
      while (edges < 64 && !(edges > 0 && mod[1] && fall > 0)) begin
        clock_edge();
        edges++;
        if (!mod[1] && fall == 0) fall = edges;
      end
      if (edges >= 64)
        $fatal(1, "divider: no output edge in 64 input cycles (p %b ext %b)", p, extend);
      memo_fall[key] = fall;
      memo_rise[key] = edges;
      memo_state[key] = {fout, mod};
      fout = keep_fout;
      mod = keep_mod;
    end
    fall_edge = done + memo_fall[key];
    next_rise = done + memo_rise[key];
    {rise_fout, rise_mod} = memo_state[key];
    target = next_rise;
  endtask

  // The output falls fall_edge - now_phase ring cycles from now. Only its
  // rising edge is timed exactly, because nothing downstream uses the fall.
  int fall_generation = 0;
  int fall_tick;

  task automatic schedule_fall(input real now_phase);
    fall_generation++;
    if (fdiv && input_hz > 0.0)
      fall_tick <= #((fall_edge > now_phase ? fall_edge - now_phase : 0.0) / input_hz * 1.0e15)
                   fall_generation;
  endtask

  always @(fall_tick)
    if (fall_tick == fall_generation) fdiv = 1'b0;

  // The ring reached the planned rise
  always @(reached) begin
    done = next_rise;
    fout = rise_fout;
    mod = rise_mod;
    period = done - rise_edge;
    rise_edge = done;
    fdiv = 1'b1;
    plan();
    schedule_fall(done);
  end

  // Controls changed at ring phase now_phase: bring the cells to the last
  // edge with the old controls, then plan again with the new ones
  task automatic retime(input real now_phase);
    longint edges;
    if (next_rise == 0) begin
      load_controls();
      return;
    end
    edges = longint'($floor(now_phase + 1.0e-3));
    if (edges >= next_rise) edges = next_rise - 1;
    while (done < edges) begin
      clock_edge();
      done++;
    end
    load_controls();
    plan();
    schedule_fall(now_phase);
  endtask

endmodule
