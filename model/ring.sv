// Banded ring oscillator with the limiter

`timescale 1fs / 1fs

module ring (
  input  logic [2:0] band,
  input  real        scale,
  input  int         segment,
  input  real        segment_start,
  input  real        vctrl_offset,
  input  real        vctrl_slope,
  input  real        vctrl_amplitude1,
  input  real        vctrl_amplitude2,
  input  real        vctrl_rate1,
  input  real        vctrl_rate2,
  input  real        target,
  output int         reached,
  output real        frequency_hz
);

  localparam int MAX_POINTS = 64;
  localparam real TOLERANCE_S = 1.0e-19;
  localparam real TOLERANCE_CYCLES = 1.0e-9;
  localparam real HUGE = 1.0e30;

  real grid [0:MAX_POINTS-1];
  real table_hz [0:7][0:MAX_POINTS-1];
  int  points;

  // Trajectory of vctrl from start_s: offset + slope tau + amplitude1
  // exp(rate1 tau) + amplitude2 exp(rate2 tau)
  real start_s, offset, slope, amplitude1, amplitude2, rate1, rate2;
  real scale_held;
  int  band_held;

  // Piece of the table in use, between low_v and high_v. On it the phase
  // is c0 tau + c1 tau^2 + d1 exp(rate1 tau) + d2 exp(rate2 tau) plus a
  // constant, because f is linear in vctrl there.
  int  piece;
  real low_v, high_v, c0, c1, d1, d2;

  // Phase in cycles at last_tau, with that point's cycles and decays
  real phase, last_tau, last_cycles, last_decay1, last_decay2;

  int  generation;
  int  tick;
  bit  ready = 1'b0;

  function automatic real now_s();
    return $realtime * 1.0e-15;
  endfunction

  initial begin
    string path, line, key;
    int file, row, column, found;
    real value;

    points = 0;
    found = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ring: no +params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ring: cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %d %d %f", key, row, column, value) != 4)
        continue;
      if (column >= MAX_POINTS || row > 7)
        $fatal(1, "ring: %s %0d %0d lies outside the table", key, row, column);
      if (key == "ring_vc") begin
        grid[column] = value;
        if (column + 1 > points) points = column + 1;
      end else if (key == "ring_f") begin
        table_hz[row][column] = value;
        found++;
      end
    end
    $fclose(file);
    if (points < 2 || found != 8 * points)
      $fatal(1, "ring: need ring_vc and ring_f for eight bands at every point");
    for (int k = 1; k < points; k++)
      if (grid[k] <= grid[k - 1])
        $fatal(1, "ring: ring_vc must rise");
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < points; k++)
        if (table_hz[b][k] <= 0.0)
          $fatal(1, "ring: band %0d has a frequency that is not positive", b);

    generation = 0;
    reached = 0;
    phase = 0.0;
    start_s = 0.0;
    offset = 0.0;
    slope = 0.0;
    amplitude1 = 0.0;
    amplitude2 = 0.0;
    rate1 = -1.0;
    rate2 = -1.0;
    scale_held = 1.0;
    band_held = 0;
    restart(0.0);
    frequency_hz = 0.0;
    ready = 1'b1;
  end

  // Coefficients of piece k: -1 lies below the table and points - 1 above
  // it, where the frequency holds its end value
  function automatic void use_piece(input int k);
    real intercept, gain;
    piece = k;
    low_v = k < 0 ? -HUGE : grid[k];
    high_v = k >= points - 1 ? HUGE : grid[k + 1];
    if (k < 0) begin
      intercept = table_hz[band_held][0];
      gain = 0.0;
    end else if (k >= points - 1) begin
      intercept = table_hz[band_held][points - 1];
      gain = 0.0;
    end else begin
      gain = (table_hz[band_held][k + 1] - table_hz[band_held][k]) / (grid[k + 1] - grid[k]);
      intercept = table_hz[band_held][k] - gain * grid[k];
    end
    c0 = scale_held * (intercept + gain * offset);
    c1 = scale_held * gain * slope / 2.0;
    d1 = scale_held * gain * amplitude1 / rate1;
    d2 = scale_held * gain * amplitude2 / rate2;
  endfunction

  function automatic int piece_of(input real v);
    int k;
    k = piece;
    while (k >= 0 && v < grid[k]) k--;
    while (k < points - 1 && v >= grid[k + 1]) k++;
    return k;
  endfunction

  function automatic real voltage(input real tau);
    return offset + slope * tau + amplitude1 * $exp(rate1 * tau) + amplitude2 * $exp(rate2 * tau);
  endfunction

  function automatic real cycles(input real tau);
    return c0 * tau + c1 * tau * tau + d1 * $exp(rate1 * tau) + d2 * $exp(rate2 * tau);
  endfunction

  // Time in low..high at which vctrl crosses level, by bisection with
  // Newton steps where they stay inside the bracket
  function automatic real crossing(input real low, input real high, input real level);
    real a, b, t, ft, fa, derivative;
    a = low;
    b = high;
    fa = voltage(a) - level;
    t = (a + b) / 2.0;
    for (int i = 0; i < 200 && b - a > TOLERANCE_S; i++) begin
      ft = voltage(t) - level;
      if ((ft > 0.0) == (fa > 0.0)) begin
        a = t;
        fa = ft;
      end else
        b = t;
      derivative = slope + amplitude1 * rate1 * $exp(rate1 * t) + amplitude2 * rate2 * $exp(rate2 * t);
      t = derivative != 0.0 ? t - ft / derivative : (a + b) / 2.0;
      if (!(t > a && t < b)) t = (a + b) / 2.0;
    end
    return (a + b) / 2.0;
  endfunction

  // Cycles from last_tau to tau where vctrl leaves the piece in use. The
  // piece that vctrl ends in is left in use.
  function automatic real cycles_across(input real tau);
    real total, low, edge_tau, level;
    int last;
    total = 0.0;
    low = last_tau;
    for (int i = 0; i <= 4 * MAX_POINTS; i++) begin
      last = piece_of(voltage(tau));
      if (last == piece) return total + cycles(tau) - cycles(low);
      level = last > piece ? high_v : low_v;
      edge_tau = crossing(low, tau, level);
      total += cycles(edge_tau) - cycles(low);
      low = edge_tau;
      use_piece(last > piece ? piece + 1 : piece - 1);
    end
    $fatal(1, "ring: vctrl crosses too many table points");
    return total;
  endfunction

  // Start the held trajectory at tau = 0 from now
  function automatic void restart(input real t);
    start_s = t;
    last_tau = 0.0;
    last_decay1 = 1.0;
    last_decay2 = 1.0;
    use_piece(piece_of(offset + amplitude1 + amplitude2));
    last_cycles = d1 + d2;
  endfunction

  // Bring the phase up to now
  task automatic advance();
    real tau, decay1, decay2, v, here;
    tau = now_s() - start_s;
    if (tau > last_tau) begin
      decay1 = $exp(rate1 * tau);
      decay2 = $exp(rate2 * tau);
      v = offset + slope * tau + amplitude1 * decay1 + amplitude2 * decay2;
      if (v >= low_v && v < high_v) begin
        here = c0 * tau + c1 * tau * tau + d1 * decay1 + d2 * decay2;
        phase += here - last_cycles;
      end else begin
        phase += cycles_across(tau);
        here = c0 * tau + c1 * tau * tau + d1 * decay1 + d2 * decay2;
      end
      last_tau = tau;
      last_cycles = here;
      last_decay1 = decay1;
      last_decay2 = decay2;
    end
    frequency_hz = c0 + 2.0 * c1 * last_tau + d1 * rate1 * last_decay1 + d2 * rate2 * last_decay2;
  endtask

  // Solve for the time at which the phase reaches the target, and schedule it
  task automatic schedule();
    real need, tau, decay1, decay2, error, v, done, low, edge_tau;
    int last;
    generation++;
    need = target - phase;
    if (need <= 0.0) begin
      tick <= generation;
      return;
    end

    // Newton on the piece in use, which is almost always enough
    tau = last_tau + need / frequency_hz;
    for (int j = 0; j < 100; j++) begin
      decay1 = $exp(rate1 * tau);
      decay2 = $exp(rate2 * tau);
      error = need - (c0 * tau + c1 * tau * tau + d1 * decay1 + d2 * decay2 - last_cycles);
      if (error < TOLERANCE_CYCLES && error > -TOLERANCE_CYCLES) break;
      tau += error / (c0 + 2.0 * c1 * tau + d1 * rate1 * decay1 + d2 * rate2 * decay2);
      if (tau < last_tau) tau = last_tau;
      if (j == 99) $fatal(1, "ring: edge time did not converge");
    end
    v = offset + slope * tau + amplitude1 * decay1 + amplitude2 * decay2;

    // Otherwise go piece by piece, then restore the piece of last_tau
    if (!(v >= low_v && v < high_v)) begin
      last = piece;
      done = 0.0;
      low = last_tau;
      for (int i = 0; i <= 4 * MAX_POINTS; i++) begin
        for (int j = 0; j < 100; j++) begin
          error = need - done - (cycles(tau) - cycles(low));
          if (error < TOLERANCE_CYCLES && error > -TOLERANCE_CYCLES) break;
          tau += error / (c0 + 2.0 * c1 * tau + d1 * rate1 * $exp(rate1 * tau) + d2 * rate2 * $exp(rate2 * tau));
          if (tau < low) tau = low;
          if (j == 99) $fatal(1, "ring: edge time did not converge");
        end
        v = voltage(tau);
        if (v >= low_v && v < high_v) break;
        edge_tau = crossing(low, tau, v >= high_v ? high_v : low_v);
        done += cycles(edge_tau) - cycles(low);
        low = edge_tau;
        use_piece(v >= high_v ? piece + 1 : piece - 1);
        if (i == 4 * MAX_POINTS) $fatal(1, "ring: vctrl crosses too many table points");
      end
      use_piece(last);
    end

    tick <= #((start_s + tau - now_s()) * 1.0e15) generation;
  endtask

  // Take a new trajectory, band or drift. A band or drift change alone
  // keeps the trajectory, restated from now.
  int segment_seen = 0;

  always @(segment or band or scale)
    if (ready && segment > 0) begin
      real t, shift;
      advance();
      t = now_s();
      if (segment != segment_seen) begin
        segment_seen = segment;
        offset = vctrl_offset;
        slope = vctrl_slope;
        amplitude1 = vctrl_amplitude1;
        amplitude2 = vctrl_amplitude2;
        rate1 = vctrl_rate1;
        rate2 = vctrl_rate2;
        t = segment_start;
      end else begin
        shift = t - start_s;
        offset += slope * shift;
        amplitude1 *= $exp(rate1 * shift);
        amplitude2 *= $exp(rate2 * shift);
      end
      if ((^band) !== 1'bx) band_held = band;
      scale_held = scale;
      restart(t);
      frequency_hz = c0 + d1 * rate1 + d2 * rate2;
      schedule();
    end

  always @(target)
    if (ready && segment > 0) schedule();

  always @(tick)
    if (tick == generation) begin
      advance();
      reached = reached + 1;
    end

  // Phase in cycles at the present time, for a bench
  function automatic real phase_now();
    real tau, decay1, decay2, v, total;
    int keep;
    tau = now_s() - start_s;
    if (tau <= last_tau) return phase;
    decay1 = $exp(rate1 * tau);
    decay2 = $exp(rate2 * tau);
    v = offset + slope * tau + amplitude1 * decay1 + amplitude2 * decay2;
    if (v >= low_v && v < high_v)
      return phase + c0 * tau + c1 * tau * tau + d1 * decay1 + d2 * decay2 - last_cycles;
    keep = piece;
    total = phase + cycles_across(tau);
    use_piece(keep);
    return total;
  endfunction

endmodule
