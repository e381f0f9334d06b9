// Third-order loop filter with the force switch on vx

`timescale 1fs / 1fs

module filter (
  input  real  main_current,
  input  real  aux_current,
  input  logic force_en,
  input  real  level,
  output real  vc,
  output real  vx,
  output real  vctrl,
  output int   segment,
  output real  segment_start,
  output real  vctrl_offset,
  output real  vctrl_slope,
  output real  vctrl_amplitude1,
  output real  vctrl_amplitude2,
  output real  vctrl_rate1,
  output real  vctrl_rate2
);

  // Publish vc again while a current flows, so the pumps can follow it.
  // The interval starts at REFRESH_S and doubles, up to REFRESH_MAX_S,
  // while vc moves less than a millivolt between refreshes.
  localparam real REFRESH_S = 200e-12;
  localparam real REFRESH_MAX_S = 100e-9;

  real r1, c1, c2, r2, c3;

  // Node equations with states vc, vx, vctrl. Mode 0 is the free filter;
  // mode 1 holds vx at the level through the force switch and its buffer.
  real system [0:1][0:2][0:2];
  real rates [0:1][0:2];
  real vectors [0:1][0:2][0:2];
  real inverse [0:1][0:2][0:2];
  real projector [0:1][0:2][0:2][0:2];
  real shifted [0:2][0:2];
  real product [0:2];

  // Projectors of the mode in use onto its three eigenvectors
  real e0_00, e0_01, e0_02, e0_10, e0_11, e0_12, e0_20, e0_21, e0_22;
  real e1_00, e1_01, e1_02, e1_10, e1_11, e1_12, e1_20, e1_21, e1_22;
  real e2_00, e2_01, e2_02, e2_10, e2_11, e2_12, e2_20, e2_21, e2_22;
  real rate1, rate2;

  // Segment from start_s: node r is k + s tau + p exp(rate1 tau) + q exp(rate2 tau)
  real k0, k1, k2, s0, s1, s2, p0, p1, p2, q0, q1, q2;
  real start_s;
  int  mode;

  int  refresh_count;
  int  refresh_tick;
  real refresh_s, refreshed_vc;
  bit  ready = 1'b0;

  function automatic real now_s();
    return $realtime * 1.0e-15;
  endfunction

  initial begin
    string path, line, key;
    int file, row, column, found;
    real value;

    found = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "filter: no +params file");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "filter: cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %d %d %f", key, row, column, value) != 4)
        continue;
      if (key == "filter_r1") begin r1 = value; found++; end
      else if (key == "filter_c1") begin c1 = value; found++; end
      else if (key == "filter_c2") begin c2 = value; found++; end
      else if (key == "filter_r2") begin r2 = value; found++; end
      else if (key == "filter_c3") begin c3 = value; found++; end
    end
    $fclose(file);
    if (found != 5 || r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || r2 <= 0.0 || c3 <= 0.0)
      $fatal(1, "filter: need positive filter_r1, filter_c1, filter_c2, filter_r2 and filter_c3");

    build_system();
    decompose(0);
    decompose(1);
    use_mode(0);
    start_s = 0.0;
    hold(0.0, 0.0, 0.0, 0.0, 0.0);
    segment = 0;
    refresh_count = 0;
    refresh_s = REFRESH_S;
    refreshed_vc = 0.0;
    ready = 1'b1;
    #1 publish();
  end

  task automatic build_system();
    real g1, g2;
    g1 = 1.0 / r1;
    g2 = 1.0 / r2;
    for (int m = 0; m < 2; m++) begin
      system[m][0][0] = -(g1 + g2) / c2;
      system[m][0][1] = g1 / c2;
      system[m][0][2] = g2 / c2;
      system[m][1][0] = m ? 0.0 : g1 / c1;
      system[m][1][1] = m ? 0.0 : -g1 / c1;
      system[m][1][2] = 0.0;
      system[m][2][0] = g2 / c3;
      system[m][2][1] = 0.0;
      system[m][2][2] = -g2 / c3;
    end
  endtask

  // Every row of either system sums to zero, so one eigenvalue is zero and
  // the other two are the roots of a quadratic. Each eigenvector is the
  // largest cross product of two rows of (A - lambda I).
  task automatic decompose(input int m);
    real trace, minors, discriminant, best, size, determinant;

    trace = system[m][0][0] + system[m][1][1] + system[m][2][2];
    minors = system[m][0][0] * system[m][1][1] - system[m][0][1] * system[m][1][0]
           + system[m][0][0] * system[m][2][2] - system[m][0][2] * system[m][2][0]
           + system[m][1][1] * system[m][2][2] - system[m][1][2] * system[m][2][1];
    discriminant = trace * trace - 4.0 * minors;
    if (discriminant <= 0.0 || minors <= 0.0)
      $fatal(1, "filter: mode %0d has no two distinct negative rates", m);
    rates[m][0] = 0.0;
    rates[m][1] = (trace - $sqrt(discriminant)) / 2.0;
    rates[m][2] = (trace + $sqrt(discriminant)) / 2.0;

    for (int k = 0; k < 3; k++) begin
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++)
          shifted[i][j] = system[m][i][j] - (i == j ? rates[m][k] : 0.0);
      best = -1.0;
      for (int a = 0; a < 3; a++)
        for (int b = a + 1; b < 3; b++) begin
          product[0] = shifted[a][1] * shifted[b][2] - shifted[a][2] * shifted[b][1];
          product[1] = shifted[a][2] * shifted[b][0] - shifted[a][0] * shifted[b][2];
          product[2] = shifted[a][0] * shifted[b][1] - shifted[a][1] * shifted[b][0];
          size = $sqrt(product[0] * product[0] + product[1] * product[1] + product[2] * product[2]);
          if (size > best) begin
            best = size;
            for (int i = 0; i < 3; i++) vectors[m][i][k] = product[i] / size;
          end
        end
    end

    determinant = vectors[m][0][0] * (vectors[m][1][1] * vectors[m][2][2] - vectors[m][1][2] * vectors[m][2][1])
                - vectors[m][0][1] * (vectors[m][1][0] * vectors[m][2][2] - vectors[m][1][2] * vectors[m][2][0])
                + vectors[m][0][2] * (vectors[m][1][0] * vectors[m][2][1] - vectors[m][1][1] * vectors[m][2][0]);
    if ($abs(determinant) < 1.0e-9)
      $fatal(1, "filter: mode %0d eigenvectors are not independent", m);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        inverse[m][j][i] = (vectors[m][(i + 1) % 3][(j + 1) % 3] * vectors[m][(i + 2) % 3][(j + 2) % 3]
                          - vectors[m][(i + 1) % 3][(j + 2) % 3] * vectors[m][(i + 2) % 3][(j + 1) % 3])
                          / determinant;
    for (int k = 0; k < 3; k++)
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++)
          projector[m][k][i][j] = vectors[m][i][k] * inverse[m][k][j];
  endtask

  task automatic use_mode(input int m);
    mode = m;
    rate1 = rates[m][1];
    rate2 = rates[m][2];
    e0_00 = projector[m][0][0][0]; e0_01 = projector[m][0][0][1]; e0_02 = projector[m][0][0][2];
    e0_10 = projector[m][0][1][0]; e0_11 = projector[m][0][1][1]; e0_12 = projector[m][0][1][2];
    e0_20 = projector[m][0][2][0]; e0_21 = projector[m][0][2][1]; e0_22 = projector[m][0][2][2];
    e1_00 = projector[m][1][0][0]; e1_01 = projector[m][1][0][1]; e1_02 = projector[m][1][0][2];
    e1_10 = projector[m][1][1][0]; e1_11 = projector[m][1][1][1]; e1_12 = projector[m][1][1][2];
    e1_20 = projector[m][1][2][0]; e1_21 = projector[m][1][2][1]; e1_22 = projector[m][1][2][2];
    e2_00 = projector[m][2][0][0]; e2_01 = projector[m][2][0][1]; e2_02 = projector[m][2][0][2];
    e2_10 = projector[m][2][1][0]; e2_11 = projector[m][2][1][1]; e2_12 = projector[m][2][1][2];
    e2_20 = projector[m][2][2][0]; e2_21 = projector[m][2][2][1]; e2_22 = projector[m][2][2][2];
  endtask

  // Start a segment from state x with the pump currents held. The drive of
  // a current into a node is current over that node's capacitor; the force
  // switch takes the auxiliary pump's current in mode 1.
  task automatic hold(input real x0, input real x1, input real x2, input real main, input real aux);
    real bm, ba;
    bm = main / c2;
    ba = mode ? 0.0 : aux / c1;

    // vc
    k0 = e0_00 * x0 + e0_01 * x1 + e0_02 * x2 - (e1_00 * bm + e1_01 * ba) / rate1
         - (e2_00 * bm + e2_01 * ba) / rate2;
    s0 = e0_00 * bm + e0_01 * ba;
    p0 = e1_00 * x0 + e1_01 * x1 + e1_02 * x2 + (e1_00 * bm + e1_01 * ba) / rate1;
    q0 = e2_00 * x0 + e2_01 * x1 + e2_02 * x2 + (e2_00 * bm + e2_01 * ba) / rate2;

    // vx
    k1 = e0_10 * x0 + e0_11 * x1 + e0_12 * x2 - (e1_10 * bm + e1_11 * ba) / rate1
         - (e2_10 * bm + e2_11 * ba) / rate2;
    s1 = e0_10 * bm + e0_11 * ba;
    p1 = e1_10 * x0 + e1_11 * x1 + e1_12 * x2 + (e1_10 * bm + e1_11 * ba) / rate1;
    q1 = e2_10 * x0 + e2_11 * x1 + e2_12 * x2 + (e2_10 * bm + e2_11 * ba) / rate2;

    // vctrl
    k2 = e0_20 * x0 + e0_21 * x1 + e0_22 * x2 - (e1_20 * bm + e1_21 * ba) / rate1
         - (e2_20 * bm + e2_21 * ba) / rate2;
    s2 = e0_20 * bm + e0_21 * ba;
    p2 = e1_20 * x0 + e1_21 * x1 + e1_22 * x2 + (e1_20 * bm + e1_21 * ba) / rate1;
    q2 = e2_20 * x0 + e2_21 * x1 + e2_22 * x2 + (e2_20 * bm + e2_21 * ba) / rate2;
  endtask

  // Node voltages and the trajectory of vctrl from the segment start
  task automatic publish();
    vc = k0 + p0 + q0;
    vx = k1 + p1 + q1;
    vctrl = k2 + p2 + q2;
    segment_start = start_s;
    vctrl_offset = k2;
    vctrl_slope = s2;
    vctrl_amplitude1 = p2;
    vctrl_amplitude2 = q2;
    vctrl_rate1 = rate1;
    vctrl_rate2 = rate2;
    // Count the segment once the reals above have reached every reader
    segment <= segment + 1;
  endtask

  // Advance to now with the old inputs, then take the new ones
  task automatic update(input bit preset, input real voltage);
    real t, tau, decay1, decay2, x0, x1, x2;
    t = now_s();
    tau = t - start_s;
    decay1 = $exp(rate1 * tau);
    decay2 = $exp(rate2 * tau);
    x0 = preset ? voltage : k0 + s0 * tau + p0 * decay1 + q0 * decay2;
    x1 = preset ? voltage : k1 + s1 * tau + p1 * decay1 + q1 * decay2;
    x2 = preset ? voltage : k2 + s2 * tau + p2 * decay1 + q2 * decay2;
    if ((force_en === 1'b1) != (mode == 1))
      use_mode(force_en === 1'b1 ? 1 : 0);
    if (mode == 1) x1 = level;
    start_s = t;
    hold(x0, x1, x2, main_current, aux_current);
    publish();
    refresh_count++;
    if (main_current != 0.0 || (mode == 0 && aux_current != 0.0))
      refresh_tick <= #(refresh_s * 1.0e15) refresh_count;
  endtask

  // Take every input change of one time step in a single update
  int request = 0;

  always @(main_current or aux_current or force_en or level)
    if (ready) request <= request + 1;

  always @(request) begin
    refresh_s = REFRESH_S;
    update(1'b0, 0.0);
    refreshed_vc = vc;
  end

  always @(refresh_tick)
    if (refresh_tick == refresh_count) begin
      update(1'b0, 0.0);
      if ($abs(vc - refreshed_vc) < 1.0e-3 && refresh_s < REFRESH_MAX_S)
        refresh_s = 2.0 * refresh_s;
      refreshed_vc = vc;
    end

  // Node voltage at the present time. vc, vx and vctrl are published only
  // at updates and refreshes, so a bench that samples them between pump
  // pulses reads them here.
  function automatic real node_now(input int node);
    real tau;
    tau = now_s() - start_s;
    case (node)
      0: return k0 + s0 * tau + p0 * $exp(rate1 * tau) + q0 * $exp(rate2 * tau);
      1: return k1 + s1 * tau + p1 * $exp(rate1 * tau) + q1 * $exp(rate2 * tau);
      default: return k2 + s2 * tau + p2 * $exp(rate1 * tau) + q2 * $exp(rate2 * tau);
    endcase
  endfunction

  // Set every node to one voltage, for a bench that starts near lock
  task automatic preset(input real voltage);
    update(1'b1, voltage);
  endtask

endmodule
